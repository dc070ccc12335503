# stailgm

A four-quadrant analog multiplier hard macro on SKY130 for a power-gated analog inference tile. Two extended
long-tail pair (ELTP) transconductors (Ismail, ElMeteny and Soliman, "A new family of highly linear CMOS
transconductors based on the current tail differential pair", Microelectronics Journal 30, 1999, sections 2.2
and 4) are steered by a PMOS control quad as in a folded Gilbert cell. Each ELTP is two nfet_01v8_lvt pairs that
share the input through a res_high_po averaging network, so each pair sees X/2. Around them: a PMOS-degenerated
beta-multiplier reference with start-up and a fast-settle path, low-voltage cascode PMOS output mirrors with
level-shifted inputs, a PMOS header, an output clamp and a SystemVerilog wake sequencer.
Supply 1.62 to 1.98 V, 0 to 85 C; X and Y are each +-200 mV differential; the output is the difference of two
currents into the summing column's NMOS diodes.

```
 VDD ─[header, pfet_01v8_hvt]─ VDDA                                   VDD_LOGIC ─ wake sequencer
                                │                                     CLK, EN ─► OR-type clock gate,
  reference: beta multiplier, start-up, MIM filter,                              2-flop sync, counter,
  fast-settle path while FAST ─► NBIAS, PBIAS                         release flop, READY 2 edges on
                                │                                                 │ SLEEP FAST CLAMP READY
  YP,YN ─► PMOS quad (1.7 kOhm degeneration), tail IP from PBIAS                  │
             │ into cell B tails      │ into cell A tails   (sinks IT from NBIAS)
  XP ─ Ravg ─ XM ─ Ravg ─ XN   ELTP cell A: pairs (XP,XM) (XM,XN); cell B the same
                     │ DP, DN: drains cross-coupled, DP - DN = B - A
  2 x LV cascode PMOS mirror, input level-shifted by an NMOS follower (local loop, 0.5 pF MIM); cascode bias from a replica leg
        OUTP ◄──┘        └──► OUTN        (clamp OUTP-OUTN until release)
```

## Results

From the clean-clone run of `.ci/run` (an empty HOME, ../shared beside it) on this circuit, on 8 cores with the
three configurations at once: 33 minutes, about the 30 aimed at (the macro configuration runs 24 minutes of rows
and 8 of planted faults). The figures are from each configuration's build/signoff/NAME/spec/values.csv. That run
ended SIGNOFF FAIL for stailgm on one more item: signoff's unit check read powerup_junctions_asleep's figure
(0.012 mV against at most 100) as perhaps not in mV. The bench now declares the figure as printed (as_printed),
and that row alone was re-run (passed, 0.012 mV at ff hot); the whole CI was not re-run after it.
Netlists: the ELTP core drawn (layout/stailgm_eltp.tcl) and simulated extracted with capacitance; the other
blocks transistor schematics from xschem with junction areas and estimated wire loads; the sequencer's kit cells
extracted from the kit layout. "Model" rows are the Verilog-A model, characterised from block simulations at the
same corner. Corners: tt 1.8 V 27 C; ss, sf, fs 1.62 V 0 C (cold); ss 1.62 V 85 C; ff, fs 1.98 V 85 C (hot).
Margin is at the worst corner, against the limit.

