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

From the clean-clone run of `.ci/run` (an empty HOME, ../shared beside it, CI=true, 8 cores) on commit d41dd08,
started 23 December 18:15 UTC, exit 0. Verdicts: stailgm_core, stailgm_fs, stailgm_res, stailgm_steer and
stailgm_cell SIGNOFF PASS; stailgm SIGNOFF OPEN and stailgm_column SIGNOFF OPEN (all that failed is on the pending
list, below: ready_mismatch, now judged at EN phase 2, and column_crosstalk). Every planted fault is caught. The
figures are from each configuration's build/signoff/NAME/spec/values.csv. The macro, its fs and res-low
configurations and the column simulate the drawn cell extracted (signoff's flat extraction with wiring capacitance,
its fingers merged), and stailgm_cell runs the specification's rows on the cell in its own configuration; the bias
block and the supply monitor are transistor schematics ("schematic" in signoff's words, since a run with any
schematic block is named so), the sequencer's and the wake gates' kit cells extracted from the kit layout. The
commits after d41dd08 change documents only. The run of a55789d before it (16:57 UTC, exit 0, 42.1 minutes) read
the same values.csv but for ready_mismatch, then at EN phase 3 (0.055-0.694%, met), and column_startup at ss cold
(0.9859-1 there, 0.9994-1 here).

