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
sequencer with a supply monitor. Every wake starts from one asleep state (each node of the switched rail held while
asleep, doc/wake_scheme.rst), the header limits its turn-on current (a trickle header from EN, the main one from
edge 4), and with VDD_LOGIC absent the headers and the bias block stay asleep. The macro is the bias block, the
sequencer and one cell; spice/stailgm_column.spice puts eight cells on one bias block and one sequencer, each cell
with a static ON input (an off cell sleeps while the column wakes and leaves the buses alone). Supply 1.62 to 1.98 V, 0 to 85 C; X and Y are each +-200 mV differential about
1.03 V and 0.34 V; the output is the difference of two currents into the summing column's NMOS diodes.

```
 VDD ── bias block (on VDD): cascoded beta multiplier, start-up,      VDD_LOGIC ─ wake sequencer
        MIM filter on NCORE, fast copy joined to NCORE while FAST       CLK, EN ─► OR-type clock gate,
        ─► IB_1..8 (one a cell), IBF_1..8 and IBY_1..8 (while FAST)               2-flop sync, 4-bit counter,
                │ currents, not gate lines                PWR 4, FASTC off 6, release 14, FAST off 15, READY 16
 VDD ─[trickle hdr from EN, main hdr from PWR]─ VDDA (one a cell)       │ SLEEP PWR FASTC FAST CLAMP READY
  asleep: VDDA on a PMOS diode, tails, PBIAS, IBF, NX, QF to VSS, mirror gates to VDDA, VCAS to VDD;
  supply monitor: VDD against VDD_LOGIC while EN (97%) ─► VDD_OK; VDD-level gates hold all asleep without VDD_LOGIC
  local bias: IB ─► MPD ─► PBIAS; PBIAS slices on IBF, NBIAS slices on IBY (their own line PY), while FAST
  Y side (drawn): YP,YN ─► quad, 3 lvt halves a side (W=20 L=4), tail MT (12 fingers, L=3) from PBIAS
     replica: MPN (4 fingers beside MT's) ─► 2 replica halves on YP, YN ─► MND ─► NBIAS
             │ into cell B's 3 tails  │ into cell A's 3 tails   (six sinks, 28 fingers each against MND's 29)
  XP ─ R ─ X1 ─ R ─ X2 ─ R ─ XN   ELTP cell A (drawn): pairs (XP,X1) (X1,X2) (X2,XN); cell B the same
                     │ DP, DN: drains cross-coupled, DP - DN = B - A
  2 x LV cascode PMOS mirror (wells on VDD), input level-shifted by an NMOS follower (local loop, 1.21 pF MIM, loop
  ports open in stailgm_cell, joined in stailgm_cell_closed; gate lines limited while the clamp is shut); cascode
  bias from a replica leg, its line held near VSS by a fading pull-down while NBIAS comes up
        OUTP ◄──┘        └──► OUTN        (clamp OUTP-OUTN until release)
```

## Results

