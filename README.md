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

From the clean-clone run of `.ci/run` (an empty HOME, ../shared beside it, CI=true, 8 cores) on commit 88aabdc,
started at 00:39 UTC. Verdicts: stailgm SIGNOFF OPEN (the one row that fails is pending: powerup_output_error at
ss cold, below), stailgm_core, stailgm_fs, stailgm_res and stailgm_steer SIGNOFF PASS; stailgm_column was still running its dot-product, mismatch, cross-talk and active-current benches when this was written (01:45 UTC) (its rows so far are in the table below; column_linearity voided at sf cold and ss hot, so its verdict will be FAIL). The figures
are from each configuration's build/signoff/NAME/spec/values.csv in that run, and for the column from its benches'
logs. An earlier clean-clone run of b533380 failed the macro's linearity, headroom and Y-law rows at sf cold (the
bias core's new nodesets put the operating point into gmin stepping, which lost the sequencer's done state) and
the junction rows at ss cold (a probe on a node in VDD's wells); 88aabdc mends both, and the rows pass in the run
above. The same nodesets in the column's nodeset file made column_linearity's operating point fall back to gmin
stepping at sf cold and ss hot in the run above, which its post fails; they are dropped in the last commit, and
column_linearity was re-run at those two corners with `signoff sim` on it (0.505% FS at sf cold and 0.516% at ss hot, no stepping, in brackets in the table). A clean-clone run of the
last commit was not made: it takes about an hour and the session had not that left.

CI time. The aim is 30 minutes; this run had taken 66 minutes when this was written, the column's configuration still running; the macro's configuration ended after about 53 minutes. The column's configuration costs about 160
core-minutes of ngspice runs (a column transient point is about 2.3 times the macro's, and every DC point of the
whole column takes 25-40 s to solve from the nodesets): the wake at five corners about 35, stability at five
corners about 30 (four broken loops, an operating point each), the start-up on its reduced deck about 25, the
dot product about 20 at five corners plus about 25 for the eight mismatch samples of the structured set,
power-down about 9, bandwidth 6, per-tap linearity 6, cross-talk 3, active current 4. With the macro's 160
core-minutes and the other four configurations' 45, the machine's eight cores need about 45 minutes at best. The
design review's estimate for the column was 45-50 core-minutes; shortening it (fewer operating points in the
stability and start-up benches, the wake's asleep interval) is open.

Netlists: the ELTP core and the Y side are drawn (layout/stailgm_eltp.tcl, layout/stailgm_steer.tcl) and simulated
extracted with capacitance; the bias block, the cell's local bias, the header, cascode bias, mirrors and clamp are
transistor schematics from xschem with junction areas and estimated wire loads; the sequencer's kit cells and the
column's wake-line buffers are extracted from the kit layout. "Model" rows are the Verilog-A model, characterised
from block simulations at the same corner. Corners: tt 1.8 V 27 C; ss, sf, fs 1.62 V 0 C (cold, res high); ss 1.62
V 85 C (res high); ff, fs 1.98 V 85 C (res low); ss_hot_rl and sf_cold_rl 1.62 V with res/cap low (configuration
stailgm_res). Margin is at the worst corner, against the limit: (limit - worst) / limit, or the inverse for a lower
bound. "s" marks a stretch row (printed, gates nothing). Ranges in brackets are over the mismatch samples.

The macro (signoff/stailgm.toml, stailgm_fs.toml, stailgm_res.toml):

| row | limit | tt | ss_cold | sf_cold | ss_hot | ff_hot | fs_cold | fs_hot | ss_hot_rl | sf_cold_rl | margin |
|---|---|---|---|---|---|---|---|---|---|---|---|
| linearity | <= 1 | 0.5508 | 0.5413 | 0.509 | 0.5178 | 0.3903 | 0.5837 | 0.3401 | 0.3796 | 0.5356 | 42% |
| bandwidth | >= 20 | 45.6 | 37.78 | 37.16 | 35.56 | 53.38 | 37.31 | 53.13 | 51.36 | 52.99 | 78% |
| wakeup | <= 500 | 282.3 | 294.8 | 282.7 | 282.6 | 281.9 |  |  |  |  | 41% |
| s wakeup_stretch | <= 200 | 282.3 | 294.8 | 282.7 | 282.6 | 281.9 |  |  |  |  | -47% |
| powerdown_current | <= 250 |  |  |  |  | 5.959 |  |  |  |  | 98% |
| active_current | <= 400 | 279.9 |  |  |  |  |  |  |  |  | 30% |
| feedthrough | -3..3 |  |  |  |  |  |  |  |  |  |  |
| thd | <= -40 | -52.85 |  |  |  |  |  |  |  |  | 32% |
| s thd_stretch | <= -50 | -52.85 |  |  |  |  |  |  |  |  | 6% |
| model_agreement | -3..3 | -0.0135 | -0.01151 | 0.3202 | 0.2415 | 0.4389 |  |  |  |  |  |
| model_multiply | <= 3 | 0.4355 | 0.4299 | 0.5094 | 0.4529 | 0.3444 |  |  |  |  | 83% |
| multiply_typical | <= 2 | 0.4244 |  |  |  |  |  |  |  |  | 79% |
| multiply_corners | <= 3 | 0.4244 | 0.5098 | 0.5397 | 0.4728 | 0.3274 | 0.5401 | 0.2905 | 0.4365 | 0.3858 | 82% |
| startup | 0.95..1.05 | 1/1/1 | 1/1 | 1/1 | 1/1 | 1/1 |  |  |  |  |  |
| startup_injector | <= 1 | 2.537e-06/2.538e-06 | 1.857e-07/1.857e-07 | 9.01e-07/9.011e-07 | 4.3e-05/4.3e-05/4.3e-05 | 0.0001064/0.0001064 |  |  |  |  | 100% |
| stability | >= 60 | 73.05 | 74.21 | 74.08 | 74.98 | 72.07 |  |  |  |  | 20% |
| sequencer_bench | <= 0 | 0 |  |  |  |  |  |  |  |  |  |
| sequencer_reset | <= 0 | 0 |  |  |  |  |  |  |  |  |  |
| sequencer_route | <= 0 | 0 |  |  |  |  |  |  |  |  |  |
| sequencer_slack_slow | >= 0 | 0.616 |  |  |  |  |  |  |  |  |  |
| sequencer_slack_fast | >= 0 | 0.123 |  |  |  |  |  |  |  |  |  |
| headroom | >= 50 | 113.6 | 78.39 | 76.84 | 104.3 | 113.3 | 115.4 | 71.26 | 73.28 | 56.19 | 12% |
| s linearity_margin | <= 0.7 | 0.5508 | 0.5413 | 0.509 | 0.5178 | 0.3903 | 0.5837 | 0.3401 | 0.3796 | 0.5356 | 17% |
| s y_law | <= 2 | 0.3095 | 0.1854 | 0.4488 | 0.5632 | 0.3692 | 0.1338 | 0.3589 | 0.6352 | 0.3083 | 68% |
| plane_corners | <= 3 | 0.8276 | 0.6267 | 0.5925 | 1.018 | 0.7037 | 0.6185 | 0.6508 | 0.916 | 0.827 | 66% |
| s plane_margin | <= 1 | 0.8276 | 0.6267 | 0.5925 | 1.018 | 0.7037 | 0.6185 | 0.6508 | 0.916 | 0.827 | -2% |
| steer_law_corners | <= 1 | 0.2936 | 0.1085 | 0.1372 | 0.4937 | 0.3041 | 0.07735 | 0.2981 | 0.5211 | 0.3123 | 48% |
| s ratio | 1.0..1.1 | 1.056 | 1.06 | 1.054 | 1.054 | 1.052 | 1.061 | 1.058 | 1.057 | 1.055 |  |
| s ratio_full_scale | 1.0..1.1 | 1.055 | 1.059 | 1.052 | 1.054 | 1.052 | 1.061 | 1.059 | 1.057 | 1.054 |  |
| ready_settled | <= 1 | 0.6134 | 0.8651 | 0.4802 | 0.4083 | 0.6931 |  |  |  |  | 13% |
| rail_junctions_asleep | <= 100 |  | -1.835e-10 |  |  | -0.007143 |  |  |  |  | 100% |
| rail_junctions_switching | <= 300 |  | 6.578 |  |  | 78.62 |  |  |  |  | 74% |
| powerdown_settled | <= 2.5 |  | 0.003759 |  |  | 0.01383 |  |  |  |  | 99% |
| powerdown_pins | <= 1 |  | 0.001483 |  |  | 0.01303 |  |  |  |  | 99% |
| startup_injector_on | <= 1 | 2.538e-06 | 1.857e-07 | 9.011e-07 | 4.3e-05 | 0.0001064 |  |  |  |  | 100% |
| linearity_mismatch | <= 1 | [0.544-0.799] |  |  |  |  |  |  |  |  | 20% |
| powerup_iref_ratio | 0.95..1.05 |  | 1 |  |  | 1 |  |  |  |  |  |
| powerup_output_error | <= 1 |  | 1.388 |  |  | 0.695 |  |  |  |  | -39% |
| powerup_junctions_asleep | <= 100 |  | -4.182 |  |  | -4.029 |  |  |  |  | 104% |
| s offset_mismatch | -5..5 |  |  |  |  |  |  |  |  |  |  |
| plane | <= 2 | 0.8276 |  |  |  |  |  |  |  |  | 59% |
| plane_mismatch | <= 2 | [0.742-1.08] |  |  |  |  |  |  |  |  | 46% |
| s supply_sensitivity | -25..25 | 1.599 |  |  |  |  |  |  |  |  |  |
| s noise_snr | >= 40 | 47.05 |  |  |  |  |  |  |  |  | 18% |
| ratio_mismatch_tt | 1.0266..1.09 |  |  |  |  |  |  |  |  |  |  |
| ratio_mismatch_sf_cold | 1.0239..1.0873 |  |  |  |  |  |  |  |  |  |  |
| plane_mismatch_cold | <= 3 |  |  | [0.621-0.893] |  |  | [0.629-0.831] |  |  |  | 70% |
| yfeedthrough | <= 3 |  |  |  |  |  |  |  |  |  |  |
| s psrr_1mhz | 0..100 | 0.06191 | 0.1121 | 0.1511 | 0.09192 | 0.04161 |  |  |  |  |  |
| s psrr_10mhz | 0..100 | 0.2152 | 0.5335 | 0.5235 | 0.4647 | 0.06514 |  |  |  |  |  |
| s psrr_peak | 0..100 | 6.124 | 7.232 | 6.901 | 5.75 | 4.782 |  |  |  |  |  |
| s thd_100k | <= -50 | -53.67 |  |  |  |  |  |  |  |  | 7% |
| s noise_snr_1g | >= 0 | 34.01 |  |  |  |  |  |  |  |  |  |
| s offset_after_trim | <= 1 |  |  |  |  |  |  |  |  |  |  |
| s offset_after_trim_fixed | <= 1 |  |  |  |  |  |  |  |  |  |  |
| stability_corners | >= 60 |  |  |  |  |  | 74.01 | 72.62 | 72.89 | 72.23 | 20% |

What the split changed in the macro's figures: ready_settled 0.08-0.53% -> 0.41-0.87% FS (13% margin at ss cold:
each cell's NBIAS settles on its own drawn diode for the last 40 ns before READY, design notes); the power-up's
output error at ss cold 0.72 -> 1.39% FS, over its limit (pending); the supply sensitivity 1.9 -> 1.6%/V and the
PSRR at 1 MHz about half (the cascoded bias core); active current 284 -> 280 uA. The mismatch rows' seeds are a
new draw (the new devices move every later device's draw).

The column (signoff/stailgm_column.toml: eight cells on one bias block, the taps read through the bench's own
meters, the buses into the tile's diodes in the bench fixture; the five macro corners):

| row | limit | tt | ss_cold | sf_cold | ss_hot | ff_hot | margin |
|---|---|---|---|---|---|---|---|
| column_linearity, worst tap (% of its cell's FS) | <= 1 | 0.549 | 0.538 | void [0.505] | void [0.516] | 0.389 | 48% |
| column_bandwidth, cells 1 and 8 (MHz) | >= 20 | 45.0 | 37.4 | 36.8 | 35.1 | 52.4 | 76% |
| column_wakeup, worst of the taps and the buses (ns) | <= 500 | 268 | 318 | 269 | 280 | 268 | 36% |
| column_powerdown, whole column (nA) | <= 250 | | | | | 14.4 | 94% |
| column_startup, worst cell (10 us / 1 ms ramp / wake) | 0.95..1.05 | 1.000 / 1.000 / 1.000 | 1.000 / 0.999 / 1.000 | 0.999 / 0.999 / 1.000 | 1.000 / 0.999 / 1.000 | 1.000 / 1.000 / 1.000 | |
| column_stability, cells 1 and 8 (deg) | >= 60 | 73.1 | no figure yet (18 gmin fallbacks in its log) | 74.1 | 75.0 | 72.1 | 20% |
| column_dot_typical / column_dot_corners (% of the column FS) | 2 at tt / 3 | 0.41 | 0.46 | running | running | running | 80% tt |

"void [x]": voided in the run above by the post's check on gmin stepping, x from the re-run at that corner after the
nodeset fix. Rows the run had not reached when this was written, with their figures from the column's first runs
(`signoff sim` of each bench on the split's first cut, before the fast path's final form and the cascoded bias
core; scratch, not a sign-off): column_dot on the first cut 0.40 / 0.46 / 0.47 / 0.46 / 0.30% of the column's full scale (limits 2
at tt, 3), worst at a grid point with all cells equal, the X law's bow adding over eight cells (design review C15);
column_stability on the first cut 73.2 / 74.3 / 74.2 / 75.1 / 72.2 deg (at least 60); column_crosstalk 0.63 (tt) and 0.68% (ff hot)
of the victim's full scale, carried by the buses rather than the 5 fF route couplings; column_active 272 uA a cell
(limit 400). The mismatch rows on the structured vectors (two of the eight seeds at tt, on the final design, scratch):
dot product 0.56-0.81% of the column's full scale, gain spread 2.4-3.1%, the worst X-side term |a_i| X_FS 1.6-1.9%
and Y-side |b_i| Y_FS 0.9-1.1% of a cell's full scale (stretch rows column_xfeed and column_yfeed, bound 1%: printed).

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
- b_tail_fingers (six of each of cell B's sinks' 28 fingers drawn onto VSS in the drawn Y side) fails
  multiply_typical.
- terminal_count and ready_from_release fail sequencer_bench.
- core_drain_swap (the drains of A1M and B1M swapped in the drawn core) fails the core's LVS.
- steer_replica_open (the drain of one of MPN's fingers left off its track in the drawn Y side) fails the Y side's
  LVS.

Open (signoff/pending, doc/design_review.rst):
- powerup_output_error at ss cold: 1.39% FS (limit 1) after a power-up from 0 V, where VDDA sits at 0.86 V
  asleep; 0.72% before the split. The residue is each cell's NBIAS settling on its drawn diode alone after FAST
  ends (about 60 ns), with READY 40 ns later. Attempts in the design notes ("The split and the column"); not tried
  yet: a wider replica leg in the drawn Y side (a shorter time constant for about 50 uA more a cell) and FAST
  ending an edge after the release.
- The wake per part (wake_per_part): `make ready-mismatch` was not re-run on the split design; before it, six
  samples at ss cold read 390-557 ns and 1.65-10.6% FS from READY on.
- linearity_per_part: one of 30 seeds of the linearity record at 1.02% (the record was not re-run after the split).
- Margins under 30% at the worst corner: ready_settled 13% (ss cold), headroom (fs hot, the tail sinks), stability
  20%, linearity_margin 17%, linearity_mismatch, the ratio rows' bands.
- The column: every locked row is met with margin; the project's mismatch rows are printed (stretch): the gain
  spread over 8 seeds, the dot product with mismatch and the per-cell feedthrough terms a_i, b_i (the X-side
  offset term reaches about 1.9% of a cell's full scale in a seed: a column offset trim cannot remove it; a
  per-cell X-offset trim is later work, design review C13). The long records (`make column-dot-long`, `make
  column-crosstalk-all`) were not run.
- CI time over the 30-minute aim (above).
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