This revision mends the supply monitor's start-up race (design notes, the supply monitor at the start of a wake).
At the start of every wake at ss hot and sf cold the monitor had pulled VDD_OK low for a few ns, the count had
restarted, and READY came after 17 or 18 CLK rises (346.4 ns after EN at ss hot). The monitor's reference divider is
now open at its top asleep, so its reference rests at VSS and comes up after the sensed VDD (a 34 fF MIM), and the
pair's mirror is biased before the reference takes its share of the tail. New rows count the CLK rises from EN to
READY (ready_cycles, at most the specification's 16) and watch VDD_OK after EN (vdd_ok_wake), at the macro's four EN
phases and five corners, per part, in the column (phase 3; all four in `make column-wake-phases`), on the cell and in
the re-wakes: 16 rises and VDD_OK at 99.7-99.8% of VDD_LOGIC everywhere, against 18 and 17 rises and 0 V at ss hot and sf cold before (signoff sim on d49d7b5). The wake-up is
292.6-298.6 ns (321.4 ns at ss hot before) and READY comes 320.6-321.5 ns after EN at every corner. Two faults the
change exposed are mended with it: done-state nodesets for the monitor's new nodes and the bias block's wake lines
(without them three samples fell to gmin stepping in CI runs of this revision), and the wake gate, which now passes
FASTC to the bias block only with FAST: the start-up row's ramps leave the flops unreset, and in the state FASTC on,
FAST ended (reached only so) the reference did not start at ss cold. The mismatch draws follow instance order, so
the new devices draw other parts: every per-part figure below is a new draw.

CI time: 47.3 minutes (18:15:42 to 19:03:02), against the 30-minute aim; four other clean-clone runs of this
revision's commits took 34.5 (bdcc0e9), 37.6 (7f3b3b3), 43.5 (326fe04) and 42.1 minutes (a55789d). The runs of
bdcc0e9, a55789d and d41dd08 had the machine to themselves and did nearly the same work (d41dd08 six more wake runs),
so its speed moves the figure by about a third; the other two shared it with scratch runs. Time in each
configuration's checks: stailgm 46.6 minutes at -j 5, stailgm_column 42.3 at -j 4, stailgm_fs 14.2 then
stailgm_steer 9.7, stailgm_core 3.6, stailgm_res 9.2 then stailgm_cell 20.5. The wake benches carry the macro's time
(rewake, wakeup, junctions, supply_ramp and powerup, 3-4.6 minutes a corner on the drawn cell in the CI run of
5c07a02). Operating points that fell to gmin stepping: noise at tt (as before; not mended); every other operating
point, the samples' included, converged by Newton.

Corners: tt 1.8 V 27 C; ss, sf, fs 1.62 V 0 C (cold, res high); ss 1.62 V 85 C (res high); ff, fs 1.98 V 85 C (res
low); ss_hot_rl and sf_cold_rl 1.62 V with res/cap low (configuration stailgm_res). Margin is at the worst corner,
against the limit: (limit - worst) / |limit|, or the inverse for a lower bound. "s" marks a stretch row (printed,
gates nothing). Ranges in brackets are over the mismatch samples; "3 sigma a/b" is the samples' mean less and plus
three sigma, each judged against the limit. The two rows that miss are on signoff/pending ("Open", below):
ready_mismatch and column_crosstalk.

The macro (signoff/stailgm.toml, stailgm_fs.toml, stailgm_res.toml):

| row | limit | tt | ss_cold | sf_cold | ss_hot | ff_hot | fs_cold | fs_hot | ss_hot_rl | sf_cold_rl | margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| linearity | <= 1 | 0.5592 | 0.6023 | 0.5773 | 0.5194 | 0.3863 | 0.6241 | 0.3365 | 0.3688 | 0.5529 | 38% |
| bandwidth | >= 20 | 45.39 | 37.96 | 37.31 | 35.77 | 52.45 | 37.55 | 52.37 | 50.5 | 52.19 | 79% |
| wakeup | <= 500 | 292.6 | 295.9 | 296 | 296.4 | 298.6 |  |  |  |  | 40% |
| s wakeup_stretch | <= 200 | 292.6 | 295.9 | 296 | 296.4 | 298.6 |  |  |  |  | -49% |
| powerdown_current | <= 250 |  |  |  |  | 16.16 |  |  |  |  | 94% |
| active_current | <= 400 | 339.7 |  |  |  |  |  |  |  |  | 15% |
| feedthrough | -3..3 | 3 sigma -1.549/1.798 |  |  |  |  |  |  |  |  |  |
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
| ready_settled | <= 1 | 0.158 | 0.7376 | 0.6692 | 0.1653 | 0.2067 |  |  |  |  | 26% |
| wakeup_mismatch | <= 500 |  | [295.3-312.2] |  |  |  |  |  |  |  | 38% |
| ready_mismatch | <= 1 |  | [0.419-1.348] |  |  |  |  |  |  |  | -35% |
| ready_cycles | <= 16 | 16 | 16 | 16 | 16 | 16 |  |  |  |  | (a) |
| vdd_ok_wake | >= 90 | 99.78 | 99.74 | 99.69 | 99.77 | 99.8 |  |  |  |  | (b) |
| ready_cycles_mismatch | <= 16 |  | [16-16] |  |  |  |  |  |  |  | (a) |
| vdd_ok_wake_mismatch | >= 90 |  | [99.69-99.76] |  |  |  |  |  |  |  | (b) |
| inrush_peak | <= 2 | 1.211 | 0.8115 | 0.7887 | 1.04 | 1.535 |  |  |  |  | 23% |
| rail_junctions_asleep | <= 100 | 15.79 | 31.68 | 14.02 | 33.86 | 14.96 |  |  |  |  | 66% |
| rail_junctions_switching | <= 300 | 167 | 153.2 | 160.8 | 139.7 | 194.9 |  |  |  |  | 35% |
| powerdown_settled | <= 2.5 |  | 0.007869 |  |  | 0.007356 |  |  |  |  | 100% |
| powerdown_pins | <= 1 |  | 0.01193 |  |  | 0.0493 |  |  |  |  | 95% |
| logic_off_current | <= 1000 | 0.551 |  |  |  | 9.459 |  |  |  |  | 99% |
| logic_off_junctions | <= 300 | 6.283e-08 |  |  |  | 1.064e-07 |  |  |  |  | 100% |
| supply_ramp_ready | <= 1 | 0.1389 | 0.3161 |  |  |  |  |  |  |  | 68% |
| startup_injector_on | <= 1 | 2.538e-06 | 1.857e-07 | 9.011e-07 | 4.3e-05 | 0.0001064 |  |  |  |  | 100% |
| linearity_mismatch | <= 1 | [0.4752-0.7785] |  |  |  |  |  |  |  |  | 22% |
| powerup_iref_ratio | 0.95..1.05 |  | 1 |  |  | 1 |  |  |  |  |  |
| powerup_output_error | <= 1 |  | 0.4669 |  |  | 0.2107 |  |  |  |  | 53% |
| powerup_junctions_asleep | <= 100 |  | 0.02716 |  |  | 0.02218 |  |  |  |  | 100% |
| s offset_mismatch | -5..5 | 3 sigma -42.75/48.07 |  |  |  |  |  |  |  |  |  |
| plane | <= 2 | 0.8193 |  |  |  |  |  |  |  |  | 59% |
| plane_mismatch | <= 2 | [0.7385-1.036] |  |  |  |  |  |  |  |  | 48% |
| s supply_sensitivity | -25..25 | 1.468 |  |  |  |  |  |  |  |  |  |
| s noise_snr | >= 40 | 45.95 |  |  |  |  |  |  |  |  | 15% |
| ratio_mismatch_tt | 1.0266..1.09 | 3 sigma 1.036/1.081 |  |  |  |  |  |  |  |  |  |
| ratio_mismatch_sf_cold | 1.0239..1.0873 |  |  | 3 sigma 1.03/1.082 |  |  |  |  |  |  |  |
| plane_mismatch_cold | <= 3 |  |  | [0.5941-0.9338] |  |  | [0.6104-0.9513] |  |  |  | 68% |
| yfeedthrough | <= 3 | 3 sigma -0.4885/1.342 |  |  |  |  |  |  |  |  | 55% |
| s psrr_1mhz | 0..100 | 0.02759 | 0.05592 | 0.08116 | 0.04263 | 0.01476 |  |  |  |  |  |
| s psrr_10mhz | 0..100 | 0.2878 | 0.5361 | 0.5165 | 0.5224 | 0.1518 |  |  |  |  |  |
| s psrr_peak | 0..100 | 6.657 | 7.614 | 7.389 | 6.103 | 5.316 |  |  |  |  |  |
| s thd_100k | <= -50 | -53.6 |  |  |  |  |  |  |  |  | 7% |
| s noise_snr_1g | >= 0 | 30.18 |  |  |  |  |  |  |  |  |  |
| s offset_after_trim | <= 1 | 3 sigma -2.579/9.623 |  |  |  |  |  |  |  |  | -862% |
| s offset_after_trim_fixed | <= 1 | 3 sigma -0.6329/2.225 |  |  |  |  |  |  |  |  | -123% |
| rewake_wakeup | <= 500 | 292.6 | 296 | 296 | 296.4 | 298.6 |  |  |  |  | 40% |
| rewake_ready | <= 1 | 0.1428 | 0.4533 | 0.4337 | 0.1139 | 0.1992 |  |  |  |  | 55% |
| rewake_cycles | <= 16 | 16 | 16 | 16 | 16 | 16 |  |  |  |  | (a) |
| rewake_vdd_ok | >= 90 | 99.8 | 99.74 | 99.71 | 99.77 | 99.81 |  |  |  |  | (b) |
| rewake_short_ready | <= 1 |  | 0.1982 |  |  |  |  |  |  |  | 80% |
| s bias_loop_gain | >= 0 | 5.344 | 5.367 | 5.439 | 5.524 | 5.337 |  |  |  |  |  |
| stability_corners | >= 60 |  |  |  |  |  | 69.53 | 67.96 | 68.46 | 68.19 | 13% |

Every wake (doc/wake_scheme.rst, design review R93-R120 and W1-W9, R2-W1-R2-W7):
- The count: from EN's 50% rise to READY's the CLK pin rises 16 times at each of the four EN phases and five
  corners (ready_cycles), in each of the six seeds at ss cold (ready_cycles_mismatch), in the column at its five
  corners and three seeds (column_ready_cycles), on the drawn cell's own configuration (cell_ready_cycles) and in
  every full wake of the re-wake record (rewake_cycles); VDD_OK's lowest level after EN is 99.69-99.81% of
  VDD_LOGIC in all of them (the vdd_ok rows). (a) marks a count, 16 by construction when nothing restarts it, whose
  margin is not a fraction of its limit; (b) a logic level at its rail, whose margin is the monitor's own (`make
  monitor`: OK never dips at a wake). Before the monitor's mend: 18 rises at ss hot and 17 at sf cold, VDD_OK at 0 V
  after EN (signoff sim on d49d7b5). The monitor alone (`make monitor`, five corners, schematic): threshold
  97.09-97.32% of VDD_LOGIC; 10.9 uA awake at tt, 0.026 nA asleep (0.28 nA at ff hot); VDD_OK falls 7.3-15.6 ns
  after VDD steps to 90% of VDD_LOGIC awake; a wake begun with VDD at 90% or 96% of VDD_LOGIC is held 21-35 or 45-81
  ns after EN.
- A wake after a sleep: rewake_wakeup and rewake_ready read every wake after sleeps of 60 ns, 200 ns, 1 us and 5 us
  and after EN dropped 290 ns into a wake for 200 ns, in one transient (figures per sleep in each run's post.log):
  0.20-0.23% FS after the four sleeps and 0.45% after the EN drop at ss cold, 0.21-0.22% and 0.43% at sf cold,
  0.05-0.20% at tt, ss hot and ff hot; wake-up 286.3-298.6 ns. Before the asleep state's rounds the second wake at ss
  cold read 33.8-40.0% FS (the design review's runs).
- The wake per part (six seeds at ss cold): wakeup_mismatch at EN phase 3, the latest wake, 295.3-312.2 ns (limit
  500); ready_mismatch at EN phase 2, READY's worst phase, 0.419-1.348% FS, one sample over 1% (pending; at phase 3,
  where the row ran until this revision, the same seeds read 0.055-0.694%); the column's (three seeds, phase 3)
  297.8-313.8 ns and 0.509-0.784%. At sf cold and ff hot (four seeds each) `make ready-mismatch` (below). What is left of READY's error: the clamp's
  release 40 ns before READY (a hump about 30 ns after it) and the bias lines' last 0.03-0.04 mV; seven rounds of
  attempts are in the design notes.
- Inrush: the largest 1 ns mean of VDD's current over the wake, 0.79-1.54 mA over the five corners (23% margin, ff
  hot) for the macro (limit 2 mA) and 4.10-8.90 mA (11% margin, ff hot; the main header's, 125 ns after EN) for the
  column (limit 10 mA), against 11.1 and 72.7 mA before the headers (R97). The wake's charge from EN to READY and
  the current while FAST is on (wake_charge_pc, fast_current_ua): for the macro 135-221 pC and 501-943 uA (sf cold
  to ff hot), for the column 836-1448 pC and 2.65-5.75 mA.
- Supply orders: VDD up with VDD_LOGIC at 0 V, VDD draws 0.55 nA at tt and 9.46 nA at ff hot (logic_off_current,
  limit 1000 nA; 101.6 uA before, R98), no junction forward; with EN high over a 10 us VDD ramp the output is within
  1% from READY on (supply_ramp_ready, 0.14% at tt, 0.32% at ss cold; at ss cold a release one clock edge sooner,
  from 0.1% less of the monitor's threshold, reads 0.73%: design notes). The datasheet states the supply order, the
  minimum EN pulse and the stopped clock.
- Junctions: rail_junctions_switching and rail_junctions_asleep at the macro's five corners (139.7-194.9 and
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
| column_wakeup | <= 500 | 300.8 | 297.5 | 297.1 | 297.6 | 300.8 | 40% |
| column_powerdown | <= 250 |  |  |  |  | 41.31 | 83% |
| column_startup | 0.95..1.05 | [0.9927-1] | [0.9994-1] | [0.9835-1] | [0.9872-1] | [0.9943-1] |  |
| column_stability | >= 60 | 68.57 | 69.85 | 69.96 | 70.58 | 67.42 | 12% |
| column_dot_typical | <= 2 | 0.4193 |  |  |  |  | 79% |
| column_dot_corners | <= 3 | 0.4193 | 0.4835 | 0.4834 | 0.4292 | 0.2785 | 84% |
| column_headroom | >= 50 | 102.8 | 92.22 | 80.71 | 115.2 | 103.5 | 61% |
| column_fs_ratio | 0.95..1.05 | 0.9997 | 0.9997 | 0.9998 | 0.9996 | 0.9997 |  |
| s column_gain_spread | 0..10 | [1.946-3.651] |  |  |  |  |  |
| s column_dot_mismatch | <= 2 | [0.6063-1.156] |  |  |  |  | 42% |
| s column_xfeed | <= 1 | [1.069-2.21] |  |  |  |  | -121% |
| s column_yfeed | <= 1 | [0.6089-1.129] |  |  |  |  | -13% |
| column_crosstalk | <= 1 | 1.143 |  |  |  | 1.229 | -23% |
| column_off_cell | <= 1 | 0.006321 |  |  |  | 0.02014 | 98% |
| column_off_cell_vdd | <= 31.25 | 0.3862 |  |  |  | 2.281 | 93% |
| column_inrush_peak | <= 10 | 7.683 | 4.161 | 4.095 | 6.877 | 8.901 | 11% |
| column_rewake_wakeup | <= 500 |  | 297.4 |  |  | 300.8 | 40% |
| column_rewake_ready | <= 1 |  | 0.417 |  |  | 0.1754 | 58% |
| column_wakeup_mismatch | <= 500 |  | [297.8-313.8] |  |  |  | 37% |
| column_ready_mismatch | <= 1 |  | [0.5085-0.7842] |  |  |  | 22% |
| column_ready_cycles | <= 16 | 16 | 16 | 16 | 16 | 16 | (a) |
| column_vdd_ok_wake | >= 90 | 99.8 | 99.74 | 99.71 | 99.77 | 99.81 | (b) |
| column_ready_cycles_mismatch | <= 16 |  | [16-16] |  |  |  | (a) |
| column_vdd_ok_wake_mismatch | >= 90 |  | [99.69-99.76] |  |  |  | (b) |
| column_active | <= 400 | 316.4 |  |  |  |  | 21% |

The long records below predate this revision unless they name its commit a55789d:
Long records (make targets, not in CI; the shipped design, `signoff sim`, the cores not shared with CI; those
before this revision were run before each group of parallel devices was simulated as one instance, whose nominal
figures are the same):
- `make monitor` (the supply monitor alone, five corners, on bdcc0e9, whose monitor is this revision's): the
  figures in "Every wake" above.
- `make ready-mismatch`, the macro's wake per part at sf cold and ff hot, four samples each, EN phase 3, on a55789d:
  sf cold 296.6 / 314.2 / 296.4 / 296.4 ns and 0.031 / 0.791 / 0.393 / 0.137% FS, ff hot 299.7 / 296.8 / 296.7 /
  298.6 ns and 0.176 / 0.135 / 0.119 / 0.161%; 16 CLK rises and VDD_OK at 99.69-99.81% of VDD_LOGIC in every sample
  (limits 500 ns, 1%, 16 rises: all met at phase 3; 21% margin at sf cold). At EN phase 2 (row ready_mismatch's phase
  since, `signoff sim` of 4270ea5): READY's error at sf cold 0.423 / 1.304 / 0.907 / 0.557% (one sample over 1%),
  at ff hot 0.187 / 0.153 / 0.129 / 0.176%.
- `make column-wake-phases`, the column's wake at the four EN phases and five corners, on a55789d (phases 1 / 2 / 3
  / 4): t_wake tt 290.8 / 285.8 / 300.8 / 295.8 ns, ss cold 307.8 / 315.3 / 297.5 / 292.9, sf cold 287.2 / 306.3 /
  297.1 / 292.1, ss hot 288.0 / 283.5 / 297.6 / 292.7, ff hot 290.8 / 285.8 / 300.8 / 295.8 (limit 500 ns: met, 37%
  margin); 16 CLK rises from EN to READY and VDD_OK at 99.71-99.81% at every phase and corner. READY's error (the
  worst tap or the buses) misses 1% at the cold corners' early phases: ss cold 0.886 / 1.387 / 0.417 / 0.567%, sf
  cold 0.697 / 1.004 / 0.368 / 0.504%, against 0.10-0.33% at tt, ss hot and ff hot. Phases 1 and 2 release the
  count soonest after EN, so READY comes 10-15 ns sooner (306.5 ns at phase 2 against 321.5 ns at phase 3), and
  the column's wake (phase 2 at ss cold: 315.3 ns to the 1% band) is still settling then. CI's column rows run phase
  3. Before the monitor's mend (d49d7b5) phase 2 read 1.368% at ss cold (16 rises, the same), and 0.445% at sf cold,
  where the restart (17 rises) had given the wake a cycle more. Open, on the pending list (column_ready_phases).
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
| cell_wakeup | <= 500 | 292.6 | 295.9 | 296 | 296.4 | 298.6 | 40% |
| cell_ready_cycles | <= 16 | 16 | 16 | 16 | 16 | 16 | (a) |
| cell_vdd_ok_wake | >= 90 | 99.78 | 99.74 | 99.69 | 99.77 | 99.8 | (b) |
| cell_powerdown | <= 250 |  |  |  |  | 16.16 | 94% |
| cell_active | <= 400 | 339.7 |  |  |  |  | 15% |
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
  ss cold: 1.24% FS against 0.20% without it.
- tail_holds_off (the six tail holds' held-node strip on VSS, in the schematic and the layout alike, so they hold
  nothing) fails rewake_short_ready: 14.7% FS.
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
- ready_mismatch: READY's error per part at EN phase 2, 1.348% FS at ss cold in one seed of six (1.304% at sf cold in
  one of four); no attempt yet (design notes, READY's error per part at EN phase 2).
- column_ready_phases: READY's error in the column at EN phases 1 and 2 at ss cold and sf cold, nominal parts, up to
  1.39% (`make column-wake-phases`, above); no row runs those phases.
- CI time: 47.3 minutes against the 30-minute aim (R111; 34.5-47.3 minutes over this revision's five clean-clone
  runs).
- Margins under 30% at the worst corner (gating rows): column_inrush_peak 11%, stability, cell_stability and
  column_stability 12%, headroom 13% (sf cold res low), stability_corners 13%, active_current and cell_active 15%,
  column_active 21%, column_ready_mismatch and linearity_mismatch 22%, inrush_peak 23%, ready_settled 26%. The wake
  per part took the active current's margin (27% before) and part of the inrush's. On the draw before this one
  column_ready_mismatch read 0.952% (5%): a draw of three seeds moves it by a factor of two.
- Not run: the wake rows at fs cold, fs hot and the res-low corners (their configurations run the signal path only;
  the monitor alone was run at fs cold and sf 1.62 V 85 C in scratch runs, design notes); the re-wakes per part (the
  re-wake rows run nominal parts); the planted-fault set has no case on the monitor or the wake gate.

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
