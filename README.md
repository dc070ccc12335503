# stailgm

A four-quadrant analog multiplier hard macro on SKY130 for a power-gated analog inference tile. Two extended
long-tail pair (ELTP) transconductors (Ismail, ElMeteny and Soliman, "A new family of highly linear CMOS
transconductors based on the current tail differential pair", Microelectronics Journal 30, 1999, sections 2.2
and 4) are steered by a PMOS control quad as in a folded Gilbert cell. Each ELTP is the paper's three-stage cell:
three nfet_01v8_lvt pairs (W=12 L=11) that share the input through a res_high_po string, so each pair sees X/3.
The quad (low-VT PMOS, in strong inversion) and its tail MT are drawn with their own NBIAS replica, a third-scale
copy of the whole Y side, so IP/(3 IT) is a count of fingers drawn together (1.054-1.064 over the corners) and each
cell's tail is the other side's quad current: the product is linear in Y by the square law (paper, sec. 4).
Around them: a PMOS-degenerated beta-multiplier reference with start-up and a fast-settle path, low-voltage
cascode PMOS output mirrors with level-shifted inputs, a PMOS header, an output clamp and a SystemVerilog wake
sequencer. Supply 1.62 to 1.98 V, 0 to 85 C; X and Y are each +-200 mV differential about 1.03 V and 0.34 V; the
output is the difference of two currents into the summing column's NMOS diodes.

```
 VDD ─[header, pfet_01v8_hvt]─ VDDA                                   VDD_LOGIC ─ wake sequencer
                                │                                     CLK, EN ─► OR-type clock gate,
  reference: beta multiplier, start-up, MIM filter,                              2-flop sync, 4-bit counter,
  fast-settle path while FAST ─► PBIAS, NBIAS (slices)                    release on edge 14, READY on 16
                                │                                                 │ SLEEP FAST CLAMP READY
  Y side (drawn): YP,YN ─► quad, 3 lvt halves a side (W=20 L=4), tail MT (12 fingers, L=3) from PBIAS
     replica: MPN (4 fingers beside MT's) ─► 2 replica halves on YP, YN ─► MND ─► NBIAS
             │ into cell B's 3 tails  │ into cell A's 3 tails   (six sinks, 28 fingers each against MND's 29)
  XP ─ R ─ X1 ─ R ─ X2 ─ R ─ XN   ELTP cell A (drawn): pairs (XP,X1) (X1,X2) (X2,XN); cell B the same
                     │ DP, DN: drains cross-coupled, DP - DN = B - A
  2 x LV cascode PMOS mirror, input level-shifted by an NMOS follower (local loop, 1.21 pF MIM); cascode bias from a replica leg
        OUTP ◄──┘        └──► OUTN        (clamp OUTP-OUTN until release)
```

## Results

From the clean-clone run of `.ci/run` (an empty HOME, ../shared beside it, CI=true) on commit be69f69, on 8 cores
with the four configurations at once: 51 minutes, all four SIGNOFF PASS, signoff/pending empty. The macro
configuration took 30 minutes of rows (at -j 5) and 21 of planted faults; the core configuration 31 minutes (at
-j 2), the fs and res configurations 5 minutes each. The figures are from each configuration's
build/signoff/NAME/spec/values.csv and its benches' logs in that run. Later commits change documents, the plot
script, the size notes in the schematics' text (not netlisted), comments in two benches and the Makefile's
signoff target only.

Netlists: the ELTP core drawn (layout/stailgm_eltp.tcl) and simulated extracted with capacitance; the other
blocks transistor schematics from xschem with junction areas and estimated wire loads; the sequencer's kit cells
extracted from the kit layout. "Model" rows are the Verilog-A model, characterised from block simulations at the
same corner. Corners: tt 1.8 V 27 C; ss, sf, fs 1.62 V 0 C (cold, res high); ss 1.62 V 85 C (res high); ff, fs
1.98 V 85 C (res low); ss_hot_rl and sf_cold_rl 1.62 V with res/cap low (configuration stailgm_res). Margin is at
the worst corner, against the limit. "p" marks a project row, "s" a stretch row (printed, gates nothing).