| row | limit | tt | ss_cold | sf_cold | fs_cold | ss_hot | ff_hot | fs_hot | margin | status |
|---|---|---|---|---|---|---|---|---|---|---|
| linearity (% FS) | 1 | 0.58 | 0.76 | 0.86 | 0.92 | 0.54 | 0.48 | 0.49 | 8% | met |
| linearity_margin, stretch (% FS) | 0.7 | 0.58 | 0.76 | 0.86 | 0.92 | 0.54 | 0.48 | 0.49 | -31% | stretch: met at tt and hot |
| core_linearity, core alone (% FS) | 1 | 0.57 | 0.76 | 0.86 | 0.80 | | 0.37 | | 14% | met |
| core_linearity_mismatch, 30 seeds (% FS) | 1 | 0.50-0.82 | | | 0.69-1.20 | | | | -20% | pending (over 1% at fs_cold) |
| linearity_mismatch, 8 seeds (% FS) | 1 | 0.43-1.05 | | | | | | | -5% | pending (1 of 8 over) |
| multiply (5 x 5 grid error, % FS) | 2 at tt, 3 | 0.75 | 0.79 | 0.90 | 1.70 | 1.80 | 1.06 | 2.02 | 63% tt, 33% fs_hot | met |
| y_law, stretch: Y swept at X = +200 mV (% FS) | 2 | 3.92 | 2.55 | 3.65 | 4.56 | 3.51 | 3.30 | 3.42 | -128% | stretch: missed (see below) |
| bandwidth (MHz) | >= 20 | 106 | 92 | 91 | 90 | 78 | 114 | 115 | 3.9x | met |
| headroom, worst VDS - Vdsat (mV) | >= 50 | 75 | 56 | 59 | 56 | 86 | 92 | 83 | 12% | met |
| wake-up, worst of 4 EN phases (ns) | 500 (stretch 200) | 162 | 164 | 163 | | 163 | 162 | | 67% (18% stretch) | met, stretch met |
| output error from READY on (% FS) | 1 | 0.03 | 0.17 | 0.26 | | 0.06 | 0.007 | | 74% | met |
| power-down current (nA) | 250 | | | | | | 5.8 | | 98% | met |
| active current (uA) | 400 | 349 | | | | | | | 13% | met |
| feedthrough, 3-sigma of 30 seeds (% FS) | 3 | -1.74 / +1.72 | | | | | | | 42% | met |
| THD, 1 MHz, 300 mVpp (dBc) | -40 (stretch -50) | -53.7 | | | | | | | 13.7 dB | met, stretch met |
| start-up: reference over on-state, worst | 0.95..1.05 | 1.0000 | 1.0000 | 1.0000 | | 0.9999 | 1.0000 | | 99.9% | met |
| mirror-loop phase margin, worst of 18 cases (deg) | >= 60 | 65.4 | 66.2 | 67.1 | | 67.3 | 64.8 | | 8% | met |
| model against transistors, full scale (%) | +-3 | +0.34 | +0.41 | +0.68 | | +0.32 | +0.15 | | 77% | met |
| model grid error (% FS) | 3 | 0.59 | 0.53 | 1.12 | | 1.31 | 0.67 | | 56% | met |
| sequencer bench around the model: failed checks | 0 | 0 | | | | | | | | met |
| sequencer reset: x or z outputs | 0 | 0 | | | | | | | | met |
| sequencer flow: route DRC violations | 0 | 0 | | | | | | | | met |
| sequencer slack slow / fast (ns) | >= 0 | 0.607 / 0.120 | | | | | | | | met |
| project: p+ forward bias asleep (mV) | 100 | | 0 | | | | 0 | | | met |
| project: p+ forward bias over a wake and a sleep (mV) | 300 | | 25 | | | | 11 | | 92% | met |
| project: power-up in the legal order: reference ratio / output error (% FS) / p+ forward bias asleep (mV) | 0.95..1.05 / 1 / 100 | | 1.000 / 0.17 / 0 | | | | 1.000 / 0.007 / 0.01 | | 83% (output error) | met (the junction item after the re-run) |

Rows marked pending are listed in signoff/pending with their best figures and reasons; with them the
configurations end SIGNOFF OPEN (stailgm, stailgm_core) and SIGNOFF PASS (stailgm_fs). What changed in this
revision (doc/design_notes.rst):

- Headroom: the cascode bias is a replica leg (a resistor, then a diode copy of the cascodes), the cascodes are
  wider, the input follower sits in an isolated p-well with its body at its source, and the NBIAS devices are
  twice as wide. The row is met at all seven corners, with 12% margin.
