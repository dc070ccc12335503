# stailgm

A four-quadrant analog multiplier hard macro on SKY130 for a power-gated analog inference tile. Two extended
long-tail pair (ELTP) transconductors (Ismail, ElMeteny and Soliman, "A new family of highly linear CMOS
transconductors based on the current tail differential pair", Microelectronics Journal 30, 1999, sections 2.2
and 4) are steered by a PMOS control quad as in a folded Gilbert cell. Each ELTP is the paper's three-stage cell:
three nfet_01v8_lvt pairs (W=12 L=11) that share the input through a res_high_po string, so each pair sees X/3.
The quad (low-VT PMOS, in strong inversion) and its tail MT are drawn with their own NBIAS replica, a third-scale
copy of the whole Y side, so IP/(3 IT) is a count of fingers drawn together (1.052-1.061 over the corners) and each
cell's tail is the other side's quad current: the product is linear in Y by the square law (paper, sec. 4).
The macro is three blocks, each one netlist that an 8-cell column shares: a bias block (a cascoded,
PMOS-degenerated beta multiplier with start-up, a MIM filter and a fast copy, and eight current outputs IB, one a
cell, with two fast outputs IBF and IBY a cell while FAST); the cell (header, a local bias that makes PBIAS and
NBIAS from its own IB with slices of its own leg while FAST, the drawn Y side and core, low-voltage cascode PMOS
output mirrors with level-shifted inputs, their cascode bias and an output clamp); and a SystemVerilog wake
sequencer. The macro is the bias block, the sequencer and one cell; spice/stailgm_column.spice puts eight cells on
one bias block and one sequencer. Supply 1.62 to 1.98 V, 0 to 85 C; X and Y are each +-200 mV differential about
1.03 V and 0.34 V; the output is the difference of two currents into the summing column's NMOS diodes.

```
 VDD ── bias block (on VDD): cascoded beta multiplier, start-up,      VDD_LOGIC ─ wake sequencer
        MIM filter on NCORE, fast copy joined to NCORE while FAST       CLK, EN ─► OR-type clock gate,
        ─► IB_1..8 (one a cell), IBF_1..8 and IBY_1..8 (while FAST)               2-flop sync, 4-bit counter,
                │ currents, not gate lines                                        release on edge 14, READY on 16
 VDD ─[header, pfet_01v8_hvt]─ VDDA (one a cell)                                          │ SLEEP FAST CLAMP READY
  local bias: IB ─► MPD ─► PBIAS; PBIAS slices on IBF, NBIAS slices on IBY (their own line PY), while FAST
  Y side (drawn): YP,YN ─► quad, 3 lvt halves a side (W=20 L=4), tail MT (12 fingers, L=3) from PBIAS
     replica: MPN (4 fingers beside MT's) ─► 2 replica halves on YP, YN ─► MND ─► NBIAS
             │ into cell B's 3 tails  │ into cell A's 3 tails   (six sinks, 28 fingers each against MND's 29)
  XP ─ R ─ X1 ─ R ─ X2 ─ R ─ XN   ELTP cell A (drawn): pairs (XP,X1) (X1,X2) (X2,XN); cell B the same
                     │ DP, DN: drains cross-coupled, DP - DN = B - A
  2 x LV cascode PMOS mirror, input level-shifted by an NMOS follower (local loop, 1.21 pF MIM, loop ports open
  in stailgm_cell, joined in stailgm_cell_closed); cascode bias from a replica leg, its line held near VSS by a
  fading pull-down while NBIAS comes up
        OUTP ◄──┘        └──► OUTN        (clamp OUTP-OUTN until release)
```

## Results