| row | limit | tt | ss_cold | sf_cold | ss_hot | ff_hot | fs_cold | fs_hot | ss_hot_rl | sf_cold_rl | margin | status |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| linearity (% FS) | 1 | 0.55 | 0.34 | 0.27 | 0.56 | 0.53 | 0.26 | 0.48 | 0.48 | 0.47 | 44% | met |
| p linearity_margin (% FS) | 0.7 | 0.55 | 0.34 | 0.27 | 0.56 | 0.53 | 0.26 | 0.48 | 0.48 | 0.47 | 20% | met |
| p linearity_mismatch, 8 seeds (% FS) | 1 | 0.52-0.82 | | | | | | | | | 18% | met |
| bandwidth (MHz) | >= 20 | 73 | 59 | 59 | 57 | 87 | 58 | 88 | 83 | 85 | 2.9x | met |
| multiply_typical (% FS) | 2 | 0.52 | | | | | | | | | 74% | met |
| multiply_corners (% FS) | 3 | 0.52 | 1.51 | 1.96 | 0.51 | 0.67 | 2.09 | 0.77 | 0.73 | 0.51 | 30% | met |
| p plane, 17 Y levels (% FS) | 2 at tt, 3 | 0.72 | 1.35 | 1.94 | 0.84 | 1.28 | 2.05 | 1.38 | 1.32 | 0.67 | 64% tt, 32% | met |
| p plane_mismatch, 10 seeds (% FS) | 2 | 0.79-1.27 | | | | | | | | | 36% | met |
| p s plane_margin (% FS) | 1 | 0.72 | 1.35 | 1.94 | 0.84 | 1.28 | 2.05 | 1.38 | 1.32 | 0.67 | -105% | stretch: missed at 6 corners |
| p s y_law, Y swept at X = +200 mV (% FS) | 2 | 0.23 | 2.22 | 2.84 | 0.29 | 0.87 | 3.01 | 1.05 | 0.98 | 0.42 | -50% | stretch: missed at 3 cold corners |
| p headroom, worst VDS - Vdsat (mV) | >= 50 | 131 | 97 | 98 | 138 | 131 | 100 | 79 | 91 | 74 | 47% | met |
| wakeup, worst of 4 EN phases (ns) | 500 (s 200) | 242 | 243 | 243 | 243 | 242 | | | | | 51% | met; stretch missed |
| p ready_settled, error from READY on (% FS) | 1 | 0.16 | 0.27 | 0.27 | 0.24 | 0.13 | | | | | 73% | met |
| READY after EN (ns, printed) | | 281 | 281 | 281 | 281 | 281 | | | | | | |
| output while clamped, peak (% FS, printed) | | 18 | 52 | | | 17 | | | | | | |
| powerdown_current (nA) | 250 | | | | | 5.9 | | | | | 98% | met |
| active_current, macro pins (uA) | 400 | 290 | | | | | | | | | 28% | met |
| feedthrough, 3-sigma of 30 seeds (% FS) | 3 | -1.52 / +1.74 | | | | | | | | | 42% | met |
| thd, 1 MHz, 300 mVpp (dBc) | -40 (s -50) | -53.3 | | | | | | | | | 13 dB | met; stretch met |
| startup (reference over on-state) | 0.95..1.05 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | | | | | 99.9% | met |
| startup_injector (%) | 1 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | | | | | | met |
| stability, mirror-loop phase margin (deg) | >= 60 | 65.2 | 65.8 | 66.3 | 67.4 | 64.7 | | | | | 8% | met |
| model_agreement, full scale (%) | +-3 | -0.12 | -0.08 | -0.10 | -0.10 | +0.00 | | | | | 96% | met |
| model_multiply, model grid error (% FS) | 3 | 0.43 | 1.54 | 2.29 | 0.38 | 0.51 | | | | | 24% | met |
| sequencer_bench, reset, route: failures | 0 | 0, 0, 0 | | | | | | | | | | met |
| sequencer slack slow / fast (ns) | >= 0 | 0.63 / 0.129 | | | | | | | | | | met |
| p rail_junctions_asleep / switching (mV) | 100 / 300 | | -0.0 / 123 | | | -0.0 / 211 | | | | | 30% | met |
| p powerup: ratio / output error (% FS) / junctions (mV) | 0.95..1.05 / 1 / 100 | | 1.000 / 0.24 / -2.0 | | | 1.000 / 0.14 / -2.0 | | | | | 76% | met |
| p s offset_mismatch, 3-sigma of 30 seeds (% FS) | +-5 | -27.4 / +26.7 | | | | | | | | | | stretch: missed |
| p s supply_sensitivity, full scale (%/V) | +-25 | +7.9 | | | | | | | | | | printed |
| p s noise_snr, 1 kHz - 20 MHz (dB) | >= 40 | 45.0 | | | | | | | | | | printed |

