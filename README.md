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

From the clean-clone run of `.ci/run` (an empty HOME, ../shared beside it, CI=true, 8 cores) on commit 5ed4622,
started 23 December 03:11 UTC, exit 0. Verdicts: stailgm, stailgm_core, stailgm_fs, stailgm_res, stailgm_steer and
stailgm_cell SIGNOFF PASS; stailgm_column SIGNOFF OPEN (all that failed is on the pending list, below: its row
column_crosstalk). Every planted fault is caught. The figures are from each
configuration's build/signoff/NAME/spec/values.csv. The macro, its fs and res-low configurations and the column
simulate the drawn cell extracted (signoff's flat extraction with wiring capacitance, its fingers merged), and
stailgm_cell runs the specification's rows on the cell in its own configuration; the bias block and the supply
monitor are transistor schematics ("schematic" in signoff's words, since a run with any schematic block is named
so), the sequencer's and the wake gates' kit cells extracted from the kit layout. The commits after 5ed4622 change
documents only, and the wording of the one pending row (its key unchanged); a clean-clone run of 897af07 (started
03:54 UTC, exit 0) read the same values.csv in every configuration, in 41.2 minutes (stailgm 40.5 minutes of
checks, stailgm_column 37.8, for the same runs).

This revision is the seventh round of the wake per part on the drawn cell (design notes, the seventh round on the
drawn cell): the PBIAS family (MT, MPN, MPD) at L=2, the quad at W/L 3.75, the replica leg drawn twice, FAST's end
at edge 8, the PBIAS diode at four units of IB (32 uA), the trickle header at two fingers and RB at 38.8 um. Every
wake is within 500 ns and READY's error within 1% in every sample run: the macro at ss cold 295.5-306.1 ns and
0.099-0.758% FS (six seeds; 395.8-499.5 ns and 1.02-4.93% before), the column at ss cold 297.6-320.2 ns and
0.561-0.952% (three seeds; 469.8-539.0 ns and 3.82-5.97% before); at sf cold and ff hot `make ready-mismatch` (below).
Its costs: active current 339.6 uA at tt (290.5 before; IB at 32 uA and the replica leg drawn twice), full scale
6.34 uA at tt (7.12 before), and the cell 301.5 um wide (274.5 before).

CI time: 35.6 minutes (03:11:02 to 03:46:40), against the 30-minute aim. Time in each configuration's checks: stailgm
35.1 minutes at -j 5 (its rows 33.2, the faults 1.9), stailgm_column 32.1 at -j 4, stailgm_fs 8.9 then stailgm_steer
6.2, stailgm_core 2.5, stailgm_res 5.4 then stailgm_cell 14.5. The wake benches carry the macro's time: rewake,
wakeup, junctions, supply_ramp and powerup take 3-4.6 minutes a corner on the drawn cell (about 73 of its 165
run-minutes in the CI run of 5c07a02). Operating points that fell to gmin stepping: noise at tt (as before; not
mended); offset_trim's 30 samples reached their figures by Newton. Two earlier clean-clone runs of this revision
read the same but for the model: on 9687e71 (01:51 UTC, 35.7 minutes, exit 1) stailgm_core stopped on its core
bench's own 5 uA dead-core guard at ff hot (the full scale there is 4.58 uA; the guard is 2 uA since); on 5c07a02
(02:33 UTC, 36.6 minutes, exit 0) stailgm was OPEN, with the model fault b_tail_fingers_model on the pending list
before the model's law took its it^3 term.

Corners: tt 1.8 V 27 C; ss, sf, fs 1.62 V 0 C (cold, res high); ss 1.62 V 85 C (res high); ff, fs 1.98 V 85 C (res
low); ss_hot_rl and sf_cold_rl 1.62 V with res/cap low (configuration stailgm_res). Margin is at the worst corner,
against the limit: (limit - worst) / |limit|, or the inverse for a lower bound. "s" marks a stretch row (printed,
gates nothing). Ranges in brackets are over the mismatch samples; "3 sigma a/b" is the samples' mean less and plus
three sigma, each judged against the limit. The one row that misses is on signoff/pending ("Open", below):
column_crosstalk.

The macro (signoff/stailgm.toml, stailgm_fs.toml, stailgm_res.toml):

| row | limit | tt | ss_cold | sf_cold | ss_hot | ff_hot | fs_cold | fs_hot | ss_hot_rl | sf_cold_rl | margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| linearity | <= 1 | 0.5592 | 0.6023 | 0.5773 | 0.5194 | 0.3863 | 0.6241 | 0.3365 | 0.3688 | 0.5529 | 38% |
| bandwidth | >= 20 | 45.39 | 37.96 | 37.31 | 35.77 | 52.45 | 37.55 | 52.37 | 50.5 | 52.19 | 79% |
| wakeup | <= 500 | 292.6 | 295.9 | 310.7 | 321.4 | 298.6 |  |  |  |  | 36% |
| s wakeup_stretch | <= 200 | 292.6 | 295.9 | 310.7 | 321.4 | 298.6 |  |  |  |  | -61% |
| powerdown_current | <= 250 |  |  |  |  | 16.2 |  |  |  |  | 94% |
| active_current | <= 400 | 339.6 |  |  |  |  |  |  |  |  | 15% |
| feedthrough | -3..3 | 3 sigma -1.815/2.215 |  |  |  |  |  |  |  |  |  |
| thd | <= -40 | -53.04 |  |  |  |  |  |  |  |  | 33% |
| s thd_stretch | <= -50 | -53.04 |  |  |  |  |  |  |  |  | 6% |
| model_agreement | -3..3 | -0.01255 | 0.02636 | 0.05831 | -0.01164 | -0.06646 |  |  |  |  |  |
| model_multiply | <= 3 | 0.393 | 0.4404 | 0.4529 | 0.4437 | 0.2945 |  |  |  |  | 85% |
| multiply_typical | <= 2 | 0.499 |  |  |  |  |  |  |  |  | 75% |
| multiply_corners | <= 3 | 0.499 | 0.561 | 0.5661 | 0.4656 | 0.3618 | 0.6014 | 0.3241 | 0.3928 | 0.4606 | 80% |
| startup | 0.95..1.05 | [1-1] | [1-1] | [1-1] | [1-1] | [1-1] |  |  |  |  |  |
| startup_injector | <= 1 | [2.537e-06-2.538e-06] | [1.857e-07-1.857e-07] | [9.01e-07-9.011e-07] | [4.3e-05-4.3e-05] | [0.0001064-0.0001064] |  |  |  |  | 100% |
| stability | >= 60 | 68.6 | 69.9 | 69.99 | 70.62 | 67.49 |  |  |  |  | 12% |
| sequencer_bench | <= 0 | 0 |  |  |  |  |  |  |  |  |  |
| sequencer_reset | <= 0 | 0 |  |  |  |  |  |  |  |  |  |
| sequencer_route | <= 0 | 0 |  |  |  |  |  |  |  |  |  |
| sequencer_slack_slow | >= 0 | 0.626 |  |  |  |  |  |  |  |  |  |
| sequencer_slack_fast | >= 0 | 0.127 |  |  |  |  |  |  |  |  |  |
| headroom | >= 50 | 102.7 | 91.88 | 79.13 | 114.9 | 103.3 | 101.4 | 76.71 | 78.53 | 56.74 | 13% |
| s linearity_margin | <= 0.7 | 0.5592 | 0.6023 | 0.5773 | 0.5194 | 0.3863 | 0.6241 | 0.3365 | 0.3688 | 0.5529 | 11% |
| s y_law | <= 2 | 0.3 | 0.1258 | 0.08639 | 0.5054 | 0.2858 | 0.04409 | 0.2717 | 0.5088 | 0.3711 | 75% |
| plane_corners | <= 3 | 0.8193 | 0.7571 | 0.6324 | 0.9683 | 0.6326 | 0.6836 | 0.5782 | 0.8048 | 0.8813 | 68% |
| s plane_margin | <= 1 | 0.8193 | 0.7571 | 0.6324 | 0.9683 | 0.6326 | 0.6836 | 0.5782 | 0.8048 | 0.8813 | 3% |
| steer_law_corners | <= 1 | 0.2684 | 0.2027 | 0.1002 | 0.4345 | 0.2322 | 0.09859 | 0.2228 | 0.4156 | 0.3342 | 57% |
| s ratio | 1..1.1 | 1.056 | 1.06 | 1.054 | 1.054 | 1.052 | 1.062 | 1.058 | 1.057 | 1.055 |  |
| s ratio_full_scale | 1..1.1 | 1.056 | 1.059 | 1.053 | 1.054 | 1.052 | 1.061 | 1.059 | 1.058 | 1.055 |  |
| ready_settled | <= 1 | 0.1579 | 0.724 | 0.4021 | 0.1443 | 0.2067 |  |  |  |  | 28% |
| wakeup_mismatch | <= 500 |  | [295.5-306.1] |  |  |  |  |  |  |  | 39% |
| ready_mismatch | <= 1 |  | [0.09884-0.7579] |  |  |  |  |  |  |  | 24% |
| inrush_peak | <= 2 | 1.206 | 0.8107 | 0.7806 | 1.044 | 1.534 |  |  |  |  | 23% |
| rail_junctions_asleep | <= 100 | 15.8 | 31.68 | 14.02 | 33.86 | 14.96 |  |  |  |  | 66% |
| rail_junctions_switching | <= 300 | 166.3 | 151.9 | 159.9 | 140.5 | 194.8 |  |  |  |  | 35% |
| powerdown_settled | <= 2.5 |  | 0.0001731 |  |  | 0.005033 |  |  |  |  | 100% |
| powerdown_pins | <= 1 |  | 0.01193 |  |  | 0.0493 |  |  |  |  | 95% |
| logic_off_current | <= 1000 | 0.551 |  |  |  | 9.459 |  |  |  |  | 99% |
| logic_off_junctions | <= 300 | 1.37e-08 |  |  |  | 1.227e-07 |  |  |  |  | 100% |
| supply_ramp_ready | <= 1 | 0.1212 | 0.3324 |  |  |  |  |  |  |  | 67% |
| startup_injector_on | <= 1 | 2.538e-06 | 1.857e-07 | 9.011e-07 | 4.3e-05 | 0.0001064 |  |  |  |  | 100% |
| linearity_mismatch | <= 1 | [0.4757-0.7952] |  |  |  |  |  |  |  |  | 20% |
| powerup_iref_ratio | 0.95..1.05 |  | 1 |  |  | 1 |  |  |  |  |  |
| powerup_output_error | <= 1 |  | 0.4731 |  |  | 0.2108 |  |  |  |  | 53% |
| powerup_junctions_asleep | <= 100 |  | 0.02716 |  |  | 0.02218 |  |  |  |  | 100% |
| s offset_mismatch | -5..5 | 3 sigma -45.35/35.74 |  |  |  |  |  |  |  |  |  |
| plane | <= 2 | 0.8193 |  |  |  |  |  |  |  |  | 59% |
| plane_mismatch | <= 2 | [0.8257-1.081] |  |  |  |  |  |  |  |  | 46% |
| s supply_sensitivity | -25..25 | 1.468 |  |  |  |  |  |  |  |  |  |
| s noise_snr | >= 40 | 46.14 |  |  |  |  |  |  |  |  | 15% |
| ratio_mismatch_tt | 1.0266..1.09 | 3 sigma 1.05/1.062 |  |  |  |  |  |  |  |  |  |
| ratio_mismatch_sf_cold | 1.0239..1.0873 |  |  | 3 sigma 1.047/1.061 |  |  |  |  |  |  |  |
| plane_mismatch_cold | <= 3 |  |  | [0.6484-1.022] |  |  | [0.6824-1.021] |  |  |  | 66% |
| yfeedthrough | <= 3 | 3 sigma -0.3946/1.458 |  |  |  |  |  |  |  |  | 51% |
| s psrr_1mhz | 0..100 | 0.02759 | 0.05592 | 0.08116 | 0.04263 | 0.01476 |  |  |  |  |  |
| s psrr_10mhz | 0..100 | 0.2878 | 0.5361 | 0.5165 | 0.5224 | 0.1518 |  |  |  |  |  |
| s psrr_peak | 0..100 | 6.657 | 7.614 | 7.389 | 6.103 | 5.316 |  |  |  |  |  |
| s thd_100k | <= -50 | -53.6 |  |  |  |  |  |  |  |  | 7% |
| s noise_snr_1g | >= 0 | 33.66 |  |  |  |  |  |  |  |  |  |
| s offset_after_trim | <= 1 | 3 sigma -3.058/9.487 |  |  |  |  |  |  |  |  | -849% |
| s offset_after_trim_fixed | <= 1 | 3 sigma -0.6761/2.062 |  |  |  |  |  |  |  |  | -106% |
| rewake_wakeup | <= 500 | 292.6 | 296 | 296 | 296.4 | 298.6 |  |  |  |  | 40% |
| rewake_ready | <= 1 | 0.143 | 0.4621 | 0.4447 | 0.1203 | 0.1991 |  |  |  |  | 54% |
| rewake_short_ready | <= 1 |  | 0.202 |  |  |  |  |  |  |  | 80% |
| s bias_loop_gain | >= 0 | 5.344 | 5.367 | 5.439 | 5.524 | 5.337 |  |  |  |  |  |
| stability_corners | >= 60 |  |  |  |  |  | 69.53 | 67.96 | 68.46 | 68.19 | 13% |

Every wake (doc/wake_scheme.rst, design review R93-R120 and W1-W9, R2-W1-R2-W7):
- A wake after a sleep: rewake_wakeup and rewake_ready read every wake after sleeps of 60 ns, 200 ns, 1 us and 5 us
  and after EN dropped 290 ns into a wake for 200 ns, in one transient (figures per sleep in each run's post.log):
  0.20-0.23% FS after the four sleeps and 0.46% after the EN drop at ss cold, 0.10-0.23% and 0.44% at sf cold,
  0.05-0.20% at tt, ss hot and ff hot; wake-up 292.6-298.6 ns. Before the asleep state's rounds the second wake at ss
  cold read 33.8-40.0% FS (the design review's runs).
- The wake per part: wakeup_mismatch and ready_mismatch (six seeds at ss cold, EN phase 3) read 295.5-306.1 ns and
  0.099-0.758% FS, every sample within 500 ns and 1%; the column's (three seeds) 297.6-320.2 ns and 0.561-0.952%. At
  sf cold and ff hot (four seeds each, `make ready-mismatch` on 6b52551, 2 minutes at -j 8) 295.9-309.7 ns and
  0.154-0.781%, and 296.7-302.2 ns and 0.112-0.547%. What is left of
  READY's error: the clamp's release 40 ns before READY (a hump about 30 ns after it) and the bias lines' last
  0.03-0.04 mV; seven rounds of attempts are in the design notes.
- Inrush: the largest 1 ns mean of VDD's current over the wake, 0.78-1.53 mA over the five corners (23% margin, ff
  hot) for the macro (limit 2 mA) and 3.94-8.90 mA (11% margin, ff hot; the main header's, 125 ns after EN) for the
  column (limit 10 mA), against 11.1 and 72.7 mA before the headers (R97). The wake's charge from EN to READY and
  the current while FAST is on (wake_charge_pc, fast_current_ua): for the macro 138-221 pC and 498-943 uA (sf cold
  to ff hot), for the column 782-1447 pC and 2.49-5.74 mA.
- Supply orders: VDD up with VDD_LOGIC at 0 V, VDD draws 0.55 nA at tt and 9.46 nA at ff hot (logic_off_current,
  limit 1000 nA; 101.6 uA before, R98), no junction forward; with EN high over a 10 us VDD ramp the output is within
  1% from READY on (supply_ramp_ready, 0.12% at tt, 0.33% at ss cold). The datasheet states the supply order, the
  minimum EN pulse and the stopped clock.
- Junctions: rail_junctions_switching and rail_junctions_asleep at the macro's five corners (140.5-194.8 and
  14.0-33.9 mV), the asleep figure read at the asleep operating point and 60 ns and 5 us into a sleep.
- The column's off cells: ON1..ON8 (the column's ports VDD VDD_LOGIC VSS X1P ... Y8N ON1 ... ON8 EN CLK OUTP OUTN
  READY); an off cell adds 0.0063 nA at tt and 0.020 nA at ff hot to each bus (column_off_cell, limit 1 nA) and
  draws 0.39 and 2.28 nA from VDD (column_off_cell_vdd, limit 31.25 nA).

The column (signoff/stailgm_column.toml: eight cells on one bias block, the taps read through the bench's own
meters, the buses into the tile's diodes in the bench fixture; the five macro corners). column_linearity is the
worst tap against its own cell's full scale; column_wakeup the worst of the eight taps and the buses (record to
1000 ns after EN); column_rewake the same after 1 us asleep; column_off_cell cell 8 off (ON8 low) while the others
wake; column_startup every cell's tail after the 10 us and 1 ms ramps / after a wake; column_headroom VDS - Vdsat of
cells 1 and 8's mirrors, cascodes, cascode bias and followers over the linearity ramp (mV):

| row | limit | tt | ss_cold | sf_cold | ss_hot | ff_hot | margin |
|---|---|---|---|---|---|---|---|
| column_linearity | <= 1 | 0.5569 | 0.5988 | 0.5736 | 0.5172 | 0.385 | 40% |
| column_bandwidth | >= 20 | 44.5 | 37.35 | 36.75 | 35.12 | 51.19 | 76% |
| column_wakeup | <= 500 | 300.8 | 297.5 | 304.1 | 317.5 | 300.8 | 37% |
| column_powerdown | <= 250 |  |  |  |  | 41.34 | 83% |
| column_startup | 0.95..1.05 | [0.9927-1] | [0.9859-1] | [0.9835-1] | [0.9872-1] | [0.9943-1] |  |
| column_stability | >= 60 | 68.57 | 69.85 | 69.96 | 70.58 | 67.42 | 12% |
| column_dot_typical | <= 2 | 0.4197 |  |  |  |  | 79% |
| column_dot_corners | <= 3 | 0.4197 | 0.4833 | 0.4832 | 0.4286 | 0.2779 | 84% |
| column_headroom | >= 50 | 102.8 | 92.22 | 80.71 | 115.2 | 103.5 | 61% |
| column_fs_ratio | 0.95..1.05 | 0.9997 | 0.9997 | 0.9998 | 0.9996 | 0.9997 |  |
| s column_gain_spread | 0..10 | [2.143-6.618] |  |  |  |  |  |
| s column_dot_mismatch | <= 2 | [0.5206-1.086] |  |  |  |  | 46% |
| s column_xfeed | <= 1 | [0.7348-1.534] |  |  |  |  | -53% |
| s column_yfeed | <= 1 | [0.588-1.259] |  |  |  |  | -26% |
| column_crosstalk | <= 1 | 1.143 |  |  |  | 1.229 | -23% |
| column_off_cell | <= 1 | 0.006321 |  |  |  | 0.02014 | 98% |
| column_off_cell_vdd | <= 31.25 | 0.3862 |  |  |  | 2.281 | 93% |
| column_inrush_peak | <= 10 | 7.683 | 4.168 | 3.936 | 6.7 | 8.901 | 11% |
| column_rewake_wakeup | <= 500 |  | 297.4 |  |  | 300.8 | 40% |
| column_rewake_ready | <= 1 |  | 0.409 |  |  | 0.1752 | 59% |
| column_wakeup_mismatch | <= 500 |  | [297.9-321.2] |  |  |  | 36% |
| column_ready_mismatch | <= 1 |  | [0.6243-0.995] |  |  |  | 1% |
| column_active | <= 400 | 316.4 |  |  |  |  | 21% |

The long records below predate this revision (its circuits changed the wake, the asleep state and the headers); they
were not run again except where said (`make ready-mismatch` is this revision's):
Long records (make targets, not in CI; the shipped design, `signoff sim`, the cores not shared with CI; all run
before each group of parallel devices was simulated as one instance, whose nominal figures are the same):
- `make ready-mismatch`, the macro's wake per part at sf cold and ff hot, four samples each, EN phase 3, on 6b52551
  (this revision): sf cold 295.9 / 296.7 / 309.7 / 308.0 ns and 0.532 / 0.781 / 0.154 / 0.180% FS, ff hot 298.1 /
  298.1 / 296.7 / 302.2 ns and 0.166 / 0.154 / 0.112 / 0.547% (limits 500 ns and 1%: all met; 22% margin at sf cold).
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

The drawn blocks alone, extracted. signoff/stailgm_core.toml: no DRC violation (KLayout deck and Magic's full
rules), LVS match, 5549 um2. netgen compares 26 devices a side: 12 pair nfets, 3 string resistors (each one's four
segments merged in series) and 11 port stubs; the 7 shorted dummy nfets and 2 dummy strips drop out on both sides.
signoff/stailgm_steer.toml: no DRC violation, LVS match, 15538 um2 (176 x 88 um); netgen merges the extracted unit fingers into
the schematic's 23 devices, now written in their drawn finger form (six sinks, MND, six quad halves, two replica
halves, MT, MPN, the asleep resets MQSH and MQRH, and the dummies that are not shorted) and 13 ports. Its row steer_law is in the table above; the blocks not yet drawn
(bias block, local bias, cascode bias, mirrors) are its bench's own schematic netlists, as benches/core.sp has
them for the core. The output clamp (layout/stailgm_clamp.tcl, 56.1 um2), the header (layout/stailgm_header.tcl,
145.1 um2: MH's ten fingers, MT's two), the cascode bias (layout/stailgm_casbias.tcl, 850.7 um2), the output mirror (layout/stailgm_mirror.tcl,
997.2 um2: MIN and MOUT four fingers each in two rows, B A A B over A B B A, the cascodes point-symmetric, MF in its
isolated p-well, CC over the PMOS array), the asleep holds (layout/stailgm_sleep.tcl, 137.9 um2), the local bias
(layout/stailgm_localbias.tcl, 11285 um2: MPD's four units at the centre of its eight slice units) and the headers' drive
(layout/stailgm_header_drive.tcl, 163.1 um2: four kit gates, two poly resistors, a MIM) are drawn and checked in the
same configuration: no DRC violation, LVS match (2 devices and 6 ports; 2 and 4; 9 and 7; 7 and 9; 17 and 16; 17 and
12; 17 and 7), 12.7, 41.6, 65.1, 324, 30.8, 1462 and 23.0 fF of wiring (datasheet, the drawn blocks). The cell is drawn whole
(layout/stailgm_cell.tcl: the blocks above placed as they are, the eight ON gates under VDDA's 22 x 22 um MIM,
routed by the script on metal 2 to metal 4): 301.5 x 204 um, 61,500 um2, aspect 1.48; signoff/stailgm_cell.toml
holds it to DRC (no violation), LVS (191 devices, 25 ports) and the LEF check (build/layout/stailgm_cell.lef,
Magic's, CLASS BLOCK), and runs the specification's rows on it extracted (the table below). Pins and floorplan: the
datasheet, the drawn cell.

![The drawn cell, 301.5 x 204 um (doc/layout_png.py from build/layout/stailgm_cell.gds)](doc/cell_layout.png)

The drawn cell (signoff/stailgm_cell.toml): the specification's rows on the cell extracted, in the macro with the bias
block, the monitor and the sequencer as the macro has them.

| row | limit | tt | ss_cold | sf_cold | ss_hot | ff_hot | margin |
|---|---|---|---|---|---|---|---|
| cell_linearity | <= 1 | 0.5592 | 0.6023 | 0.5773 | 0.5194 | 0.3863 | 40% |
| cell_bandwidth | >= 20 | 45.39 | 37.96 | 37.31 | 35.77 | 52.45 | 79% |
| cell_wakeup | <= 500 | 292.6 | 295.9 | 310.7 | 321.4 | 298.6 | 36% |
| cell_powerdown | <= 250 |  |  |  |  | 16.2 | 94% |
| cell_active | <= 400 | 339.6 |  |  |  |  | 15% |
| cell_thd | <= -40 | -53.04 |  |  |  |  | 33% |
| cell_multiply_typical | <= 2 | 0.499 |  |  |  |  | 75% |
| cell_multiply_corners | <= 3 | 0.499 | 0.561 | 0.5661 | 0.4656 | 0.3618 | 81% |
| cell_stability | >= 60 | 68.6 | 69.9 | 69.99 | 70.62 | 67.49 | 12% |

The macro, its fs and res-low configurations and the column simulate the drawn cell extracted: signoff's flat
extraction with wiring capacitance, its 994 fingers merged into 166 instances (the merged and the unmerged netlists
read the same to six digits on the two benches compared, cell_active at tt and cell_linearity at ss cold), the followers' p-well junctions beside it; the bias block and the supply
monitor are schematics, the sequencer its kit cells extracted, and the macro's top level and the column's buses keep
their route estimates. The drawn wiring showed three design failures, each with its cause, fix and run in the design
notes (the drawn cell in the macro and the column): FAST's vertical beside PBIAS's kicked PBIAS 5 mV at the wake's
end (READY 2.6% FS at ss cold; the verticals reordered), the NBIAS slices' junction asleep at 100.0 mV (MQFH at
L=0.5), and the outputs' wiring capacitance under a neighbour's step (column_crosstalk, pending). The nine layout scripts share their drawing procedures and their ending (layout/magic_lib.tcl).

| row | limit | tt | ss_cold | sf_cold | ss_hot | ff_hot | fs_cold | margin |
|---|---|---|---|---|---|---|---|---|
| core_linearity | <= 1 | 0.2985 | 0.4207 | 0.44 |  | 0.1776 | 0.4581 | 54% |
| core_linearity_mismatch | <= 1 | [0.2589-0.3446] |  |  |  |  | [0.3873-0.5392] | 46% |
| core_weak_tail | <= 1 | 0.5818 | 0.6309 | 0.6044 |  | 0.4277 | 0.6618 | 34% |

core_linearity holds cell A off; core_weak_tail sinks its three tails at the weak cell's current that the macro's
steering gives at Y = +200 mV (2.1-6.8 uA over these corners, measured on the macro in a scratch deck), the state
the macro is in, and reads as the macro's linearity row does.

Full scale (linearity bench, out at X = Y = +200 mV, the CI run above): 6.34 uA at tt; 7.59 / 7.80 / 6.76 uA at ss,
sf, fs cold; 4.93 / 4.59 / 4.38 / 4.77 uA at ss hot, ff hot, fs hot, ss hot res low; 7.66 uA at sf cold res low. It
falls with temperature as the mobility does (the product goes as the square root of both pairs' transconductance
factors), and is 11% under the revision before this one (7.12 uA at tt): the W/L 3.75 quad's smaller share at full
Y, the price of the wake per part (datasheet).

Planted faults, each a patch in tests/faults applied to a copy (the core's and the Y side's in their own configurations):
- startup_gate_vdd (the start-up injector's gate on VDD in the bias block) fails startup_injector_on (79.4-83.1%).
- b_tail_fingers (cell B's sinks at 24 of 28 fingers in the schematic and the drawn Y side alike, which LVS
  cannot see) fails multiply_typical (45.2% FS); b_tail_fingers_model, the same slip judged on the model's row
  model_multiply (design review R101), fails it: 37.7-56.2% FS over the five corners (the ELTP law now has an it^3
  term, so the characterisation finishes with the slip: design notes).
- mirror_hold_vss (the asleep holds MGPH and MGNH of the mirror gate lines on VSS instead of VDDA, in the schematic
  and the layout alike, since the cell is simulated from its layout) fails rewake_short_ready, the 60 ns re-wake at
  ss cold: 1.26% FS against 0.20% without it.
- tail_holds_off (the six tail holds' held-node strip on VSS, in the schematic and the layout alike, so they hold
  nothing) fails rewake_short_ready: 14.8% FS.
- terminal_count (every event one edge late) and ready_from_release fail sequencer_bench.
- core_drain_swap (the drains of A1M and B1M swapped in the drawn core) fails the core's LVS.
- steer_replica_open (the drain of one of MPN's fingers left off its track in the drawn Y side) fails the Y side's
  LVS.
- cell_fast_pbias_swap (the FAST and PBIAS entry points into the local bias swapped in the cell's assembly script)
  fails the drawn cell's LVS (signoff/stailgm_cell.toml).

Open (signoff/pending, doc/design_review.rst):
- column_crosstalk: 1.14% (tt) and 1.23% (ff hot) of the victim's full scale against 1% on the drawn cell: the
  outputs' capacitance (about 80 fF a side, 50 fF of it wiring) under a neighbour's step on the buses; three
  attempts on the routes, and what is left, in the design notes and the pending row.
- CI time: 35.6 minutes against the 30-minute aim (R111).
- Margins under 30% at the worst corner (gating rows): column_ready_mismatch 5% (0.952% FS at ss cold, sample 1),
  column_inrush_peak 11%, stability, cell_stability and column_stability 12%, headroom 13% (sf cold res low),
  stability_corners 13%, active_current and cell_active 15%, linearity_mismatch 20%, column_active 21%,
  inrush_peak 23%, ready_mismatch 24%, ready_settled 28%. The wake per part took the active current's margin (27%
  before) and part of the inrush's.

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
    make ready-mismatch                     # 4 mismatch samples of the wake at sf_cold and ff_hot (not in CI)
    make monitor                            # the supply monitor alone at five corners: threshold, current, response (not in CI)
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
| xschem/ | leaf cells: bias block, supply monitor, a cell's local bias, ELTP core, Y steering, mirror, cascode bias, header, clamp, asleep holds |
| layout/ | the drawn blocks' layouts (core, Y side, clamp, header, cascode bias, mirror, asleep holds, local bias, headers' drive), Magic Tcl scripts |
| model/ | the Verilog-A model and its block-simulation decks |
| spice/ | the macro (stailgm.spice), the cell (stailgm_cell.spice) and the 8-cell column (stailgm_column.spice) |
| rtl/, seq/ | the wake sequencer, its synthesis, Icarus benches and OpenROAD flow |
| benches/ | ngspice decks, one for each row |
| stailgm_meas/ | measurement code (fits, grid error, plane and Y law, THD, band exit, phase margin), the model, ratio and sequencer benches |
| tests/ | pytest tests of the measurement code; tests/faults: planted faults |
| signoff/ | the six sign-off configurations (signoff/macro.toml holds the cells and benches that the three macro configurations share; column_cells, column_dc and column_tran the column's), the locked limits and the pending list |
| doc/ | datasheet, design review, design notes |