From the clean-clone run of `.ci/run` (an empty HOME, ../shared beside it, CI=true, 8 cores) on commit 6267b64,
16:25-16:51 UTC. Verdicts: all six configurations SIGNOFF PASS (stailgm_core, stailgm, stailgm_fs, stailgm_res,
stailgm_steer, stailgm_column); CI exited 0. The figures are from each configuration's
build/signoff/NAME/spec/values.csv. 6267b64 simulates each group of parallel devices as one instance (the drawn Y
side's unit fingers, the bias block's and local biases' slices; design notes, CI run time): the nominal figures are
those of the run before it (c110da9) to four digits but power-down (5.959 -> 5.955 nA; the settling between its
windows 0.0037 -> 0.0009 nA at ss cold), the switching junctions (213.2 -> 213.3 mV) and the column's dot product
(0.4729 -> 0.4719% FS at sf cold, its largest move); the mismatch rows are a new draw of their seeds. The commits
after it change documents only.

CI time: 26.0 minutes (1560 s), against the aim of 30, with nothing else on the machine; it was 79 minutes for
c110da9. A second clean-clone run, of 637e93e (documents only since 6267b64), took 28.8 minutes with the same six
verdicts, its figures within 0.3% of these (the column's dot product, the largest moves: 0.4615 -> 0.4606% FS at ss
cold, one mismatch seed 0.931 -> 0.934%), its runs' times 13% longer each (14,680 s summed). From the first run to its verdict: the column 25 minutes (the critical path), the macro 23, stailgm_fs 10
then stailgm_steer 2, stailgm_core 5 then stailgm_res 6; the build and tests before them 45 s. The
runs' wall times (signoff's run folders) summed to 13,020 s, against about 35,800 before: the macro 6,090, the
column 4,400, stailgm_fs 1,150, stailgm_res 610, stailgm_core 600, stailgm_steer 175. ngspice's cost goes with the
device instances, each of the kit's MOSFETs a subcircuit with its own model card: the column's MOSFETs went from
about 3,200 to 826 (each Y side's 269 unit fingers now 21 instances, the bias slices 432 -> 46), the macro's to
414. The runs of one row are identical in their figures (column_active at tt 266.287 uA; the macro's wake at tt 282.269 ns,
0.6093% FS), a column run holds 0.75 GB against 2.5-2.9 GB, and CI runs 12 at once (the macro at -j 5, the column at
-j 3, stailgm_fs then stailgm_steer and stailgm_core then stailgm_res at -j 2). The longest runs: the macro's wake,
1,530 s over five corners; the column's dot product with mismatch, 890 s over 8 seeds; the column's dot product, 800
s over five corners.

Netlists: the ELTP core and the Y side are drawn (layout/stailgm_eltp.tcl, layout/stailgm_steer.tcl) and simulated
extracted with capacitance (the Y side, in the macro and the column, as Magic's extraction with each group of parallel
unit fingers as one instance, m = mult = fingers: layout/merge_fingers.py; its own configuration simulates every
finger); the bias block, the cell's local bias, the header, cascode bias, mirrors and clamp are
transistor schematics from xschem with junction areas and estimated wire loads; the sequencer's kit cells and the
column's wake-line buffers are extracted from the kit layout. "Model" rows are the Verilog-A model, characterised
from block simulations at the same corner. Corners: tt 1.8 V 27 C; ss, sf, fs 1.62 V 0 C (cold, res high); ss 1.62
V 85 C (res high); ff, fs 1.98 V 85 C (res low); ss_hot_rl and sf_cold_rl 1.62 V with res/cap low (configuration
stailgm_res). Margin is at the worst corner, against the limit: (limit - worst) / limit, or the inverse for a lower
bound. "s" marks a stretch row (printed, gates nothing). Ranges in brackets are over the mismatch samples; "3 sigma
a/b" is the samples' mean less and plus three sigma, each judged against the limit.

The macro (signoff/stailgm.toml, stailgm_fs.toml, stailgm_res.toml):

| row | limit | tt | ss_cold | sf_cold | ss_hot | ff_hot | fs_cold | fs_hot | ss_hot_rl | sf_cold_rl | margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| linearity | <= 1 | 0.5508 | 0.5413 | 0.509 | 0.5178 | 0.3903 | 0.5837 | 0.3401 | 0.3796 | 0.5356 | 42% |
| bandwidth | >= 20 | 45.6 | 37.78 | 37.16 | 35.56 | 53.38 | 37.31 | 53.13 | 51.36 | 52.99 | 78% |
| wakeup | <= 500 | 282.3 | 294.4 | 282.7 | 282.5 | 281.9 |  |  |  |  | 41% |
| s wakeup_stretch | <= 200 | 282.3 | 294.4 | 282.7 | 282.5 | 281.9 |  |  |  |  | -47% |
| powerdown_current | <= 250 |  |  |  |  | 5.955 |  |  |  |  | 98% |
| active_current | <= 400 | 279.9 |  |  |  |  |  |  |  |  | 30% |
| feedthrough | -3..3 | 3 sigma -1.79/1.48 |  |  |  |  |  |  |  |  |  |
| thd | <= -40 | -52.85 |  |  |  |  |  |  |  |  | 32% |
| s thd_stretch | <= -50 | -52.85 |  |  |  |  |  |  |  |  | 6% |
| model_agreement | -3..3 | -0.0135 | -0.01151 | 0.3202 | 0.2415 | 0.4389 |  |  |  |  |  |
| model_multiply | <= 3 | 0.4355 | 0.4299 | 0.5094 | 0.4529 | 0.3444 |  |  |  |  | 83% |
| multiply_typical | <= 2 | 0.4244 |  |  |  |  |  |  |  |  | 79% |
| multiply_corners | <= 3 | 0.4244 | 0.5098 | 0.5397 | 0.4728 | 0.3274 | 0.54 | 0.2905 | 0.4366 | 0.3857 | 82% |
| startup | 0.95..1.05 | 1/1/1 | 1/1 | 1/1 | 1/1 | 1/1 |  |  |  |  |  |
| startup_injector | <= 1 | 2.538e-06/2.537e-06 | 1.857e-07/1.857e-07 | 9.01e-07/9.011e-07 | 4.3e-05/4.3e-05 | 0.0001064/0.0001064 |  |  |  |  | 100% |
| stability | >= 60 | 73.17 | 74.38 | 74.25 | 75.12 | 72.16 |  |  |  |  | 20% |
| sequencer_bench | <= 0 | 0 |  |  |  |  |  |  |  |  |  |
| sequencer_reset | <= 0 | 0 |  |  |  |  |  |  |  |  |  |
| sequencer_route | <= 0 | 0 |  |  |  |  |  |  |  |  |  |
| sequencer_slack_slow | >= 0 | 0.639 |  |  |  |  |  |  |  |  |  |
| sequencer_slack_fast | >= 0 | 0.131 |  |  |  |  |  |  |  |  |  |
| headroom | >= 50 | 113.6 | 78.39 | 76.84 | 104.3 | 113.3 | 115.4 | 71.26 | 73.28 | 56.19 | 12% |
| s linearity_margin | <= 0.7 | 0.5508 | 0.5413 | 0.509 | 0.5178 | 0.3903 | 0.5837 | 0.3401 | 0.3796 | 0.5356 | 17% |
| s y_law | <= 2 | 0.3095 | 0.1854 | 0.4488 | 0.5632 | 0.3692 | 0.1338 | 0.3589 | 0.6352 | 0.3083 | 68% |
| plane_corners | <= 3 | 0.8276 | 0.6267 | 0.5925 | 1.018 | 0.7037 | 0.6185 | 0.6508 | 0.916 | 0.827 | 66% |
| s plane_margin | <= 1 | 0.8276 | 0.6267 | 0.5925 | 1.018 | 0.7037 | 0.6185 | 0.6508 | 0.916 | 0.827 | -2% |
| steer_law_corners | <= 1 | 0.2936 | 0.1085 | 0.1372 | 0.4937 | 0.3041 | 0.07735 | 0.2981 | 0.5211 | 0.3123 | 48% |
| s ratio | 1..1.1 | 1.056 | 1.06 | 1.054 | 1.054 | 1.052 | 1.061 | 1.058 | 1.057 | 1.055 |  |
| s ratio_full_scale | 1..1.1 | 1.055 | 1.059 | 1.052 | 1.054 | 1.052 | 1.061 | 1.059 | 1.057 | 1.054 |  |
| ready_settled | <= 1 | 0.6093 | 0.6757 | 0.5667 | 0.4673 | 0.6867 |  |  |  |  | 31% |
| rail_junctions_asleep | <= 100 |  | -1.839e-10 |  |  | -0.007143 |  |  |  |  | 100% |
| rail_junctions_switching | <= 300 |  | 213.3 |  |  | 76.91 |  |  |  |  | 29% |
| powerdown_settled | <= 2.5 |  | 0.0009479 |  |  | 0.009735 |  |  |  |  | 100% |
| powerdown_pins | <= 1 |  | 0.001483 |  |  | 0.01303 |  |  |  |  | 99% |
| startup_injector_on | <= 1 | 2.538e-06 | 1.857e-07 | 9.011e-07 | 4.3e-05 | 0.0001064 |  |  |  |  | 100% |
| linearity_mismatch | <= 1 | [0.525-0.684] |  |  |  |  |  |  |  |  | 32% |
| powerup_iref_ratio | 0.95..1.05 |  | 1 |  |  | 1 |  |  |  |  |  |
| powerup_output_error | <= 1 |  | 0.5429 |  |  | 0.6907 |  |  |  |  | 31% |
| powerup_junctions_asleep | <= 100 |  | 3.718e-05 |  |  | -0.05042 |  |  |  |  | 100% |
| s offset_mismatch | -5..5 | 3 sigma -44/40.3 |  |  |  |  |  |  |  |  |  |
| plane | <= 2 | 0.8276 |  |  |  |  |  |  |  |  | 59% |
| plane_mismatch | <= 2 | [0.739-0.999] |  |  |  |  |  |  |  |  | 50% |
| s supply_sensitivity | -25..25 | 1.599 |  |  |  |  |  |  |  |  |  |
| s noise_snr | >= 40 | 47.05 |  |  |  |  |  |  |  |  | 18% |
| ratio_mismatch_tt | 1.0266..1.09 | 3 sigma 1.04/1.07 |  |  |  |  |  |  |  |  |  |
| ratio_mismatch_sf_cold | 1.0239..1.0873 |  |  | 3 sigma 1.04/1.07 |  |  |  |  |  |  |  |
| plane_mismatch_cold | <= 3 |  |  | [0.589-0.815] |  |  | [0.608-0.784] |  |  |  | 73% |
| yfeedthrough | <= 3 | 3 sigma -0.28/1.16 |  |  |  |  |  |  |  |  | 61% |
| s psrr_1mhz | 0..100 | 0.06194 | 0.1122 | 0.1512 | 0.09199 | 0.04163 |  |  |  |  |  |
| s psrr_10mhz | 0..100 | 0.2169 | 0.5355 | 0.5249 | 0.4666 | 0.06634 |  |  |  |  |  |
| s psrr_peak | 0..100 | 6.011 | 7.044 | 6.735 | 5.61 | 4.704 |  |  |  |  |  |
| s thd_100k | <= -50 | -53.67 |  |  |  |  |  |  |  |  | 7% |
| s noise_snr_1g | >= 0 | 34.01 |  |  |  |  |  |  |  |  |  |
| s offset_after_trim | <= 1 | 3 sigma -5/10.5 |  |  |  |  |  |  |  |  | -945% |
| s offset_after_trim_fixed | <= 1 | 3 sigma -1.22/2.35 |  |  |  |  |  |  |  |  | -135% |
| stability_corners | >= 60 |  |  |  |  |  | 74.13 | 72.72 | 73.05 | 72.42 | 21% |

What the split changed in the macro's figures: ready_settled 0.08-0.53% -> 0.47-0.69% FS (31% margin, ff hot; at ss
cold 0.68%, 0.87% before FAST was made to end an edge after the release: design notes); the power-up's output error
at ss cold 0.72 -> 1.06% FS, and 0.54% since each cell has a 10 pF MIM on VDDA (a supply ramp had left VDDA at 0.86
V asleep, PBIAS coupling onto it through the PMOS gates it drives; design notes); the switching junctions at ss
cold 6.6 -> 213 mV with that capacitor (limit 300); the supply sensitivity 1.9 -> 1.6%/V and the PSRR at 1 MHz
about half (the cascoded bias core); active current 284 -> 280 uA. The mismatch rows' seeds are a new draw (the new
devices move every later device's draw).

