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
                │ currents, not gate lines                PWR 4, FASTC off 4, FAST off 8, release 14, READY 16
 VDD ─[trickle hdr from EN, main hdr from PWR]─ VDDA (one a cell)       │ SLEEP PWR FASTC FAST CLAMP READY
  asleep: VDDA (slow switch), tails, PBIAS, IBF, NX, QF, QS, QSR to VSS, mirror gates to VDDA, VCAS to VDD;
  supply monitor: VDD against VDD_LOGIC while EN (97%) ─► VDD_OK; VDD-level gates hold all asleep without VDD_LOGIC
  local bias: IB (32 uA) ─► MPD ─► PBIAS; PBIAS slices on IBF, NBIAS slices on IBY (own line PY), EN to edge 8
  Y side (drawn): YP,YN ─► quad, 3 lvt halves a side (4 x 3.75/4), tail MT (12 fingers, L=2) from PBIAS
     replica: MPN (8 fingers beside MT's) ─► 2 replica halves on YP, YN ─► MND ─► NBIAS
             │ into cell B's 3 tails  │ into cell A's 3 tails   (six sinks, 28 fingers each against MND's 58)
  XP ─ R ─ X1 ─ R ─ X2 ─ R ─ XN   ELTP cell A (drawn): pairs (XP,X1) (X1,X2) (X2,XN); cell B the same
                     │ DP, DN: drains cross-coupled, DP - DN = B - A
  2 x LV cascode PMOS mirror (wells on VDD), input level-shifted by an NMOS follower (local loop, 1.21 pF MIM, loop
  ports open in stailgm_cell, joined in stailgm_cell_closed; gate lines limited while the clamp is shut); cascode
  bias from a replica leg, its line held near VSS by a fading pull-down while NBIAS comes up
        OUTP ◄──┘        └──► OUTN        (clamp OUTP-OUTN until release)
```

## Results

From the clean-clone run of `.ci/run` (an empty HOME, ../shared beside it, CI=true, 8 cores) on commit 83ffe5a,
started 22 December 22:14 UTC, exit 0. Verdicts: stailgm_core, stailgm_fs, stailgm_res, stailgm_steer and stailgm_cell SIGNOFF PASS;
stailgm and stailgm_column SIGNOFF OPEN (all that failed is on the pending list, below; every planted fault caught). The figures are from each configuration's
build/signoff/NAME/spec/values.csv. This revision simulates the drawn cell extracted in the macro, its fs and
res-low configurations and the column (signoff's flat extraction with wiring capacitance, its fingers merged), and
runs the specification's rows on the cell in its own configuration, stailgm_cell; the bias block and the supply
monitor are transistor schematics ("schematic" in signoff's words, since a run with any schematic block is named
so), the sequencer's and the wake gates' kit cells extracted from the kit layout. Against the schematic cells with
route estimates (the CI run of 729ed37) the drawn wiring slows the wake by 19-22 ns at each corner (wakeup 311.8-339.6 ns), moves
ready_settled to 0.59-0.96% FS and the column's crosstalk over its bound, and brings rail_junctions_asleep from 96.9
to 38.2 mV at its worst (MQFH's length); the mismatch samples draw other parts (other instances). The design
failures it showed, with their fixes: the design notes, the drawn cell in the macro and the column.

CI time: 39.2 minutes (22:14:26 to 22:53:39), against the 30-minute aim. Wall time a configuration (from about
22:16): stailgm 37.5 minutes at -j 5, stailgm_column 34.6 at -j 4, stailgm_fs 8.2 then stailgm_steer 4.3, stailgm_core
1.5, stailgm_res 5.8 then stailgm_cell 15.3. The drawn cell costs simulation:
the macro's runs took about 1.5 times and the junctions bench about 3 times as long as on the schematic cells, and
an earlier run of this revision (f85c9c7) took 46 minutes; sparser coupling (the cell's couplings under 0.2 fF
folded to ground) did not speed the junctions bench (175 s against 158 s, one run each), so the time is not in the
coupling capacitors' count. Not mended. Operating points that fell to gmin stepping in the run: noise at tt and offset_trim samples 13 and 28 (as before;
offset_trim's two now give no figure, a stretch row), and column_startup at sf cold (new; it still gave its figure);
not mended.

Corners: tt 1.8 V 27 C; ss, sf, fs 1.62 V 0 C (cold, res high); ss 1.62 V 85 C (res high); ff, fs 1.98 V 85 C (res
low); ss_hot_rl and sf_cold_rl 1.62 V with res/cap low (configuration stailgm_res). Margin is at the worst corner,
against the limit: (limit - worst) / |limit|, or the inverse for a lower bound. "s" marks a stretch row (printed,
gates nothing). Ranges in brackets are over the mismatch samples; "3 sigma a/b" is the samples' mean less and plus
three sigma, each judged against the limit. The rows that miss are on signoff/pending ("Open", below):
ready_mismatch, column_wakeup_mismatch and column_ready_mismatch (the wake per part) and column_crosstalk.

The macro (signoff/stailgm.toml, stailgm_fs.toml, stailgm_res.toml):

| row | limit | tt | ss_cold | sf_cold | ss_hot | ff_hot | fs_cold | fs_hot | ss_hot_rl | sf_cold_rl | margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| linearity | <= 1 | 0.5511 | 0.5409 | 0.509 | 0.5183 | 0.391 | 0.5834 | 0.3412 | 0.3805 | 0.5363 | 42% |
| bandwidth | >= 20 | 45.23 | 37.79 | 37.17 | 35.6 | 52.32 | 37.34 | 52.19 | 50.35 | 52.06 | 78% |
| wakeup | <= 500 | 311.8 | 313.2 | 330.2 | 339.6 | 312.7 |  |  |  |  | 32% |
| s wakeup_stretch | <= 200 | 311.8 | 313.2 | 330.2 | 339.6 | 312.7 |  |  |  |  | -70% |
| powerdown_current | <= 250 |  |  |  |  | 16.14 |  |  |  |  | 94% |
| active_current | <= 400 | 290.5 |  |  |  |  |  |  |  |  | 27% |
| thd | <= -40 | -52.77 |  |  |  |  |  |  |  |  | 32% |
| s thd_stretch | <= -50 | -52.77 |  |  |  |  |  |  |  |  | 6% |
| model_agreement | -3..3 | -0.01323 | -0.01122 | 0.3235 | 0.2428 | 0.4368 |  |  |  |  |  |
| model_multiply | <= 3 | 0.4356 | 0.432 | 0.553 | 0.4512 | 0.3435 |  |  |  |  | 82% |
| multiply_typical | <= 2 | 0.4807 |  |  |  |  |  |  |  |  | 76% |
| multiply_corners | <= 3 | 0.4807 | 0.5499 | 0.575 | 0.4911 | 0.3418 | 0.5848 | 0.3197 | 0.4426 | 0.4404 | 81% |
| startup | 0.95..1.05 | [1-1] | [1-1] | [1-1] | 1 | [1-1] |  |  |  |  |  |
| startup_injector | <= 1 | [2.54e-06-2.54e-06] | [1.86e-07-1.86e-07] | [9.01e-07-9.01e-07] | [4.3e-05-4.3e-05] | [0.000106-0.000106] |  |  |  |  | 100% |
| stability | >= 60 | 68.78 | 70.04 | 70.13 | 70.8 | 67.71 |  |  |  |  | 13% |
| sequencer_bench | <= 0 | 0 |  |  |  |  |  |  |  |  |  |
| sequencer_reset | <= 0 | 0 |  |  |  |  |  |  |  |  |  |
| sequencer_route | <= 0 | 0 |  |  |  |  |  |  |  |  |  |
| sequencer_slack_slow | >= 0 | 0.651 |  |  |  |  |  |  |  |  |  |
| sequencer_slack_fast | >= 0 | 0.133 |  |  |  |  |  |  |  |  |  |
| headroom | >= 50 | 105.1 | 89.26 | 76.46 | 117 | 106.7 | 102.8 | 73.55 | 74.58 | 55.94 | 12% |
| s linearity_margin | <= 0.7 | 0.5511 | 0.5409 | 0.509 | 0.5183 | 0.391 | 0.5834 | 0.3412 | 0.3805 | 0.5363 | 17% |
| s y_law | <= 2 | 0.308 | 0.1902 | 0.454 | 0.5623 | 0.3693 | 0.1376 | 0.3592 | 0.6355 | 0.3068 | 68% |
| plane_corners | <= 3 | 0.8298 | 0.6312 | 0.597 | 1.022 | 0.708 | 0.6232 | 0.6556 | 0.9209 | 0.8244 | 66% |
| s plane_margin | <= 1 | 0.8298 | 0.6312 | 0.597 | 1.022 | 0.708 | 0.6232 | 0.6556 | 0.9209 | 0.8244 | -2% |
| steer_law_corners | <= 1 | 0.293 | 0.1076 | 0.1405 | 0.4934 | 0.3045 | 0.07673 | 0.2987 | 0.5216 | 0.3117 | 48% |
| s ratio | 1..1.1 | 1.056 | 1.06 | 1.054 | 1.054 | 1.052 | 1.061 | 1.058 | 1.057 | 1.055 |  |
| s ratio_full_scale | 1..1.1 | 1.055 | 1.059 | 1.052 | 1.054 | 1.052 | 1.061 | 1.059 | 1.057 | 1.054 |  |
| ready_settled | <= 1 | 0.8865 | 0.7034 | 0.9575 | 0.5893 | 0.8879 |  |  |  |  | 4% |
| wakeup_mismatch | <= 500 |  | [396-499] |  |  |  |  |  |  |  | 0% |
| ready_mismatch | <= 1 |  | [1.02-4.93] |  |  |  |  |  |  |  | -393% |
| inrush_peak | <= 2 | 0.9881 | 0.7763 | 0.737 | 0.8791 | 1.267 |  |  |  |  | 37% |
| rail_junctions_asleep | <= 100 | 15.76 | 38.23 | 16.77 | 31.78 | 14.82 |  |  |  |  | 62% |
| rail_junctions_switching | <= 300 | 228.7 | 199 | 194.4 | 216.8 | 226.5 |  |  |  |  | 24% |
| powerdown_settled | <= 2.5 |  | 0.007528 |  |  | 0.004303 |  |  |  |  | 100% |
| powerdown_pins | <= 1 |  | 0.01193 |  |  | 0.0493 |  |  |  |  | 95% |
| logic_off_current | <= 1000 | 0.5453 |  |  |  | 9.391 |  |  |  |  | 99% |
| logic_off_junctions | <= 300 | 4.46e-08 |  |  |  | 8.531e-08 |  |  |  |  | 100% |
| supply_ramp_ready | <= 1 | 0.8437 | 0.372 |  |  |  |  |  |  |  | 16% |
| startup_injector_on | <= 1 | 2.538e-06 | 1.857e-07 | 9.011e-07 | 4.3e-05 | 0.0001064 |  |  |  |  | 100% |
| linearity_mismatch | <= 1 | [0.493-0.709] |  |  |  |  |  |  |  |  | 29% |
| powerup_iref_ratio | 0.95..1.05 |  | 1 |  |  | 1 |  |  |  |  |  |
| powerup_output_error | <= 1 |  | 0.4894 |  |  | 0.882 |  |  |  |  | 12% |
| powerup_junctions_asleep | <= 100 |  | 0.027 |  |  | 0.02178 |  |  |  |  | 100% |
| plane | <= 2 | 0.8298 |  |  |  |  |  |  |  |  | 59% |
| plane_mismatch | <= 2 | [0.789-1.06] |  |  |  |  |  |  |  |  | 47% |
| s supply_sensitivity | -25..25 | 1.608 |  |  |  |  |  |  |  |  |  |
| s noise_snr | >= 40 | 46.87 |  |  |  |  |  |  |  |  | 17% |
| plane_mismatch_cold | <= 3 |  |  | [0.641-0.828] |  |  | [0.655-0.79] |  |  |  | 72% |
| s psrr_1mhz | 0..100 | 0.04317 | 0.09449 | 0.1298 | 0.07139 | 0.0226 |  |  |  |  |  |
| s psrr_10mhz | 0..100 | 0.3257 | 0.6581 | 0.6558 | 0.5959 | 0.1806 |  |  |  |  |  |
| s psrr_peak | 0..100 | 6.573 | 7.569 | 7.358 | 6.023 | 5.179 |  |  |  |  |  |
| s thd_100k | <= -50 | -53.67 |  |  |  |  |  |  |  |  | 7% |
| s noise_snr_1g | >= 0 | 31.12 |  |  |  |  |  |  |  |  |  |
| rewake_wakeup | <= 500 | 311.8 | 315.2 | 316.6 | 315 | 312.7 |  |  |  |  | 37% |
| rewake_ready | <= 1 | 0.8641 | 0.6367 | 0.759 | 0.6333 | 0.8792 |  |  |  |  | 12% |
| rewake_short_ready | <= 1 |  | 0.6367 |  |  |  |  |  |  |  | 36% |
| stability_corners | >= 60 |  |  |  |  |  | 69.67 | 68.18 | 68.66 | 68.32 | 14% |
| feedthrough | -3..3 | 3 sigma -2.058/1.741 |  |  |  |  |  |  |  |  |  |
| s offset_mismatch | -5..5 | 3 sigma -37.33/39.02 |  |  |  |  |  |  |  |  |  |
| ratio_mismatch_tt | 1.0266..1.09 | 3 sigma 1.039/1.075 |  |  |  |  |  |  |  |  |  |
| ratio_mismatch_sf_cold | 1.0239..1.0873 |  |  | 3 sigma 1.034/1.076 |  |  |  |  |  |  |  |
| yfeedthrough | <= 3 | 3 sigma -0.2528/1.032 |  |  |  |  |  |  |  |  | 66% |

Every wake (this revision; doc/wake_scheme.rst, design review R93-R120 and W1-W9, R2-W1-R2-W7):
- A wake after a sleep: rewake_wakeup and rewake_ready read every wake after sleeps of 60 ns, 200 ns, 1 us and 5 us
  and after EN dropped 290 ns into a wake for 200 ns, in one transient (figures per sleep in each run's post.log).
  Since the asleep state's third round (QS and QSR reset inside the drawn Y side, VDDA to 0 V on a slow switch;
  design notes) every one reads as the first wake, within 0.09% FS of it at each corner: 0.36-0.49% FS at ss cold, 0.59-0.63% at
  sf cold and 0.45-0.67% at the other three corners (the first wake 0.40-0.68%), wake-up 290.2-295.0 ns. The 60 ns sleep at ss cold read 1.04% FS before it;
  before this revision the second wake at ss cold read 33.8-40.0% FS (the design review's runs).
- The wake per part: neither wakeup_mismatch (six samples at ss cold, EN phase 3: 302.1-514.4 ns, 1 of 6 over 500)
  nor ready_mismatch (0.69-4.48% FS; 305.6-513.1 ns and 0.97-3.12% before the Y side's resets, which draw other
  parts) is met (pending, wake_per_part; five rounds of attempts in the design notes).
  `make ready-mismatch` (4 samples each, 45a9f0a) reads 1.12-3.19% at sf cold and 0.92-2.25% at ff hot. The fourth round tables what sets READY's error node
  by node at ss cold: the bias lines' chain (NCORE, PBIAS, NBIAS on diodes of 30-38 ns a time constant released one
  edge before READY) and, once that is mended, a tail starved at X = Y = full scale in one part in six. Its candidate
  (bias lines released at edge 9, a second NBIAS leg, two units of PBIAS and the sinks' share trimmed 8%) meets the
  per-part rows at ss cold, sf cold and ff hot (0.079-0.72% FS) and the 60 ns re-wake (0.41%), but the trim moves the
  static law (headroom 43.2 mV, the steer law, the ratio and the model fail in its full run) and costs 62 uA a cell:
  not taken; the margin belongs to the Y side's drawn ratio. The fifth round takes that margin from the quad's
  overdrive instead (the quad redrawn at W/L 2.5-3 on a branch): every ss cold sample run meets READY (0.084-0.94% FS, five or six a build), but
  the steer law at ss cold reads 1.18-1.35% of the slope (limit 1), the headroom at sf cold 44.9 mV at W/L 2.5 (limit
  50), and sf cold still misses in one or two parts of four or five (the drains still rising at the clamp's release):
  not taken.
- Inrush: the largest 1 ns mean of VDD's current over the wake, 0.74-1.30 mA over the five corners (35% margin, ff hot) for the macro (limit 2 mA) and
  5.68-8.74 mA over the five corners (13% margin, ff hot) for the column (limit 10 mA), against 11.1 and 72.7 mA before (R97). The wake's charge from EN to
  READY and the current while FAST is on are printed by the wakeup bench (wake_charge_pc, fast_current_ua):
  for the macro 155-263 pC and 485-832 uA (ss cold to ff hot), for the column 1002-1838 pC and 3.10-5.77 mA.
- Supply orders: VDD up with VDD_LOGIC at 0 V, VDD draws 0.42 nA at tt and 8.7 nA at ff hot (logic_off_current, limit 1000 nA; 101.6 uA
  before, R98), no junction forward; with EN high over a 10 us VDD ramp the output is within 1% from READY on
  (supply_ramp_ready, 0.63% at tt, 0.45% at ss cold, with the monitor at 97%). The datasheet states the supply order, the minimum EN pulse and the stopped clock.
- Junctions: rail_junctions_switching and rail_junctions_asleep at the macro's five corners, the asleep figure read
  at the asleep operating point and 60 ns and 5 us into a sleep, with PBIAS's p+ (none left in VDD's well) and the
  n+ nodes that dip under VSS (SUG, SUGF, N2D, N2DF, the held nodes).
- The column's off cells: ON1..ON8 (the column's ports VDD VDD_LOGIC VSS X1P ... Y8N ON1 ... ON8 EN CLK OUTP OUTN
  READY); an off cell adds 0.0012 nA at tt and 0.0037 nA at ff hot to each bus (column_off_cell, limit 1 nA) and draws 0.20 and 1.30 nA from VDD
  (column_off_cell_vdd, limit 31.25 nA).
- What the revision moved in the awake figures (CI runs of 6267b64 and of this commit): active_current 279.9 ->
  290.9 uA at tt (the supply monitor's 10.4 uA), power-down at ff hot 5.96 -> 15.2 nA (the asleep holds, the VDD
  wells, the monitor and the wake gates; limit 250), stability 73.2 -> 72.8 deg at tt (the gate-line limiters'
  25 fF), headroom at sf cold res low 56.2 -> 54.2 mV (the output stage's wells on VDD: the header's drop as body
  effect; limit 50), the mismatch rows a new draw (every new device moves every later device's draw).

The column (signoff/stailgm_column.toml: eight cells on one bias block, the taps read through the bench's own
meters, the buses into the tile's diodes in the bench fixture; the five macro corners). column_linearity is the
worst tap against its own cell's full scale; column_wakeup the worst of the eight taps and the buses (record to
1000 ns after EN); column_rewake the same after 1 us asleep; column_off_cell cell 8 off (ON8 low) while the others
wake; column_startup every cell's tail after the 10 us and 1 ms ramps / after a wake; column_headroom VDS - Vdsat of
cells 1 and 8's mirrors, cascodes, cascode bias and followers over the linearity ramp (mV):

| row | limit | tt | ss_cold | sf_cold | ss_hot | ff_hot | margin |
|---|---|---|---|---|---|---|---|
| column_linearity | <= 1 | 0.5488 | 0.5372 | 0.5049 | 0.5162 | 0.3898 | 45% |
| column_bandwidth | >= 20 | 44.37 | 37.2 | 36.63 | 34.97 | 51.1 | 75% |
| column_wakeup | <= 500 | 312.9 | 316.4 | 324.7 | 334.7 | 313.8 | 33% |
| column_powerdown | <= 250 |  |  |  |  | 40.77 | 84% |
| column_startup | 0.95..1.05 | [0.987-1] | [0.97-1] | [0.963-1] | [0.974-1] | [0.99-1] |  |
| column_stability | >= 60 | 68.73 | 69.98 | 70.09 | 70.75 | 67.63 | 13% |
| column_dot_typical | <= 2 | 0.4112 |  |  |  |  | 79% |
| column_dot_corners | <= 3 | 0.4112 | 0.4619 | 0.4732 | 0.4635 | 0.3136 | 84% |
| column_headroom | >= 50 | 105.1 | 93.52 | 80.72 | 117.9 | 106.7 | 61% |
| column_fs_ratio | 0.95..1.05 | 0.9997 | 0.9998 | 0.9998 | 0.9996 | 0.9997 |  |
| s column_gain_spread | 0..10 | [0.713-4.97] |  |  |  |  |  |
| s column_dot_mismatch | <= 2 | [0.541-1.1] |  |  |  |  | 45% |
| s column_xfeed | <= 1 | [1.03-1.71] |  |  |  |  | -71% |
| s column_yfeed | <= 1 | [0.419-1.18] |  |  |  |  | -18% |
| column_crosstalk | <= 1 | 1.078 |  |  |  | 1.174 | -17% |
| column_off_cell | <= 1 | 0.006356 |  |  |  | 0.02015 | 98% |
| column_off_cell_vdd | <= 31.25 | 0.3839 |  |  |  | 2.207 | 93% |
| column_inrush_peak | <= 10 | 6.992 | 5.874 | 5.654 | 6.788 | 8.453 | 15% |
| column_rewake_wakeup | <= 500 |  | 316.2 |  |  | 313.8 | 37% |
| column_rewake_ready | <= 1 |  | 0.7738 |  |  | 0.8417 | 16% |
| column_wakeup_mismatch | <= 500 |  | [470-539] |  |  |  | -8% |
| column_ready_mismatch | <= 1 |  | [3.82-5.97] |  |  |  | -497% |
| column_active | <= 400 | 267.3 |  |  |  |  | 33% |

The long records below predate this revision (its circuits changed the wake, the asleep state and the headers); they
were not run again except where said:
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
- `make fs-temp`, run on 0e38232 (this revision, about 2 minutes): full scale at tt -0.48%/C over 0-85 C (steepest
  -0.60%/C, 0-27 C), +1.60%/V at 27 C; the datasheet's table and the tile's calibration (again every 1.7 C).
- `make column-ystep`, run on 0e38232 (about a minute a corner): after every Y reversed from -200 to +200 mV at X =
  +200 mV the buses are 8.55 / 12.39% of the column's full scale off at 50 ns and 0.135 / 0.907% at 100 ns (tt / ss
  cold).

Since the CI run above (not yet in a CI run): the stability bench breaks the bias block's beta multiplier too (design
review R109). It has no unity crossing, so row stability is still the mirror loops' phase margin (unchanged to the
table's digits); its gain margin is the stretch row bias_loop_gain, 5.35 / 5.37 / 5.44 / 5.52 / 5.34 dB at tt / ss
cold / sf cold / ss hot / ff hot (`signoff sim` of the stability bench on f007b5b). The bench's added operating point
and two AC sweeps are about 5% of its analyses by count.

The drawn blocks alone, extracted. signoff/stailgm_core.toml: no DRC violation (KLayout deck and Magic's full
rules), LVS match, 5549 um2. netgen compares 26 devices a side: 12 pair nfets, 3 string resistors (each one's four
segments merged in series) and 11 port stubs; the 7 shorted dummy nfets and 2 dummy strips drop out on both sides.
signoff/stailgm_steer.toml: no DRC violation, LVS match, 13780 um2; netgen merges the extracted unit fingers into
the schematic's 23 devices, now written in their drawn finger form (six sinks, MND, six quad halves, two replica
halves, MT, MPN, the asleep resets MQSH and MQRH, and the dummies that are not shorted) and 13 ports. Its row steer_law is in the table above; the blocks not yet drawn
(bias block, local bias, cascode bias, mirrors) are its bench's own schematic netlists, as benches/core.sp has
them for the core. The output clamp (layout/stailgm_clamp.tcl, 56.1 um2), the header (layout/stailgm_header.tcl,
141.8 um2), the cascode bias (layout/stailgm_casbias.tcl, 850.7 um2), the output mirror (layout/stailgm_mirror.tcl,
997.2 um2: MIN and MOUT four fingers each in two rows, B A A B over A B B A, the cascodes point-symmetric, MF in its
isolated p-well, CC over the PMOS array), the asleep holds (layout/stailgm_sleep.tcl, 137.9 um2), the local bias
(layout/stailgm_localbias.tcl, 11285 um2: MPD at the centre of its eight slice units) and the headers' drive
(layout/stailgm_header_drive.tcl, 163.1 um2: four kit gates, two poly resistors, a MIM) are drawn and checked in the
same configuration: no DRC violation, LVS match (2 devices and 6 ports; 2 and 4; 9 and 7; 7 and 9; 17 and 16; 17 and
12; 17 and 7), 12.7, 40.4, 64.9, 324, 30.7, 1457 and 23.0 fF of wiring (datasheet, the drawn blocks). The cell is drawn whole
(layout/stailgm_cell.tcl: the blocks above placed as they are, the eight ON gates under VDDA's 22 x 22 um MIM,
routed by the script on metal 2 to metal 4): 274.5 x 204 um, 56,000 um2, aspect 1.35; signoff/stailgm_cell.toml
holds it to DRC (no violation), LVS (191 devices, 25 ports) and the LEF check (build/layout/stailgm_cell.lef,
Magic's, CLASS BLOCK), and runs the specification's rows on it extracted (the table below). Pins and floorplan: the
datasheet, the drawn cell.

![The drawn cell, 274.5 x 204 um (doc/layout_png.py from build/layout/stailgm_cell.gds)](doc/cell_layout.png)

The drawn cell (signoff/stailgm_cell.toml): the specification's rows on the cell extracted, in the macro with the bias
block, the monitor and the sequencer as the macro has them.

| row | limit | tt | ss_cold | sf_cold | ss_hot | ff_hot | margin |
|---|---|---|---|---|---|---|---|
| cell_linearity | <= 1 | 0.5511 | 0.5409 | 0.509 | 0.5183 | 0.391 | 45% |
| cell_bandwidth | >= 20 | 45.23 | 37.79 | 37.17 | 35.6 | 52.32 | 78% |
| cell_wakeup | <= 500 | 311.8 | 313.2 | 330.2 | 339.6 | 312.7 | 32% |
| cell_powerdown | <= 250 |  |  |  |  | 16.14 | 94% |
| cell_active | <= 400 | 290.5 |  |  |  |  | 27% |
| cell_thd | <= -40 | -52.77 |  |  |  |  | 32% |
| cell_multiply_typical | <= 2 | 0.4807 |  |  |  |  | 76% |
| cell_multiply_corners | <= 3 | 0.4807 | 0.5499 | 0.575 | 0.4911 | 0.3418 | 81% |
| cell_stability | >= 60 | 68.78 | 70.04 | 70.13 | 70.8 | 67.71 | 13% |

The macro, its fs and res-low configurations and the column simulate the drawn cell extracted: signoff's flat
extraction with wiring capacitance, its 994 fingers merged into 166 instances (the merged and the unmerged netlists
read the same to six digits on the two benches compared, cell_active at tt and cell_linearity at ss cold), the followers' p-well junctions beside it; the bias block and the supply
monitor are schematics, the sequencer its kit cells extracted, and the macro's top level and the column's buses keep
their route estimates. The drawn wiring showed three design failures, each with its cause, fix and run in the design
notes (the drawn cell in the macro and the column): FAST's vertical beside PBIAS's kicked PBIAS 5 mV at the wake's
end (READY 2.6% FS at ss cold; the verticals reordered), the NBIAS slices' junction asleep at 100.0 mV (MQFH at
L=0.5), and the outputs' wiring capacitance under a neighbour's step (column_crosstalk, pending). The nine layout scripts share their drawing procedures and their ending (layout/magic_lib.tcl).

| row | limit | tt | ss_cold | sf_cold | ss_hot | ff_hot | fs_cold | fs_hot | ss_hot_rl | sf_cold_rl | margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| core_linearity | <= 1 | 0.2879 | 0.4044 | 0.4235 |  | 0.1728 | 0.4424 |  |  |  | 56% |
| core_linearity_mismatch | <= 1 | [0.252-0.352] |  |  |  |  | [0.376-0.552] |  |  |  | 45% |
| core_weak_tail | <= 1 | 0.5754 | 0.5733 | 0.54 |  | 0.4365 | 0.6241 |  |  |  | 38% |

core_linearity holds cell A off; core_weak_tail sinks its three tails at the weak cell's current that the macro's
steering gives at Y = +200 mV (2.1-6.8 uA over these corners, measured on the macro in a scratch deck), the state
the macro is in, and reads as the macro's linearity row does.

Full scale (linearity bench, out at X = Y = +200 mV; the last revision's run, the split design reads 7.12 uA at tt
too, column_linearity's fs_min): 7.12 uA at tt; 8.53 / 8.75 / 7.53 uA at ss, sf, fs cold;
5.57 / 5.12 / 4.87 / 5.38 uA at ss hot, ff hot, fs hot, ss hot res low; 8.68 uA at sf cold res low. It falls with
temperature as the mobility does (the product goes as the square root of both pairs' transconductance factors),
and is 27% under the last revision's 10.6 uA at tt: the price of the low-VT quad's overdrive (datasheet).

Planted faults, each a patch in tests/faults applied to a copy (the core's and the Y side's in their own configurations):
- startup_gate_vdd (the start-up injector's gate on VDD in the bias block) fails startup_injector_on.
- b_tail_fingers (cell B's sinks at 24 of 28 fingers in the schematic and the drawn Y side alike, which LVS
  cannot see) fails multiply_typical; b_tail_fingers_model, the same slip, fails the model's row model_multiply
  (design review R101); on the seventh round's drawn cell it reads 36.5-47.5% FS at four corners, and at ff hot the
  model's characterisation stops on its law check, so that fault is pending (design notes).
- mirror_hold_vss (the asleep holds MGPH and MGNH of the mirror gate lines on VSS instead of VDDA, in the schematic
  and the layout alike, since the cell is simulated from its layout) fails rewake_short_ready, the 60 ns re-wake at
  ss cold: 3.28% FS against 0.65% without it (1.04 against 0.37% on the seventh round's drawn cell).
- tail_holds_off (the six tail holds' held-node strip on VSS, in the schematic and the layout alike, so they hold
  nothing) fails rewake_short_ready: 14.1% FS against 0.37% without it on the seventh round's drawn cell.
- terminal_count (every event one edge late) and ready_from_release fail sequencer_bench.
- core_drain_swap (the drains of A1M and B1M swapped in the drawn core) fails the core's LVS.
- steer_replica_open (the drain of one of MPN's fingers left off its track in the drawn Y side) fails the Y side's
  LVS.
- cell_fast_pbias_swap (the FAST and PBIAS entry points into the local bias swapped in the cell's assembly script)
  fails the drawn cell's LVS (signoff/stailgm_cell.toml).

Open (signoff/pending, doc/design_review.rst):
- The wake per part (wake_per_part): READY's error per part at ss cold and the column's wake per part (above), now on
  the drawn cell. A seventh round (branch round7: the PBIAS family at L=2, the quad at W/L 3.75, QSR's reset twice
  as wide, RB 1 um shorter) meets every per-part row on the schematic cells with route estimates (ready_mismatch
  0.049-0.485% at ss cold, the column's 0.53-0.99%) but loses three planted faults; it is not merged and must be
  read again on the drawn cell (design notes).
- column_crosstalk: 1.08-1.17% of the victim's full scale against 1% on the drawn cell (the outputs' wiring
  capacitance under a neighbour's step on the buses; three attempts, design notes).
- The planted fault b_tail_fingers_model (stailgm:faults:b_tail_fingers_model): on the seventh round's drawn cell the
  model's characterisation stops at ff hot on its law check, whose full scale the slip lowers (design notes).
- CI time: 39.2 minutes against the 30-minute aim (above, R111).
- ratio_mismatch_sf_cold (met): a draw whose spread is twice that of the revision before it; not understood yet.
- Margins under 30% at the worst corner (gating rows): wakeup_mismatch 0% (499.5 ns at ss cold, sample 4),
  ready_settled 4% (0.958% FS at sf cold), headroom 12% (sf cold res low), powerup_output_error 12%, rewake_ready
  12%, stability, cell_stability and column_stability 13%, stability_corners 14%, column_inrush_peak 15%,
  column_rewake_ready and supply_ramp_ready 16%, rail_junctions_switching 24%, active_current and cell_active 27%,
  linearity_mismatch 29%. The drawn wiring took most of the wake rows' margin (ready_settled had 33%).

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
    make fs-temp                            # full scale over 0-85 C and 1.62-1.98 V at tt, its coefficient (not in CI)
    make column-ystep                       # the column after a full Y reversal, tt and ss_cold (not in CI)

`signoff` is the project's sign-off command and a required tool, with ngspice 45 (with d_cosim and Icarus's
libvvp), xschem, Magic, OpenVAF, Yosys (read_slang built in), Icarus Verilog, OpenROAD with its flow scripts,
and the SKY130 kit under PDK_ROOT; Python 3 with numpy and pytest. The datasheet's pictures are made by
doc/plots.py (matplotlib) and doc/layout_png.py (the klayout module), which CI does not run. Only a last line
of SIGNOFF PASS is signed off; SIGNOFF OPEN means all that failed is on the pending list. `.ci/run` installs what is missing, builds from source, runs `make test` and the sign-off.

## Layout of the repository

| folder | what |
|---|---|
| xschem/ | leaf cells: bias block, a cell's local bias, ELTP core, Y steering, mirror, cascode bias, header, clamp |
| layout/ | the drawn blocks' layouts (core, Y side, clamp, header, cascode bias, mirror, asleep holds, local bias, headers' drive), Magic Tcl scripts |
| model/ | the Verilog-A model and its block-simulation decks |
| spice/ | the macro (stailgm.spice), the cell (stailgm_cell.spice) and the 8-cell column (stailgm_column.spice) |
| rtl/, seq/ | the wake sequencer, its synthesis, Icarus benches and OpenROAD flow |
| benches/ | ngspice decks, one for each row |
| stailgm_meas/ | measurement code (fits, grid error, plane and Y law, THD, band exit, phase margin), the model, ratio and sequencer benches |
| tests/ | pytest tests of the measurement code; tests/faults: planted faults |
| signoff/ | the six sign-off configurations (signoff/macro.toml holds the cells and benches that the three macro configurations share; column_cells, column_dc and column_tran the column's), the locked limits and the pending list |
| doc/ | datasheet, design review, design notes |