From the clean-clone run of `.ci/run` (an empty HOME, ../shared beside it, CI=true, 8 cores, nothing else running)
on commit fe3c893: 31.2 minutes in all, exit 0. All five configurations end SIGNOFF PASS; signoff/pending held one
row of the project's own, wake_per_part (below), a record outside CI; a second, linearity_per_part, was added after
the run from the 30-seed linearity record (no row CI judges changes with it). The figures are from each
configuration's build/signoff/NAME/spec/values.csv and table.md and the benches' logs in that run. Two more
clean-clone runs, of bde3f0d (the second pending row) and 43062e9 (the macro configuration at -j 8 in .ci/run;
later commits change documents, schematic notes (text, not netlisted) and a pending row's text only), gave the
same figures and verdicts in 32.3 and 30.9 minutes.

At -j 6 (fe3c893) the macro configuration was the critical path (29.4 minutes of rows, 85 s of planted faults)
while the two one-core chains, stailgm_fs (20 minutes) then stailgm_steer (4), and stailgm_res (12) then
stailgm_core (8), left two cores idle for the last 7-11 minutes. At -j 8 (43062e9) the macro takes those cores
(28.8 minutes of rows, 84 s of faults) and stailgm_fs, slowed by the shared cores, ends last (27.4 minutes, then
stailgm_steer 3): 30.9 minutes, just over the 30 aimed at.

Where the time goes: the macro configuration's rows took about 9700 core-seconds of ngspice runs besides its
command benches: wakeup 2370 (four EN phases, 1.1 us each, at five corners), plane 1460 (five corners and 20
mismatch samples), startup 900, powerup 740, stability 590, the offset-after-trim bench 580 (30 samples, five
conditions each), junctions 560 and the 30-seed Y feedthrough 480. This revision added about 4 minutes to the
critical path (PSRR, THD at 100 kHz, the offset after a trim, power-down at every pin). No awake DC point falls back
to gmin stepping (nodesets on the output mirrors' follower loops), transients step at 2 ns outside the edges, and
the faults rerun short rows.

Mismatch samples: the three devices added to the cascode bias in this revision move every later device's draw
for a given seed, so the seeds are a new set and the mismatch rows' figures moved within their spread (for
example offset_mismatch -30.7 / +38.1 -> -45.8 / +29.4% at 3 sigma, linearity_mismatch 0.54-0.64 -> 0.53-0.88%;
per-seed offsets of the old and new netlists compared in a scratch run).

Netlists: the ELTP core and the Y side are drawn (layout/stailgm_eltp.tcl, layout/stailgm_steer.tcl) and simulated
extracted with capacitance; the reference, header, cascode bias, mirrors and clamp are transistor schematics from
xschem with junction areas and estimated wire loads; the sequencer's kit cells are extracted from the kit layout.
"Model" rows are the Verilog-A model, characterised from block simulations at the same corner. Corners: tt 1.8 V
27 C; ss, sf, fs 1.62 V 0 C (cold, res high); ss 1.62 V 85 C (res high); ff, fs 1.98 V 85 C (res low); ss_hot_rl and
sf_cold_rl 1.62 V with res/cap low (configuration stailgm_res). Margin is at the worst corner, against the limit:
(limit - worst) / limit, or the inverse for a lower bound. "p" marks a project row, "s" a stretch row (printed,
gates nothing). Ranges in brackets are over the mismatch samples.

| row | limit | tt | ss_cold | sf_cold | ss_hot | ff_hot | fs_cold | fs_hot | ss_hot_rl | sf_cold_rl | margin | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| linearity (% FS) | 1 | 0.55 | 0.54 | 0.50 | 0.52 | 0.38 | 0.58 | 0.31 | 0.37 | 0.54 | 42% | met |
| s linearity_margin (% FS) | 0.7 | 0.55 | 0.54 | 0.50 | 0.52 | 0.38 | 0.58 | 0.31 | 0.37 | 0.54 | 17% | met |
| p linearity_mismatch, 8 seeds (% FS) | 1 | [0.53-0.88] | | | | | | | | | 12% | met |
| bandwidth (MHz) | >= 20 | 45.9 | 37.7 | 36.7 | 35.7 | 54.1 | 37.2 | 54.2 | 51.6 | 52.3 | 1.8x | met |
| multiply_typical (% FS) | 2 | 0.42 | | | | | | | | | 79% | met |
| multiply_corners (% FS) | 3 | 0.42 | 0.51 | 0.55 | 0.47 | 0.32 | 0.54 | 0.28 | 0.44 | 0.39 | 82% | met |
| p plane, 17 Y levels (% FS) | 2 at tt, 3 | 0.83 | 0.62 | 0.61 | 1.02 | 0.69 | 0.62 | 0.62 | 0.91 | 0.80 | 58% tt, 66% | met |
| p plane_mismatch, 10 seeds (% FS) | 2 | [0.70-1.18] | | | | | | | | | 41% | met |
| p plane_mismatch_cold, 10 seeds (% FS) | 3 | | | [0.61-0.88] | | | [0.60-0.86] | | | | 71% | met |
| p s plane_margin (% FS) | 1 | 0.83 | 0.62 | 0.61 | 1.02 | 0.69 | 0.62 | 0.62 | 0.91 | 0.80 | -2% | stretch: missed at ss hot |
| steer_law, drawn Y side alone (% of the slope at +200 mV) | 1 | 0.30 | 0.10 | 0.19 | | 0.30 | 0.07 | | | | 70% | met |
| p steer_law_corners (% of the slope at +200 mV) | 1 | 0.30 | 0.10 | 0.19 | 0.50 | 0.30 | 0.07 | 0.29 | 0.52 | 0.29 | 48% | met |
| p s y_law, Y swept at X = +200 mV (% FS) | 2 | 0.32 | 0.20 | 0.53 | 0.57 | 0.37 | 0.14 | 0.35 | 0.63 | 0.27 | 68% | met |
| p s ratio IP/(3 IT) at X = Y = 0 / full scale | printed | 1.056 / 1.056 | 1.060 / 1.059 | 1.053 / 1.052 | 1.054 / 1.054 | 1.052 / 1.052 | 1.061 / 1.061 | 1.059 / 1.060 | 1.057 / 1.058 | 1.055 / 1.054 | | printed |
| p ratio_mismatch_tt, 10 seeds, mean -+ 3 sigma | 1.0266..1.0900 | 1.0371..1.0774 | | | | | | | | | 17% of the band | met |
| p ratio_mismatch_sf_cold, 10 seeds, mean -+ 3 sigma | 1.0239..1.0873 | | | 1.0316..1.0780 | | | | | | | 12% of the band | met |
| p headroom, worst VDS - Vdsat over X at Y = -200, 0, +200 mV (mV) | >= 50 | 116 | 80 | 81 | 102 | 112 | 114 | 64 | 72 | 58 | 15% | met |
| wakeup, worst of 4 EN phases (ns) | 500 (s 200) | 282 | 290 | 283 | 283 | 282 | | | | | 42% | met; stretch missed |
| p ready_settled, error from READY on (% FS) | 1 | 0.18 | 0.53 | 0.28 | 0.08 | 0.15 | | | | | 47% | met |
| READY after EN (ns, printed) | | 321 | 321 | 321 | 321 | 321 | | | | | | |
| output while clamped, peak (% FS, printed) | | 21 | 48 | 11 | 33 | 24 | | | | | | |
| powerdown_current (nA) | 250 | | | | | 5.5 | | | | | 98% | met |
| p powerdown_settled, last 1 us against the 1 us before (nA) | 2.5 | | 0.004 | | | 0.008 | | | | | 100% | met |
| p powerdown_pins, largest other pin asleep (nA) | 1 | | 0.0015 | | | 0.013 | | | | | 99% | met |
| active_current, macro pins (uA) | 400 | 284 | | | | | | | | | 29% | met |
| feedthrough, 3-sigma of 30 seeds (% FS) | 3 | -1.69 / +2.03 | | | | | | | | | 32% | met |
| p yfeedthrough, mean + 3 sigma of 30 seeds (% FS) | 3 | 1.57 | | | | | | | | | 48% | met |
| thd, 1 MHz, 300 mVpp (dBc) | -40 (s -50) | -52.9 | | | | | | | | | 12.9 dB | met; stretch met |
| p s thd_100k, 100 kHz, 300 mVpp (dBc) | -50 | -53.7 | | | | | | | | | 3.7 dB | met |
| startup (reference over on-state) | 0.95..1.05 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | | | | | | met |
| startup_injector, p startup_injector_on (%) | 1 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | | | | | | met |
| stability, mirror-loop phase margin (deg) | >= 60 | 73.1 | 74.2 | 74.0 | 75.0 | 72.2 | 74.0 | 72.8 | 72.9 | 72.1 | 20% | met |
| model_agreement, full scale (%) | +-3 | -0.03 | -0.01 | +0.31 | +0.24 | +0.40 | | | | | 87% | met |
| model_multiply, model grid error (% FS) | 3 | 0.44 | 0.43 | 0.58 | 0.46 | 0.33 | | | | | 81% | met |
| sequencer_bench, reset, route: failures | 0 | 0, 0, 0 | | | | | | | | | | met |
| sequencer slack slow / fast (ns) | >= 0 | 0.616 / 0.123 | | | | | | | | | | met |
| p rail_junctions_asleep / switching (mV) | 100 / 300 | | -0.0 / 6.6 | | | -0.0 / 71.8 | | | | | 76% | met |
| p powerup: ratio / output error (% FS) / junctions (mV) | 0.95..1.05 / 1 / 100 | | 1.000 / 0.72 / -4.2 | | | 1.000 / 0.15 / -4.0 | | | | | 28% | met |
| p s offset_mismatch, 3-sigma of 30 seeds (% of the product) | +-5 | -45.8 / +29.4 | | | | | | | | | | stretch: missed |
| p s offset_after_trim, mean + 3 sigma of 30 seeds (% FS) | 1 | 10.6 | | | | | | | | | | stretch: missed |
| p s offset_after_trim_fixed, a trim current that does not scale (% FS) | 1 | 2.23 | | | | | | | | | | stretch: missed |
| p s supply_sensitivity, full scale (%/V) | +-25 | +1.9 | | | | | | | | | | printed |
| p s noise_snr, 1 kHz - 20 MHz (dB) | >= 40 | 46.8 | | | | | | | | | | printed |
| p s noise_snr_1g, 1 kHz - 1 GHz (dB) | printed | 34.0 | | | | | | | | | | printed |
| p s psrr_1mhz, 10 mV on VDD (% FS) | printed | 0.107 | 0.186 | 0.230 | 0.145 | 0.071 | | | | | | printed |
| p s psrr_10mhz (% FS) | printed | 0.322 | 0.652 | 0.646 | 0.565 | 0.146 | | | | | | printed |
| p s psrr_peak, 10 kHz - 200 MHz (% FS) | printed | 6.10 | 7.25 | 6.92 | 5.74 | 4.76 | | | | | | printed |

The drawn blocks alone, extracted. signoff/stailgm_core.toml: no DRC violation (KLayout deck and Magic's full
rules), LVS match, 5549 um2. netgen compares 26 devices a side: 12 pair nfets, 3 string resistors (each one's four
segments merged in series) and 11 port stubs; the 7 shorted dummy nfets and 2 dummy strips drop out on both sides.
signoff/stailgm_steer.toml: no DRC violation, LVS match, 13780 um2; netgen merges the extracted unit fingers into
the schematic's 17 devices (six sinks, MND, six quad halves, two replica halves, MT, MPN) and 12 ports, the 24
shorted dummies dropping out on both sides. Its row steer_law is in the table above; the blocks not yet drawn
(reference, header, cascode bias, mirrors, clamp) are its bench's own schematic netlists, as benches/core.sp has
them for the core.

| row (stailgm_core) | limit | tt | ss_cold | sf_cold | fs_cold | ff_hot | margin | status |
|---|---|---|---|---|---|---|---|---|
| core_linearity (% FS) | 1 | 0.29 | 0.41 | 0.43 | 0.45 | 0.17 | 55% | met |
| p core_linearity_mismatch, 30 seeds (% FS) | 1 | [0.25-0.36] | | | [0.38-0.58] | | 42% | met |
| p core_weak_tail, cell A's tails at the weak cell's measured current (% FS) | 1 | 0.57 | 0.57 | 0.53 | 0.62 | 0.43 | 38% | met |

core_linearity holds cell A off; core_weak_tail sinks its three tails at the weak cell's current that the macro's
steering gives at Y = +200 mV (2.1-6.8 uA over these corners, measured on the macro in a scratch deck), the state
the macro is in, and reads as the macro's linearity row does.

Full scale (linearity bench, out at X = Y = +200 mV): 7.12 uA at tt; 8.53 / 8.75 / 7.53 uA at ss, sf, fs cold;
5.57 / 5.12 / 4.87 / 5.38 uA at ss hot, ff hot, fs hot, ss hot res low; 8.68 uA at sf cold res low. It falls with
temperature as the mobility does (the product goes as the square root of both pairs' transconductance factors),
and is 27% under the last revision's 10.6 uA at tt: the price of the low-VT quad's overdrive (datasheet).

Planted faults, each a patch in tests/faults applied to a copy, all caught in the run above:
- startup_gate_vdd (the start-up injector's gate on VDD in the bias block) fails startup_injector_on, the injector's
  current at the on-state operating point (78-83% of the reference at every corner).
- b_tail_fingers (six of each of cell B's sinks' 28 fingers drawn onto VSS in the drawn Y side) fails
  multiply_typical.
- terminal_count and ready_from_release fail sequencer_bench.
- core_drain_swap (the drains of A1M and B1M swapped in the drawn core) fails the core's LVS.
- steer_replica_open (the drain of one of MPN's fingers left off its track in the drawn Y side) fails the Y side's
  LVS.

Open (signoff/pending, doc/design_review.rst R59-R92):
- The wake per part (wake_per_part, a pending row of a record, not a CI row): six mismatch samples at ss cold
  (`make ready-mismatch`) read the wake-up 390-557 ns (limit 500) and READY's error 1.65-10.6% FS (limit 1), where
  the nominal part reads 290 ns and 0.53%. The fast path's NBIAS slices are a separate copy of the reference and,
  per part, hold NBIAS off the drawn diode's level (inferred, about 1 mV for the worst sample; not probed); after the release it settles in series through MND, the
  cascode line and the mirrors. The fix, a fast path that charges NBIAS but leaves its level to the drawn diode,
  belongs to the bias redesign that the column brings (design notes).
- Margins under 30% at the worst corner: headroom 15% (fs hot, the tail sinks; 58 mV at sf cold res low, the
  mirror devices; 53 mV at the X window's low end), linearity_margin 17%, linearity_mismatch 12% (its worst of 8
  seeds, 0.88%), stability 20%, active current 29%, the ratio rows' bands (12% at sf cold, 17% at tt);
  ready_settled at a corner no configuration runs, fs 1.62 V 0 C res high, 0.83% FS (17%).
- READY is a count: 50 MHz is the maximum clock (1.25% FS at 55.6 MHz at ss cold, 0.65% at sf cold, `make
  ready-max-clock`), and it does not fall in a supply dip (datasheet).
- Poor and stated in the datasheet: PSRR above 10 MHz (peak 4.8-7.3% FS for 10 mV at 56-76 MHz; each output alone
  a third to two thirds of full scale), from the mirrors' compensation capacitor to VSS; moving it to VDDA fixed
  the peak but put the quad's drains 356 mV over their well at the wake, so it waits for the mirror and bias
  redesign. The offset after a 27 C trim returns over temperature (stretch row offset_after_trim, 10.6% at 3
  sigma; 2.2% with a trim current that does not scale). The noise runs on past the signal pole (34.0 dB over 1 kHz - 1 GHz).
- Stretch rows missed: plane_margin at ss hot (1.02% FS), wakeup_stretch (282-290 ns), offset_mismatch (-45.8 /
  +29.4% of the product at 3 sigma: the output mirrors carry the whole common-mode drain current),
  offset_after_trim and offset_after_trim_fixed.
- gmin stepping left (run logs of this revision): the start-up bench's zero-supply points (2-4 a corner) and the
  power-up bench's (2 at ss cold and ff hot), the .noise analyses' own operating points, and 2 of the offset-trim
  bench's 150 points. The wake bench's logs at ss hot and ff hot show none now.
- Records not in CI, run for this revision: `make mismatch-hot` (plane, 10 seeds: ff hot 0.74-0.96%, ss hot
  1.05-1.31% FS; run on the netlist before the cascode bias's three new devices, so on the earlier draw of seeds),
  `make ready-mismatch` (the final netlist), `make ready-max-clock` (ss and sf cold), `make
  cm-window` (DC, where the new devices are off), `make linearity-mismatch` (30 seeds: 0.50-1.02% FS at tt, one
  seed over 1%, the one whose offset takes out(+FS) to 4.3 uA; 0.42-0.94% at sf cold; pending row
  linearity_per_part).
- The next revision: the column's shared bias (R75) with a supply-independent, quieter reference (R69, R71, R72),
  and an asleep cell beside awake ones (R87).

## Commands

    make test                               # builds everything and runs the measurement tests (pytest)
    signoff run signoff/stailgm_core.toml   # the drawn core: DRC, LVS, its rows on the core alone
    signoff run signoff/stailgm.toml        # the macro's sign-off at its five corners
    signoff run signoff/stailgm_fs.toml     # the macro's signal-path rows at fs cold and fs hot
    signoff run signoff/stailgm_res.toml    # the same rows at 1.62 V with res/cap low
    signoff run signoff/stailgm_steer.toml  # the drawn Y side: DRC, LVS, its locked row steer_law
    signoff run signoff/stailgm_column.toml # the 8-cell column on one bias block (all six: make signoff)
    make linearity-mismatch                 # 30 mismatch samples of the macro's linearity at tt and sf_cold (not in CI)
    make mismatch-hot                       # 10 mismatch samples of the plane at ff_hot and ss_hot (not in CI)
    make ready-mismatch                     # 6 mismatch samples of the wake at ss_cold (not in CI)
    make ready-max-clock                    # the wake at 55.6 and 62.5 MHz, ss_cold and sf_cold (not in CI)
    make cm-window                          # headroom and plane at the common-mode windows' ends (not in CI)
    make column-dot-long                    # the column's dot product, 500 vectors and 30 seeds at tt (not in CI)
    make column-crosstalk-all               # every neighbour pair's cross-talk at tt and ff_hot (not in CI)
    make column-wake-phases                 # the column's wake at four EN phases and five corners (not in CI)

`signoff` is the project's sign-off command and a required tool, with ngspice 45 (with d_cosim and Icarus's
libvvp), xschem, Magic, OpenVAF, Yosys (read_slang built in), Icarus Verilog, OpenROAD with its flow scripts,
and the SKY130 kit under PDK_ROOT; Python 3 with numpy and pytest. The datasheet's pictures are made by
doc/plots.py (matplotlib) and doc/layout_png.py (the klayout module), which CI does not run. Only a last line
of SIGNOFF PASS is signed off; SIGNOFF OPEN means all that failed is on the pending list. `.ci/run` installs what is missing, builds from source, runs `make test` and the sign-off.

## Layout of the repository

| folder | what |
|---|---|
| xschem/ | leaf cells: bias block, a cell's local bias, ELTP core, Y steering, mirror, cascode bias, header, clamp |
| layout/ | the ELTP core's and the Y side's layouts, Magic Tcl scripts |
| model/ | the Verilog-A model and its block-simulation decks |
| spice/ | the macro (stailgm.spice), the cell (stailgm_cell.spice) and the 8-cell column (stailgm_column.spice) |
| rtl/, seq/ | the wake sequencer, its synthesis, Icarus benches and OpenROAD flow |
| benches/ | ngspice decks, one for each row |
| stailgm_meas/ | measurement code (fits, grid error, plane and Y law, THD, band exit, phase margin), the model, ratio and sequencer benches |
| tests/ | pytest tests of the measurement code; tests/faults: planted faults |
| signoff/ | the six sign-off configurations (signoff/macro.toml holds the cells and benches that the three macro configurations share; column_cells, column_dc and column_tran the column's), the locked limits and the pending list |
| doc/ | datasheet, design review, design notes |