- Grid error: the excess IP - 2 IT grows with temperature (the NBIAS diode at L=2 against the sinks' L=4), and
  tail clamps hold the steered-off cell's tail node. The grid rows are met, at 0.75-2.02% FS.
- Going to sleep: the quad's wells are at VDDA and the PBIAS diode's drain is pulled down asleep, so no p+ of
  the switched rail forwards more than 25 mV. With the wells at VDDA one tt mismatch sample of the linearity
  bench reads 1.05% FS (pending).
- The grid samples Y at 0, +-100 and +-200 mV only. Between those points the Y law bends: a Y sweep at X = +200 mV
  deviates from its best-fit line by 2.6-4.6% FS (stretch row y_law), and from the chord through full scale by up
  to 6.2% at Y = -180 mV at tt (a review's figure, wells at QS). The steered-off cell is cut off near 180 mV, not
  at 200. The grid point also narrows under mismatch: the review ran 10 seeds at tt and found the grid error,
  after trim, between 1.1% and 4.1% FS. No row runs the grid with mismatch (doc/design_review.rst, review of
  this revision).
- Margins thinner than 30%: linearity 8% (fs cold: the core alone compresses there), headroom 12%, stability 8%,
  core_linearity 14%, active current 13%.
- The mirror pairs' mismatch gives a static output offset of about 9% FS sigma at X = Y = 0. This is from the
  same review, not run here. No row judges the offset; the feedthrough row cancels it.
- `make linearity-mismatch` (30 samples at tt and sf_cold) was not run in this change. At sf cold, 8 samples of
  the linearity bench read 0.35-1.41% FS, 4 over 1%, in one work-tree run before the final sizes.

The drawn core (signoff/stailgm_core.toml): no DRC violation (KLayout deck and Magic's full rules), LVS match
(16 devices with the dummies). Planted faults, each a patch in tests/faults applied to a copy, all caught in
the runs above:
- startup_gate_vdda (the start-up injector's gate on VDDA) fails startup_injector.
- b_tail_fingers (cell B's sinks with 16 fingers instead of 20) fails model_multiply.
- terminal_count and ready_from_release fail sequencer_bench.
- core_drain_swap fails the core's LVS.

The transfer plots in doc/ (doc/plots.py) are from an earlier design and were not remade. doc/eltp_layout.png is
the drawn core.

## Commands

    make test                               # builds everything and runs the measurement tests (pytest)
    signoff run signoff/stailgm_core.toml   # the drawn core: DRC, LVS, its rows on the core alone
    signoff run signoff/stailgm.toml        # the macro's sign-off at its five corners
    signoff run signoff/stailgm_fs.toml     # the macro's signal-path rows at fs cold and fs hot (all three: make signoff)
    make linearity-mismatch                 # 30 mismatch samples of the macro's linearity at tt and sf_cold (not in CI)

`signoff` is the project's sign-off command and a required tool, with ngspice 45 (with d_cosim and Icarus's
libvvp), xschem, Magic, OpenVAF, Yosys (read_slang built in), Icarus Verilog, OpenROAD with its flow scripts,
and the SKY130 kit under PDK_ROOT; Python 3 with numpy and pytest. The datasheet's pictures are made by
doc/plots.py (matplotlib) and doc/layout_png.py (the klayout module), which CI does not run. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means all that failed is on the pending
list. `.ci/run` installs what is missing, builds from source, runs `make test` and the sign-off.

## Layout of the repository

| folder | what |
|---|---|
| xschem/ | leaf cells: reference, ELTP core, Y steering, mirror, cascode bias, header, clamp |
| layout/ | the ELTP core's layout, a Magic Tcl script |
| model/ | the Verilog-A model and its block-simulation decks |
| spice/stailgm.spice | the top level |
| rtl/, seq/ | the wake sequencer, its synthesis, Icarus benches and OpenROAD flow |
| benches/ | ngspice decks, one for each row |
| stailgm_meas/ | measurement code (fits, grid error, THD, band exit, phase margin), the model and sequencer benches |
| tests/ | pytest tests of the measurement code; tests/faults: planted faults |
| signoff/ | the three sign-off configurations (signoff/macro.toml holds the cells and benches that both macro configurations share), the locked limits and the pending list |
| doc/ | datasheet, design review, design notes |