The drawn core alone (signoff/stailgm_core.toml, extracted): no DRC violation (KLayout deck and Magic's full
rules), LVS match (24 devices with the dummies, 11 ports), 966.9 um2.

| row | limit | tt | ss_cold | sf_cold | fs_cold | ff_hot | margin | status |
|---|---|---|---|---|---|---|---|---|
| core_linearity (% FS) | 1 | 0.29 | 0.42 | 0.51 | 0.45 | 0.17 | 49% | met |
| p core_linearity_mismatch, 30 seeds (% FS) | 1 | 0.26-0.49 | | | 0.39-0.77 | | 23% | met |
| strong / weak cell tail at X = Y = +200 mV (uA, printed) | | 20.6 / 2.42 | 17.0 / 1.22 | 16.5 / 1.21 | 16.4 / 1.06 | 25.2 / 5.05 | | |

The drawn Y side (layout/stailgm_steer.tcl, signoff/stailgm_steer.toml, from a `--only drc,lvs` run, not yet a
CI run): no DRC violation (KLayout deck and Magic's full rules), LVS match (269 unit fingers, 24 of them dummies,
merged into the schematic's 17 devices; 12 ports), 151.7 x 90.4 um, 13,780 um2. Its row steer_law waits for its
post (signoff/pending). The macro configurations now take it extracted; the figures above predate that. So
extracted, ready_settled and powerup_output_error miss at ss cold (2.34% and 2.38% FS against 1%; the latter
0.23% with the schematic Y side; at ff hot 0.77% against 0.08%), both on signoff/pending: the drawn sinks and MND
are separate 2.5 um fingers, to which the kit model gives about 9 mV more VGS at ss 0 C (5.5 mV at ff 85 C) than
to the schematic's nf=29 device, so NBIAS still moves after the reference's fast-settle path lets go.

Planted faults, each a patch in tests/faults applied to a copy, all caught in the run above:
- startup_gate_vdda (the start-up injector's gate on VDDA) fails startup_injector (78-83% at every corner).
  It now targets the short row startup_injector_on (benches/injector.sp): 78.4-82.5% at the five corners.
- b_tail_fingers (cell B's three sinks with 11 fingers instead of 14) fails model_multiply (51-59% FS).
  It now targets multiply_typical: 51.8% FS at tt.
- terminal_count and ready_from_release fail sequencer_bench (2 and 5 failed checks).
- core_drain_swap (the drains of A1M and B1M, neighbours in row 0, swapped in the drawn core) fails the core's LVS.
- steer_replica_open (the drain of one of MPN's fingers left off its track in the drawn Y side) fails the Y
  side's LVS (from `signoff run signoff/stailgm_steer.toml --only faults`, not the run above).

Full scale is 10.6 uA at tt (7.7-11.7 uA over the nine corners, linearity bench), against 17.2 uA before this
revision: the three-stage core at about the same cell current has about 0.82 of the two-stage core's
transconductance (the design review's block-level what-if), and both cells conduct at Y = full scale. Offset, feedthrough and noise are read against it.

Open, not rows (doc/design_review.rst, R43-R58):
- Margins under 30% at the worst corner: stability 8% (64.7 deg at ff hot), linearity_mismatch 18%, the
  linearity_margin row 20%, core_linearity_mismatch 23% (fs cold), model_multiply 24% (sf cold), active current
  28%; multiply_corners has 30% (fs cold).
- Stretch rows missed: plane_margin (1% FS) at six corners, the cold ones and the hot ones with the most
  steering; y_law at the three cold corners, where the quad nears its full steer; wakeup_stretch (200 ns): the
  clamp now opens on edge 12, so the output is valid 242 ns and READY 281 ns after EN; offset_mismatch (+-5% FS)
  at +-27% FS, 3 sigma: the output mirrors carry the whole common-mode drain current (67 uA against a 10.6 uA
  full scale), so a column needs a per-cell offset trim (datasheet).
- The plane error is largest cold (fs cold 2.05% FS): there the quad's full-steer voltage is smallest and the
  square-law identity wants more excess than the hot corners do (design notes).
- A bias shared by an 8-cell column (R56) is not addressed: its wake needs a column-level bias architecture.
- `make linearity-mismatch` (30 seeds at tt and sf cold) was not re-run for this revision.
- CI took 51 minutes, over the 30 it aims at: the planted faults rerun the model and start-up benches at five
  corners (21 minutes), and the core bench falls back to gmin stepping at each sweep point (design notes).
  Since then the faults target short rows, nodesets keep every awake DC point off gmin stepping, and the wake
  benches step coarsely outside the wake (design notes, R83; the new targets' figures from `signoff sim` of each
  patched copy, schematic blocks with the core extracted). CI has not been timed again.

## Commands

    make test                               # builds everything and runs the measurement tests (pytest)
    signoff run signoff/stailgm_core.toml   # the drawn core: DRC, LVS, its rows on the core alone
    signoff run signoff/stailgm_steer.toml  # the drawn Y side: DRC, LVS, its Y-law row in the macro
    signoff run signoff/stailgm.toml        # the macro's sign-off at its five corners
    signoff run signoff/stailgm_fs.toml     # the macro's signal-path rows at fs cold and fs hot
    signoff run signoff/stailgm_res.toml    # the same rows at 1.62 V with res/cap low (all four: make signoff)
    make linearity-mismatch                 # 30 mismatch samples of the macro's linearity at tt and sf_cold (not in CI)

`signoff` is the project's sign-off command and a required tool, with ngspice 45 (with d_cosim and Icarus's
libvvp), xschem, Magic, OpenVAF, Yosys (read_slang built in), Icarus Verilog, OpenROAD with its flow scripts,
and the SKY130 kit under PDK_ROOT; Python 3 with numpy and pytest. The datasheet's pictures are made by
doc/plots.py (matplotlib) and doc/layout_png.py (the klayout module), which CI does not run. Only a last line
of SIGNOFF PASS is signed off; SIGNOFF OPEN means all that failed is on the pending list. `.ci/run` installs what is missing, builds from source, runs `make test` and the sign-off.

## Layout of the repository

| folder | what |
|---|---|
| xschem/ | leaf cells: reference, ELTP core, Y steering, mirror, cascode bias, header, clamp |
| layout/ | the ELTP core's and the Y side's layouts, Magic Tcl scripts |
| model/ | the Verilog-A model and its block-simulation decks |
| spice/stailgm.spice | the top level |
| rtl/, seq/ | the wake sequencer, its synthesis, Icarus benches and OpenROAD flow |
| benches/ | ngspice decks, one for each row |
| stailgm_meas/ | measurement code (fits, grid error, THD, band exit, phase margin), the model and sequencer benches |
| tests/ | pytest tests of the measurement code; tests/faults: planted faults |
| signoff/ | the four sign-off configurations (signoff/macro.toml holds the cells and benches that the three macro configurations share), the locked limits and the pending list |
| doc/ | datasheet, design review, design notes |