The column (signoff/stailgm_column.toml: eight cells on one bias block, the taps read through the bench's own
meters, the buses into the tile's diodes in the bench fixture; the five macro corners). column_linearity is the
worst tap against its own cell's full scale; column_wakeup the worst of the eight taps and the buses;
column_startup every cell's tail after the 10 us and 1 ms ramps / after a wake; column_headroom VDS - Vdsat of
cells 1 and 8's mirrors, cascodes, cascode bias and followers over the linearity ramp (mV; the cascode bias MCB is
the worst device, the output devices themselves 115 mV at tt); column_crosstalk one aggressor beside the victim:

| row | limit | tt | ss_cold | sf_cold | ss_hot | ff_hot | margin |
|---|---|---|---|---|---|---|---|
| column_linearity | <= 1 | 0.5486 | 0.5378 | 0.5051 | 0.5158 | 0.3892 | 45% |
| column_bandwidth | >= 20 | 44.95 | 37.36 | 36.78 | 35.11 | 52.37 | 76% |
| column_wakeup | <= 500 | 283 | 313.9 | 283.2 | 287.1 | 282.7 | 37% |
| column_powerdown | <= 250 |  |  |  |  | 14.39 | 94% |
| column_startup | 0.95..1.05 | 0.9996/1 | 1/0.9992 | 0.9991/1 | 0.9993/1 | 0.9997/1 |  |
| column_stability | >= 60 | 73.22 | 74.42 | 74.3 | 75.16 | 72.18 | 20% |
| column_dot_typical | <= 2 | 0.4097 |  |  |  |  | 80% |
| column_dot_corners | <= 3 | 0.4097 | 0.4615 | 0.4719 | 0.4622 | 0.3121 | 84% |
| column_headroom | >= 50 | 113.6 | 82.72 | 81.2 | 107.7 | 113.3 | 62% |
| s column_gain_spread | 0..10 | [2.95-5.59] |  |  |  |  |  |
| s column_dot_mismatch | <= 2 | [0.463-1.02] |  |  |  |  | 49% |
| s column_xfeed | <= 1 | [1.03-1.56] |  |  |  |  | -56% |
| s column_yfeed | <= 1 | [0.379-1.42] |  |  |  |  | -42% |
| column_crosstalk | <= 1 | 0.6318 |  |  |  | 0.6693 | 33% |
| column_active | <= 400 | 266.3 |  |  |  |  | 33% |

column_powerdown takes gmin and source stepping for its asleep operating point (EN low, no latch state at stake):
14.39 nA with 0.002 nA between its two 1 us windows (the fixture's transient op, in the run of 1b4ea09, left
leakage-set nodes settling: 44.0 nA). In the run above ngspice's transient op took the operating point of
column_linearity, column_bandwidth, column_wakeup and column_dot at ss cold and column_wakeup's asleep point at ss
hot (signoff notes each): the figures agree with earlier runs whose points converged by Newton or gmin stepping
(column_linearity 0.538% FS, column_bandwidth 37.36 MHz, column_dot 0.46%); column_wakeup's 313.9 and 287.1 ns are
within 2.1 ns of the phase record's (below), run before the capacitor. The mismatch rows on the structured vectors (8 seeds at tt,
stretch, printed; a new draw since each group of parallel devices draws once): gain spread 2.9-5.6%, the dot
product with mismatch 0.46-1.02% of the column's full scale, the worst X-side term |a_i| X_FS 1.03-1.56% and
Y-side |b_i| Y_FS 0.38-1.42% of a cell's full scale (column_xfeed and column_yfeed miss their 1% bound in 8 and 2
of 8 seeds: a column offset trim cannot remove them; a per-cell
X-offset trim is later work, design review C13).

Long records (make targets, not in CI; the shipped design, `signoff sim`, the cores not shared with CI; all run
before each group of parallel devices was simulated as one instance, whose nominal figures are the same):
- `make ready-mismatch`, the macro's wake per part at ss cold, six samples, run again on the circuits of 6267b64
  (VDDA's capacitor, parallel devices merged: a new draw; 3.8 minutes): wake-up 398.5 / 383.6 / 520.3 / 386.3 /
  588.8 / 587.7 ns (limit 500: three over) and READY's error 1.95 / 2.33 / 1.88 / 3.31 / 4.03 / 5.02% FS (limit 1:
  all over); the nominal part 294.4 ns and 0.68%. On the draw before (before the capacitor) 289.7-627.5 ns and
  0.84-8.23%. A miss, pending (wake_per_part); its two causes are in the design notes (the wake per part).
- `make column-wake-phases`, the column's wake at the four EN phases and five corners (ns, phases 1 / 2 / 3 / 4):
  tt 273.0 / 268.0 / 283.0 / 278.0; ss cold 285.5 / 285.6 / 311.8 / 308.2; sf cold 273.4 / 268.8 / 283.2 / 278.3;
  ss hot 280.8 / 280.7 / 286.6 / 283.4; ff hot 272.7 / 267.7 / 282.7 / 277.7 (limit 500; worst 311.8 ns at ss cold,
  38% margin). Phase 3, where EN meets a clock edge and the release comes latest, is the worst at every corner,
  and the macro's worst at tt; column_wakeup runs phase 3, and the CI run above reads this record's phase 3.
- `make column-crosstalk-all`, every neighbour pair and victim cell 4 against every other cell, at tt and (in a
  later run, `COLUMN_CROSSTALK_CORNERS=ff_hot`) at ff hot: at tt 0.598-0.656% of the victim's full scale for the
  14 neighbour pairs and 0.669-0.693% for victim 4 against cells 1, 2, 6, 7, 8; at ff hot 0.636-0.695% and
  0.712-0.738% (limit 1; worst 0.738%, cell 8 on cell 4 at ff hot, 26% margin). The cells farther off, with no
  route coupling to cell 4, couple as much as a neighbour or more, so the 5 fF route estimate is not what carries
  it.
- `make linearity-mismatch`, the macro's linearity over 30 seeds on the split design: 0.45-0.80% FS at tt and
  0.41-0.69% at sf cold (limit 1; all met, 20% margin at tt; full scale over the seeds 5.46-9.69 uA at tt). Before
  the split one seed of 30 read 1.02%.
- `make column-dot-long` (500 vectors, 30 seeds at tt) was not run: about 30 runs of 40 minutes each.

The drawn blocks alone, extracted. signoff/stailgm_core.toml: no DRC violation (KLayout deck and Magic's full
rules), LVS match, 5549 um2. netgen compares 26 devices a side: 12 pair nfets, 3 string resistors (each one's four
segments merged in series) and 11 port stubs; the 7 shorted dummy nfets and 2 dummy strips drop out on both sides.
signoff/stailgm_steer.toml: no DRC violation, LVS match, 13780 um2; netgen merges the extracted unit fingers into
the schematic's 17 devices (six sinks, MND, six quad halves, two replica halves, MT, MPN) and 12 ports, the 24
shorted dummies dropping out on both sides. Its row steer_law is in the table above; the blocks not yet drawn
(bias block, local bias, header, cascode bias, mirrors, clamp) are its bench's own schematic netlists, as benches/core.sp has
them for the core.

| row | limit | tt | ss_cold | sf_cold | ss_hot | ff_hot | fs_cold | fs_hot | ss_hot_rl | sf_cold_rl | margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| core_linearity | <= 1 | 0.288 | 0.4039 | 0.421 |  | 0.173 | 0.4451 |  |  |  | 55% |
| core_linearity_mismatch | <= 1 | [0.257-0.351] |  |  |  |  | [0.388-0.556] |  |  |  | 44% |
| core_weak_tail | <= 1 | 0.5754 | 0.5736 | 0.5406 |  | 0.437 | 0.6237 |  |  |  | 38% |

core_linearity holds cell A off; core_weak_tail sinks its three tails at the weak cell's current that the macro's
steering gives at Y = +200 mV (2.1-6.8 uA over these corners, measured on the macro in a scratch deck), the state
the macro is in, and reads as the macro's linearity row does.

Full scale (linearity bench, out at X = Y = +200 mV; the last revision's run, the split design reads 7.12 uA at tt
too, column_linearity's fs_min): 7.12 uA at tt; 8.53 / 8.75 / 7.53 uA at ss, sf, fs cold;
5.57 / 5.12 / 4.87 / 5.38 uA at ss hot, ff hot, fs hot, ss hot res low; 8.68 uA at sf cold res low. It falls with
temperature as the mobility does (the product goes as the square root of both pairs' transconductance factors),
and is 27% under the last revision's 10.6 uA at tt: the price of the low-VT quad's overdrive (datasheet).

Planted faults, each a patch in tests/faults applied to a copy, all caught in the run above (the core's and the Y side's in their own configurations):
- startup_gate_vdd (the start-up injector's gate on VDD in the bias block) fails startup_injector_on, the injector's
  current at the on-state operating point (78-83% of the reference at every corner).
- b_tail_fingers (cell B's sinks at 24 of 28 fingers in the schematic and the drawn Y side alike, which LVS
  cannot see) fails multiply_typical.
- terminal_count and ready_from_release fail sequencer_bench.
- core_drain_swap (the drains of A1M and B1M swapped in the drawn core) fails the core's LVS.
- steer_replica_open (the drain of one of MPN's fingers left off its track in the drawn Y side) fails the Y side's
  LVS.

Open (signoff/pending, doc/design_review.rst):
- The wake per part (wake_per_part): six samples at ss cold miss both the wake-up (three over 500 ns) and READY's
  error (all six over 1%, the worst 5.0%), above: the bias block's fast copy of its core sets the late wake-up, the
  cells' slices READY's error (design notes).
- Margins under 30% at the worst corner: headroom 12% (sf cold res low, the mirror; fs hot, the tail sinks),
  stability 20% and column_stability 20%, linearity_margin 17%, rail_junctions_switching 29% (ss cold, since
  VDDA's decoupling capacitor: IB, the PBIAS diode's drain, over VDDA 1.4 ns into the wake; design notes), the ratio rows' bands. linearity_mismatch reads 32% on this draw of its 8 seeds
  (26% on the last).
- The column's mismatch rows are printed (stretch): the per-cell feedthrough terms a_i, b_i exceed their 1% bound
  in most seeds. column-dot-long was not run.
- IB's remaining supply dependence (13.7%/V at tt, the outputs' own drain effect) and the PSRR peak (the cell's
  path) are stated in the datasheet; R91 and R92 stay open.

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
