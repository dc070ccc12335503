stailgm datasheet
=================

Four-quadrant analog multiplier hard macro on SKY130: two three-stage ELTP transconductors steered by a PMOS
control quad (a folded Gilbert cell), for a power-gated analog inference tile. Figures are from the sign-off runs
named in the README's results table (``signoff run`` of signoff/stailgm.toml, stailgm_fs.toml, stailgm_res.toml,
stailgm_core.toml, stailgm_steer.toml and stailgm_column.toml): the ELTP core and the Y side are drawn and simulated extracted
(capacitance), the other blocks are transistor schematics with junction areas and estimated wire loads, and the
model rows are from the Verilog-A model. Each figure below says which; scratch runs are named as such.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - dir
     - level
     - note
   * - VDD
     - supply
     - 1.62-1.98 V
     - analog, gated inside by the header onto VDDA
   * - VDD_LOGIC
     - supply
     - = VDD
     - wake sequencer, always on; awake, VDD_LOGIC - VDD under about 30 mV (the supply monitor restarts the wake
       while VDD is under 97% of VDD_LOGIC); with VDD_LOGIC absent the headers and the bias block stay asleep
   * - VSS
     - ground
     - 0
     - one substrate ground
   * - XP, XN
     - in
     - common mode 1.03 V, +-100 mV each
     - each sees 22 kOhm across through the averaging string (3 x 7.36 kOhm at tt); driven from 1 kOhm a side;
       common-mode window in "Common-mode windows" below
   * - YP, YN
     - in
     - common mode 0.34 V, +-100 mV each
     - PMOS quad and replica gates; driven from 1 kOhm a side
   * - EN
     - in
     - CMOS
     - asynchronous, high = awake; must be low until VDD_LOGIC is valid (it is the sequencer's reset); a pulse
       over about 1 ns turns the trickle header on, and a full wake needs EN high through edge 16
   * - CLK
     - in
     - at most 50 MHz
     - may run while asleep: gated at the pin by EN; READY is a count of its edges, so 50 MHz is the stated
       maximum (row ready_settled at it; faster clocks in "Wake sequence")
   * - OUTP, OUTN
     - out
     - current
     - into the summing column's NMOS diodes; the output is the current difference I(OUTP) - I(OUTN), read
       by every bench through 0 V meters in series with the diodes (never the pin voltages); full scale is
       its value at X = Y = +200 mV
   * - READY
     - out
     - CMOS
     - registered; rises two clock edges after the clamp opens (edge 16, about 321 ns after EN at 50 MHz); the
       output's error from READY on is the project row ready_settled (README); low while VDD is under 97% of
       VDD_LOGIC
   * - ON1 ... ON8 (the column only)
     - in
     - CMOS, static
     - high: cell i wakes with the column; low: it stays asleep while the column wakes and leaves the buses alone;
       change it only while the column sleeps (EN low): a cell turned on while the column is awake gets no wake

What changed from the original and why
--------------------------------------

The paper's multiplier ran from +-2.5 V in 0.7 um CMOS. At 1.62 V:

- Core: each ELTP cell is the paper's three-stage cell (sec. 2.2.2): three nfet_01v8_lvt pairs W=12 L=11 on a
  three-resistor string (res_high_po_2p85, four L=15 segments each, 7.36 kOhm a resistor), so each pair sees X/3.
  With the Y identity both cells conduct at Y = full scale, and the X law then goes as 1/(Vov,A Vov,B) rather than
  1/Vov,B^2; the three-stage cell divides the cubic term by 9 where the two-stage one divides it by 4. The pairs
  are 16 times the first drawing's area at the same W/L, for the X-referred offset that sets the Y feedthrough (one
  cell's sigma 4.46 -> 1.33 mV, scratch deck); the string is wide and short because 31 kOhm against those gates
  made a 60 ns pole that held the wake-up.
- Y side: the quad is three matched halves a side in the kit's low-VT PMOS, pfet_01v8_lvt, four 3.75 x 4 um fingers a half (W/L 3.75; the
  specification names pfet_01v8 for the control devices). With pfet_01v8 the quad's source QS sits about 1.3 V over
  Y, and the overdrive that the square law needs at 0 C with the resistors high (the law bent 1.3-1.9% there at
  W=15 L=2, under about 190 mV of overdrive) leaves the quad tail no VSD at 1.62 V. The low-VT quad takes about
  0.4 V less. W/L 3.75 (from 5; the sixth round's W/L 3 left the quad tail no headroom at sf cold res low) keeps
  the quad's share of each tail clear of its sink's current at Y = full scale in every part, so no tail starves and
  the wake settles per part, and puts QS about 40 mV under W/L 3's, so the quad tail MT, at L=2, keeps its VSD over
  Vdsat at sf cold res low (row headroom; the design notes' seventh round).
- IP against IT: the NBIAS diode leg is inside the Y side, a two-thirds-scale copy of the whole quad: MPN (8 of
  the tail's 12+8 interdigitated fingers, L=2), two replica halves of eight fingers on YP and YN in a well of their own
  (so QSR follows QS at every Y), and the NBIAS diode MND, 58 unit fingers against each sink's 28 (29 per IP/3) in one
  common-centroid array. The leg is drawn twice the one-third copy it was so that NBIAS settles on twice the gm.
  IP/(3 IT) is a count of fingers drawn together plus the sinks' lower VDS: 1.052-1.061 over the macro corners
  (ratio rows), sigma 0.72% at tt and 0.81% at sf cold over 10 seeds (CI run; 0.47 and 0.54% on the draw before,
  0.64 and 0.73% before the parallel devices were merged: design notes, CI run time). MT at L=2, not 0.5: at a given current the
  VT part of a current ratio goes as 1/L (3.5% -> 0.71% in a scratch deck at L=3); L=2 rather than 3 for headroom,
  since L=1.5 left IP/(3 IT)'s spread on its bound and L=1.25 broke it (the design notes' seventh round).
- Common modes: X 1.03 V and Y 0.34 V, where the low-VT quad (its drains are the core's tails) and its tail MT
  (under VDDA) and the tail sinks share the room; the windows below are from headroom runs at their ends.
- Headroom: a PMOS diode mirror input would sit at VDDA - VSG = 0.36 V at sf cold, under the 0.7 V that the lvt
  pair drains need. The mirror input is level-shifted by an NMOS follower (nfet_01v8_lvt W=80 L=0.5, in an
  isolated p-well with its body at its source). This makes a local loop, compensated by 1.21 pF (25 x 25 um MIM)
  at the input node (rows stability, stability_corners). The mirror devices are W=24 L=0.75 (18 um2) for matching.
- Cascode choice: low-voltage cascodes (W=48 L=0.5), biased from a replica of the cascode leg: a resistor
  (res_high_po 0.35 x 40.5 um) drops IB*RB below VDDA, and a diode copy of the cascodes at their current density
  hangs from it (stailgm_casbias). A regular cascode does not fit under 1.58 V. VCAS is pulled to VSS asleep, and
  at the wake a second pull-down whose gate follows SLEEP's fall with a 147-174 ns time constant holds it near VSS
  while NBIAS comes up, then lets it go: without it VCAS went to VDDA first and came down through the cascodes'
  gates only at the release, the last line to settle before READY (design notes). At 1.62 V with slow PMOS cold
  the cascode-bias sink and the mirror devices share about 120 mV over their Vdsat.

Headroom over X at Y = -200, 0 and +200 mV, simulated
-----------------------------------------------------

Row headroom (project, all three macro configurations): the worst VDS - Vdsat of every signal-path device of
both sides over X = -200..+200 mV at each of the three Y levels (benches/headroom.sp; the drawn blocks' pairs,
sinks, quad, MT, MPN and MND from schematic replicas at the extracted blocks' terminal voltages, the bench
stopping if the replica's QS or QSR is 5 mV off the drawn block's; a pair or quad device under 10 nA is left
out). Limit 50 mV. From the clean-clone CI run named in the README, in mV:

.. list-table::
   :header-rows: 1

   * - corner
     - sinks, MND
     - quad, MT, MPN
     - pairs
     - mirror MIN/MOUT
     - cascodes, MCB
     - followers
     - replica halves (not in the row)
     - worst device
   * - tt
     - 140
     - 299
     - 451
     - 116
     - 256
     - 502
     - 130
     - mirror input MIN
   * - ss_cold
     - 151
     - 195
     - 307
     - 103
     - 80
     - 300
     - 235
     - cascode-bias sink MCB
   * - sf_cold
     - 196
     - 157
     - 175
     - 81
     - 85
     - 275
     - 338
     - mirror input MIN
   * - ss_hot
     - 116
     - 221
     - 293
     - 131
     - 102
     - 375
     - 120
     - cascode-bias sink MCB
   * - ff_hot
     - 112
     - 123
     - 589
     - 119
     - 236
     - 726
     - -19
     - tail sink MSA1
   * - fs_cold
     - 154
     - 206
     - 389
     - 114
     - 145
     - 368
     - -3
     - mirror input MIN
   * - fs_hot
     - 64
     - 110
     - 720
     - 141
     - 117
     - 748
     - -123
     - tail sink MSA1
   * - ss_hot_rl
     - 72
     - 131
     - 277
     - 100
     - 76
     - 328
     - 114
     - tail sink MSA1
   * - sf_cold_rl
     - 163
     - 89
     - 164
     - 58
     - 65
     - 240
     - 334
     - mirror input MIN

The replica halves MRA and MRB drain into NBIAS, which at ff and fs hot sits within a Vdsat of QSR: they leave
saturation there (printed, not in the row); in a scratch operating point at ff 1.98 V 85 C with Y at 0.15 V, where
they were deepest in triode, QSR sat 34 mV off QS and the ratio moved 0.0003 from its value at Y 0.45 V (ratio
rows). The cascode-bias sink and the mirror devices share one budget at 1.62 V with slow PMOS cold (RB sets the
split); the tail sinks are the limit at hot corners with the fast NMOS, where the core's tails sit lowest.

Common-mode windows (scratch headroom runs of the final design, one corner each, at the corners that limit each
side; worst group's margin in mV, limit 50):

.. list-table::
   :header-rows: 1

   * - common mode
     - ff 1.98 V 85 C res high (quad)
     - fs hot (tail sinks)
     - ss hot res low (tail sinks)
     - sf cold res low (MT, mirror)
   * - X 1.005 V (nominal - 25 mV)
     - 101
     - 45
     - 52
     -
   * - X 1.03 V, Y 0.34 V (nominal; CI run)
     - 77 (scratch)
     - 64
     - 72
     - 58
   * - X 1.055 V (nominal + 25 mV)
     - 60
     - 84
     -
     -
   * - Y 0.315 V (nominal - 25 mV)
     - 56
     -
     -
     - 58
   * - Y 0.365 V (nominal + 25 mV)
     - 105
     -
     -
     - 57

So the window that keeps the headroom row is about X 1.015-1.055 V (the tail sinks at fs hot set its low end) and
Y 0.315-0.365 V or wider: narrow, since the low-VT quad's drains are the core's tails and the sinks sit under them.

At the windows' ends (``make cm-window``: headroom and plane with the other common mode nominal, at tt and the
three corners that limit headroom; same circuits as the CI run's DC state):

.. list-table::
   :header-rows: 1

   * - end
     - tt: headroom mV / plane % FS
     - fs hot
     - ss hot res low
     - sf cold res low
   * - X 1.015 V
     - 116 / 0.84
     - 53 (tail sink) / 0.61
     - 60 / 0.90
     - 58 (mirror) / 0.81
   * - X 1.055 V
     - 116 / 0.82
     - 84 / 0.61
     - 75 (cascode-bias sink) / 0.92
     - 57 (mirror) / 0.78
   * - Y 0.315 V
     - 116 / 0.83
     - 64 / 0.58
     - 72 / 0.90
     - 58 (mirror) / 0.80
   * - Y 0.365 V
     - 116 / 0.84
     - 64 / 0.65
     - 72 / 0.91
     - 57 (mirror) / 0.80

Every end holds the headroom row (53 mV worst, 6% margin, at X's low end) and the plane (0.58-0.92% FS against 3,
and 2 at tt). The mirror's 57-58 mV at sf cold res low does not move with either common mode. Headroom runs past
the ends (the plane was not run there, no mismatch) put the limits at about X 1.012 V (tail sinks, fs hot) and
1.10 V (quad half, fs hot), Y 0.28 V (quad half, fs hot) and 0.38 V (the replica tail MPN, sf cold res low): the
stated windows are the tested ones; wider ones would need those runs of the plane.

Current budget (tt, 1.8 V, 27 C)
---------------------------------

Active supply current at the macro's own pins (VDD + VDD_LOGIC, from a transient, CLK running, X = Y = 0): 339.7
uA against 400 uA (row active_current, the CI run the README names; 290.5 uA before the seventh round: the replica
leg drawn twice and PBIAS on four units of IB); in the column 316.4 uA a cell with its share of the shared blocks
(row column_active); the column's mirror outputs in the bench fixture have their own supply (printed apart). The
quad tail carries about 73 uA and its replica two thirds of that, about 49 uA (the one-third leg's 24.5 uA,
doubled; not re-read on this circuit); the six tail sinks 23-25 uA each; IB 32 uA into the PBIAS diode; the bias
block's core, the followers and the cascode bias take the rest. The split between them was not measured in the
macro.

Asleep (benches/powerdown.sp: EN low, settled, then CLK at 50 MHz; each pin's current read as charge over the last
1 us, which must agree with the 1 us before it, and the pins' sum checked against VSS): VDD + VDD_LOGIC 15.2 nA at
ff hot (CI run of 3377de8; 5.96 nA before the asleep holds, the VDD wells, the monitor and the wake gates; the
figures that follow are an older revision's run, before the split: 5.48 nA then) and 0.40 nA at ss cold (row powerdown_current, limit 250 nA); VDD 1.39 / 0.11 nA and VDD_LOGIC 4.09 / 0.29 nA
(ff hot / ss cold); out of OUTP and OUTN into the column 13 / 1.5 pA each; CLK 0.7 pA at ff hot; EN, XP, XN, YP, YN
and READY under 0.1 pA (project rows powerdown_settled, the two windows within 2.5 nA, and powerdown_pins, the
largest other pin within 1 nA: seven asleep cells would add at most 7 nA to an awake cell's output, 0.14% of the
lowest full scale). The last revision's 6.0 nA at ff hot was a plain mean over the clock's edge spikes, 0.5 nA
high.

Wake sequence
-------------

Rising CLK edges counted from the wake request (EN and VDD_OK, the supply monitor's output: below); the first edge
after it is edge 1, and a request that meets a clock edge may add one. The edges are parameters of
rtl/stailgm_wake.sv (PWR_EDGE, FASTC_END, FAST_END, RELEASE_EDGE, READY_EDGE):

.. list-table::
   :header-rows: 1

   * - when
     - SLEEP
     - PWR
     - FASTC
     - FAST
     - CLAMP
     - READY
   * - asleep (EN low, or VDD under 97% of VDD_LOGIC)
     - high: headers off, the cell's nodes held (below)
     - low
     - low
     - low
     - high: OUTP, OUTN shorted
     - low
   * - the request rises
     - low: trickle header on, holds let go
     - low
     - high: the bias block's fast copy on NCORE
     - high: the cells' PBIAS and NBIAS slices
     - high
     - low
   * - edge 4
     - low
     - high: main header on
     - high
     - high
     - high
     - low
   * - edge 4 (FASTC's end)
     - low
     - high
     - low: NCORE on the bias core alone; the copy runs on, on its own line NCF
     - high
     - high
     - low
   * - edge 8
     - low
     - high
     - low
     - low: the copy and the slices let go; the lines on the drawn diodes
     - high
     - low
   * - edge 14 (release)
     - low
     - high
     - low
     - low
     - low: output free
     - low
   * - edge 16
     - low
     - high
     - low
     - low
     - low
     - high

The specification's 16-cycle count holds: READY is registered on edge 16, and from EN's rise to READY's the CLK
pin rises 16 times at every corner and EN phase run (rows ready_cycles and vdd_ok_wake: VDD_OK stays above 99.6% of
VDD_LOGIC after EN, so the count never restarts; the same in each wake per part, the column's and the re-wakes, rows
ready_cycles_mismatch, column_ready_cycles, rewake_cycles and their VDD_OK rows). The trickle header (pfet_01v8_hvt, two
7 um fingers at L=0.15, its gate falling over about 7 ns through an RC) charges VDDA's 1 pF from EN; the main header (hvt W=100)
turns on at edge 4 through 40 um of poly, by when VDDA is up. The bias block's fast copy is joined to NCORE from
EN to edge 4, once NCORE is up, and runs on to edge 8 on its own line NCF, which carries the cells' fast outputs, so
NCORE settles on the bias core with only its IB outputs on it; the cells' slices and the copy end on edge 8, and the
drawn diodes then set PBIAS (four units, 32 uA at tt) and NBIAS (the Y side's replica leg drawn twice) for eight edges
before READY. While the clamp is shut, two hvt diodes limit each mirror's
gate line (its current is then capped at a multiple of its follower sink's), so the mirrors do not slew fully on
behind the clamp. The wake-up is 292.6-298.6 ns after EN (row wakeup, limit 500 ns; the drawn cell extracted, the
CI run the README names), READY rises 320.6-321.5 ns after EN, and from READY on the output is within 1% FS of its
on-state value (row ready_settled: 0.16-0.74%, worst at ss cold), nominal parts. The stretch goal of 200 ns is
missed: what sets the wake node by node at ss cold is tabled in the design notes (the wake per part).

Per part (six fixed-seed samples at ss cold) the wake-up reads 295.3-312.2 ns at EN phase 3, its latest (row
wakeup_mismatch, the CI run), and READY's error 0.419-1.348% FS at EN phase 2, its worst (row ready_mismatch,
``signoff sim`` of 4270ea5): one part in six is 1.35% off at READY, not within the 1% that a nominal part meets
(0.74% at phase 2). At phase 3 the same parts read 0.055-0.694%. At sf cold and ff hot (four seeds each, ``make
ready-mismatch``) the wake-up reads 296.4-314.2 and 296.7-299.7 ns, and READY's error at phase 2 0.42-1.30% and
0.13-0.19% (one part over 1% at sf cold). The column's taps at ss cold (three seeds)
wake within 297.8-313.8 ns and READY's error reads 0.509-0.784% FS (the CI run). What is left of READY's error is the clamp's release two edges before
READY and the PBIAS and NBIAS lines' last 0.03-0.04 mV.

Every wake is like the first. Asleep (SLEEP high) every node of the switched rail is held, not left to leakage
(xschem/stailgm_sleep.sch; doc/wake_scheme.rst): VDDA on a slow NMOS switch to VSS (the quad's and the replica's
sources follow it down through MT and MPN, and have their own resets inside the drawn Y side), the six tails, PBIAS and IBF to VSS, the mirror gates to VDDA through NMOS and PMOS passes, NX and QF
of the NBIAS slices to VSS, VCAS to VDD, and in the bias block P2D, P2DF, N2D and N2DF. The output stage's n-wells
(the mirrors' four devices and the cascode bias diode) sit on VDD, so an output at the bus's level never forward
biases them whatever VDDA does. A wake after a sleep of 60 ns, 200 ns, 1 us or 5 us, or after EN drops 290 ns into a
wake for 200 ns, reads as a first wake, within 0.1% FS of it at each corner (rows rewake_ready and
rewake_short_ready, README); the minimum sleep is 60 ns. Before the resets of the quad's sources the 60 ns sleep
read 1.04% FS at ss cold, and before this revision a second wake read 33.8-40.0% FS at ss cold.

READY is a count of CLK edges, so it assumes the clock: the stated maximum is the specification's 50 MHz. Faster
clocks (``make ready-max-clock``) were recorded before this revision (1.25% FS at 55.6 MHz at ss cold) and not run
again. With the clock stopped 1 us mid-wake (tt, the design review's R116 case, a scratch run on the new headers before the asleep holds were merged, not
repeated)
FAST stays on and VDD draws 787.5 uA through the stall, READY stays low, and the wake completes when the clock
returns (READY's error 0.59%). A VDD under 97% of VDD_LOGIC while awake restarts the wake once the monitor has
responded (below); READY does not fall in a shorter dip.

Supply current over a wake
--------------------------

The largest 1 ns mean of VDD's current from EN (rows inrush_peak, limit 2 mA, and column_inrush_peak, limit 10 mA,
the project's rows; the README has every corner): the trickle header at EN and the cells' slices while FAST is on
set it. The wake draws its charge from EN to READY (wake_charge_pc) and a mean current while FAST is on
(fast_current_ua), both printed by the wakeup bench in its run log and listed in the README. Before this revision
the macro drew an 11.1 mA peak and the column 72.7 mA, 1.3 ns after EN (design review R97).

Supply order and the logic supply
---------------------------------

- VDD_LOGIC first, then VDD, or both together; EN low until VDD_LOGIC is valid (it resets the sequencer).
- VDD up with VDD_LOGIC at 0 V: both headers and the bias block's six wake lines are held asleep by VDD-powered kit
  gates with a "logic absent" input (an inverter on VDD whose input is VDD_LOGIC); VDD then draws 0.42 nA at tt and
  8.7 nA at ff hot (CI run), no junction forward (row logic_off_current, limit 1000 nA; logic_off_junctions, limit 300 mV).
  It was 101.6 uA (design review R98).
- Awake, VDD_LOGIC - VDD must stay under about 30 mV: the supply monitor (xschem/stailgm_monitor.sch, on only
  while EN is high) holds the sequencer in reset and SLEEP high while VDD is under 97% of VDD_LOGIC (97.09-97.32%
  over the five corners; its pair's 3 sigma offset is about 0.8% of that). So with EN high over a VDD ramp READY
  stays low until the output is valid: row supply_ramp_ready (0 to VDD over 10 us with VDD_LOGIC and EN up), the
  output within 1% from READY on.
- The monitor (``make monitor``, the block alone with its buffer, schematic, five corners): 10.9 uA awake at tt
  (6.8 uA of it from VDD_LOGIC), 7.9-13.6 uA over the corners; 0.026 nA asleep at tt, 0.28 nA at ff hot. Awake,
  VDD_OK falls 15.7-31.7 ns after VDD steps to 95% of VDD_LOGIC and 7.3-15.6 ns after a step to 90%. Each wake
  starts with VDD_OK high; a wake begun with VDD already under its range is held 45-81 ns after EN at 96% of
  VDD_LOGIC and 21-35 ns at 90%: until then SLEEP is low and the count may pass edge 4 (PWR), and READY stays low.
- The minimum EN pulse: any EN pulse longer than the gates' delay (about 1 ns) turns the trickle header on; the main
  header needs EN high through edge 4 (60-80 ns). A 5 ns EN glitch asleep at tt (design review R117, a scratch run before the asleep holds were merged)
  leaves READY low, and VDD's current back under 10 nA within 20 us (181 nA at 1 us, 63 nA at 3 us).
- Asleep, the X drivers still see the averaging string: 9.24 uA into XP and out of XN at X = +200 mV, ff 1.98 V
  85 C (design review R118, a scratch run before the asleep holds were merged); every other pin under 0.02 nA.

Offset, feedthrough, supply and noise
-------------------------------------

- Static offset (benches/offset.sp, X = Y = 0, tt, 30 mismatch seeds; stretch row offset_mismatch), now as % of
  out(X = Y = +200 mV) - out(0, 0): 3 sigma about the mean -42.8 / +48.1% (CI run; -44.0 / +40.3% on the draw before, -36.1 / +42.5% before the
  parallel devices were merged, -45.8 / +29.4% before the split), against a stretch goal of +-5%; zero with no mismatch. The output mirrors carry the whole common-mode drain current, about 66 uA (six sinks less the quad tail) against a 7.1 uA full
  scale, so their VT mismatch is the main term. A column that sums cells needs a per-cell offset trim at X = Y = 0
  of about +-40% of one cell's full scale; the trim is not in this macro.
- Offset left after a trim at 1.8 V 27 C (benches/offset_trim.sp, tt process, 30 seeds, each read again at 1.62
  and 1.98 V and at 0 and 85 C; stretch rows offset_after_trim and offset_after_trim_fixed, bound 1%): mean + 3
  sigma 9.62% FS (CI run; 10.45% on the draw before, 10.6% before the split), each offset against its own full scale, set by the 85 C end (full scale falls 25% there
  while out(0) falls about 4%, so the residue scales with the untrimmed offset). With a trim current that does not
  scale with full scale, (out(0) - out(0) at the trim point) / full scale: 2.23% (2.35% on the draw before, 2.23%
  before the split; the
  cascoded bias core takes most of the supply part: 0.05-0.20% over supply in four samples, against 0.05-0.79%). On the earlier draw of seeds
  (the bench's first run, before the cascode bias's three new devices): 8.78 and 1.72%, over supply alone 1.06%
  (1.19% at 1.62 V, 0.92% at 1.98 V, 0.45% at 0 C for the fixed trim). Poor: a trimmed cell does not hold 1% over temperature, because the
  offset, from the mirrors' common-mode current, does not track the product's mobility; a trim that tracks full
  scale, or a trim per temperature, is what a column needs.
- X feedthrough at Y = 0 (row feedthrough, 30 seeds, tt): 3 sigma -1.55 / +1.80% FS (CI run; -1.82 / +2.22% on the
  draw before). Y feedthrough at X = 0 (project row yfeedthrough, peak ``|out(Y) - out(0)|`` over Y, 30 seeds, tt):
  mean + 3 sigma 1.34% FS (CI run; 1.46% on the draw before); it is the X side's input
  offset times the Y slope, so the W=12 L=11 pairs set it. The plane rows assume a trim of gain, offset (c) and
  both feedthroughs (aX, bY): each seed is fitted with its own k X Y + a X + b Y + c.
- Gain against supply (benches/supply.sp, tt 27 C, VDD and VDD_LOGIC together): full scale 7.09 / 7.12 / 7.14 uA at
  1.62 / 1.8 / 1.98 V, +1.9% per volt before the split; +1.60% per volt with the cascoded bias core (stretch row
  supply_sensitivity, CI run).
- Full scale against temperature and corner (linearity bench, CI run): 6.8-7.8 uA at 0 C, 6.3 uA at tt, 4.4-4.9 uA at
  85 C:
  the product goes as the square root of the pairs' and the quad's transconductance factors, so it follows the
  mobility (its coefficient and the tile's calibration: "Scale factor over temperature and its calibration" below).
  Full scale over mismatch seeds (the plane bench's fitted product k X_FS Y_FS, CI run, 10 seeds): 6.12-6.53
  uA at tt (nominal 6.29 uA) and 7.51-8.09 uA at sf cold (nominal 7.75 uA). Sigma of a cell's full scale 0.8-2.4%
  over three draws of 10 seeds (2.03 / 2.35% at tt / sf cold in the CI run; 0.79 / 0.97% and 1.47 / 1.88% on the two
  draws before); the +-5% gain trim covers about 2 sigma of the upper figure. A column trims gain per cell or
  accepts it.
- Output noise (benches/noise.sp, tt, an estimate from ngspice .noise: there is no periodic noise analysis, and
  the sequencer is static in it): at X = Y = +200 mV 58.2 / 8.9 / 7.6 pA/sqrt(Hz) at 1 kHz / 100 kHz / 1 MHz, 32.5
  nA rms over 1 kHz - 20 MHz, a brick-wall band; at X = Y = 0 55.8 / 8.3 / 6.5 pA/sqrt(Hz), 29.4 nA rms. SNR
  against the DC full scale 46.8 dB (stretch row noise_snr). The output is not band-limited by the signal pole:
  the density is still 4.2 pA/sqrt(Hz) at 1 GHz, and over 1 kHz - 1 GHz the noise is 142.7 nA rms, SNR 34.0 dB
  (stretch row noise_snr_1g); over 1 kHz - 100 MHz 72.8 nA, 39.8 dB. The output mirrors and their cascodes give
  93% of the 1 GHz power, the ELTP core 29% and the reference 15% of the 20 MHz band's (scratch split by device).
  The band a tile sees is set by what takes the output, the column's diode node. The figures above are the
  last revision's; the split design's CI run reads SNR 47.05 dB (1 kHz - 20 MHz) and 34.01 dB (1 kHz - 1 GHz),
  and a scratch split by device gives the bias block 11% of the 20 MHz band's power (XMN1 5.9%), the output
  mirrors about 44%.
- PSRR (benches/psrr.sp: 10 mV of AC ripple on VDD behind the fixture's 0.5 Ohm grid, VDD_LOGIC steady, X = Y =
  +200 mV, awake; stretch rows psrr_1mhz, psrr_10mhz, psrr_peak, printed), differential output as % FS for 10 mV.
  The table is the last revision's run; the split design's CI run reads 0.062 / 0.112 / 0.151 / 0.092 / 0.042 at
  1 MHz, 0.215 / 0.534 / 0.523 / 0.465 / 0.065 at 10 MHz and a peak of 6.12 / 7.23 / 6.90 / 5.75 / 4.78 (tt, ss cold,
  sf cold, ss hot, ff hot): the cascoded bias core halves the 1 MHz figure, and with the bias block on a quiet
  supply (scratch) the peak stays, so it is the cell's path:

  .. list-table::
     :header-rows: 1

     * - corner
       - near DC (1 kHz), %/V
       - 1 MHz
       - 10 MHz
       - peak
       - one output alone, peak
     * - tt
       - 1.80
       - 0.107
       - 0.322
       - 6.10 at 69 MHz
       - 44 at 62 MHz
     * - ss cold
       - 4.55
       - 0.186
       - 0.652
       - 7.25 at 60 MHz
       - 35 at 54 MHz
     * - sf cold
       - 7.88
       - 0.230
       - 0.646
       - 6.92 at 56 MHz
       - 34 at 51 MHz
     * - ss hot
       - 1.01
       - 0.145
       - 0.565
       - 5.74 at 58 MHz
       - 49 at 50 MHz
     * - ff hot
       - 0.88
       - 0.071
       - 0.146
       - 4.76 at 76 MHz
       - 63 at 68 MHz

  Poor above 10 MHz. Each output alone carries a third to two thirds of full scale of ripple at its peak, which
  only the column's subtraction cancels; at X = Y = 0 the differential is 0.0017% at 1 MHz (tt). The path (a
  scratch split of the supply between the header, the reference and the clamp, and of VDDA between the blocks):
  the peak and the 10 MHz figure come through the header onto the output mirrors, whose compensation capacitor
  from IN to VSS holds IN and the gate line while VDDA moves, so MOUT's VSG carries the ripple; about half of the
  1 MHz figure comes from the reference's core on VDD. Moving that capacitor to VDDA took the peak to 0.83% at tt
  and 1.07% at ss cold, but at the wake VDDA's step then lifted IN into the core's tails while the quad tail was
  still off, past the row rail_junctions_switching's 300 mV (356 mV at ss cold): not taken in this revision
  (design notes).
- THD at the paper's 100 kHz (benches/thd_100k.sp, 300 mVpp X, Y = +200 mV, tt; stretch row thd_100k): -53.7 dBc
  (0.21%), the same as at 1 MHz (-52.9 dBc): the distortion is static, from the weak cell that still conducts at
  Y = full scale (cell B alone -59.2 dBc in the design review's run). The paper states under 0.18% at 0.5 Vpp.

Scale factor over temperature and its calibration
-------------------------------------------------

Full scale (out at X = Y = +200 mV, uA) at tt, the nominal part (``make fs-temp`` on 0e38232: benches/fs_temp.sp, the
blocks schematic with the ELTP core and the Y side extracted):

.. list-table::
   :header-rows: 1

   * - VDD
     - 0 C
     - 27 C
     - 55 C
     - 85 C
     - coefficient, %/C
   * - 1.62 V
     - 8.223
     - 7.095
     - 6.159
     - 5.352
     - -0.474
   * - 1.80 V
     - 8.258
     - 7.120
     - 6.177
     - 5.364
     - -0.477
   * - 1.98 V
     - 8.282
     - 7.136
     - 6.187
     - 5.371
     - -0.478

- Coefficient: -0.48%/C (least squares over 0-85 C, as % of the 27 C full scale); steepest between neighbouring
  temperatures -0.60%/C (0-27 C at 1.98 V). Against supply +1.60%/V at 27 C, at most +2.01%/V.
- Cause: in the square law each cell's X slope goes as sqrt(beta_n I_tail) and the quad splits IP between the cells'
  tails as sqrt(beta_p IP) times Y; with IP / (3 IT) a ratio of devices the tail currents cancel, and full scale goes
  as sqrt(beta_n beta_p), beta = mu Cox W/L: it follows the carriers' mobility (about T^-1.5, -0.50%/C at 27 C), not
  the bias. In the same run the beta multiplier's current rises +0.17%/C and two reference devices of the bench (a
  pair's and a quad finger's size, at fixed currents) give sqrt(beta_n beta_p) falling -0.43%/C (design notes, full
  scale over temperature). No bias current holds the scale, so the tile calibrates it.

Calibration (the tile's procedure; the four reads were not simulated as a sequence):

1. Read, awake with READY high, the output at the four corners of the input square, X = +-200 mV and Y = +-200 mV
   (the known products +-X_FS Y_FS). Then k_cal = (out(+,+) - out(-,+) - out(+,-) + out(-,-)) / 4 is k X_FS Y_FS,
   free of the part's offset and both feedthroughs, which the same four reads give too: c is their mean, a X_FS =
   (out(+,+) - out(-,+) + out(+,-) - out(-,-)) / 4 and b Y_FS = (out(+,+) + out(-,+) - out(+,-) - out(-,-)) / 4. The
   law's own residue at the corners (within the plane row's 0.83% of full scale at tt) stays in k_cal. On the column,
   drive every cell alike and read the buses: the column's common scale (each cell's own gain spread is a per-cell
   trim, the column's trims table below). Read each corner once the output has settled: after a Y reversal the
   column's buses take 80.9 ns (tt) and 98.4 ns (ss cold) to come within 1% (Y step, below).
2. Scale the products by k_nominal / k_cal (or set the tile's converter reference from k_cal).
3. Repeat whenever the die has moved 1.7 C since the last calibration: at the steepest -0.60%/C that keeps the scale
   within 1% of full scale (2.1 C at the mean coefficient). The supply over its whole 1.62-1.98 V range moves the
   scale at most 0.72%, so it needs no calibration of its own, but its move since the last one takes its share of
   the 1% (0.1 V, 0.2%, leaves 1.3 C). A tile with no temperature sensor calibrates at every wake, and then a batch
   must be short enough that the die moves less than that within it. The 1% is the scale's drift alone: the
   product's own error (plane row 0.83% FS at tt) adds to it, and the offset's drift over temperature (above) needs
   the offset read again too.

The bias block, the cell and the column
---------------------------------------

The macro is three blocks, each one netlist shared with the column: the bias block stailgm_bias
(xschem/stailgm_bias.sch), the cell stailgm_cell (spice/stailgm_cell.spice, with its local bias
xschem/stailgm_localbias.sch) and the sequencer. The macro stailgm is the bias block, the sequencer and one cell;
its ports and subcircuit are those of the last revision.

- Bias block, on VDD (always the supply, not a cell's gated VDDA): a PMOS-degenerated beta multiplier (K = 4)
  with an NMOS cascode on MN2 and a PMOS cascode on MP2, so its own current does not follow VDD; its start-up; a
  1 pF MIM filter on its NMOS gate line NCORE; an eight-unit copy of the core joined to NCORE while FAST; and for
  each of eight cells one current output IB (four units of MN1, about 32 uA at tt) and
  two fast outputs on FGN, NCORE's copy while FAST: IBF (8 units) and IBY (10 units). The macro uses output 1 of
  each kind and ties the other seven drains of each kind to VSS: they carry no current.
- The beta multiplier's loop (the stability bench breaks it at PCORE, MP1's diode to the gates of MP2 and MP2C, by
  Middlebrook double injection, X = Y = 0, awake; stretch row bias_loop_gain): positive feedback, abs(T) 0.540 /
  0.539 / 0.535 / 0.529 / 0.541 at 1 kHz (tt / ss cold / sf cold / ss hot / ff hot), at its largest there and halved
  by about 11-16 MHz; it has no unity crossing, so no phase margin, and its gain margin (1 / max abs(T)) is 5.35 /
  5.37 / 5.44 / 5.52 / 5.34 dB (``signoff sim`` of the stability bench on f007b5b; the bias block schematic, the core
  and the Y side extracted); at fs cold, fs hot and the two res-low corners 5.13-5.42 dB. The start-up's path runs through the same line and has no gain awake; the fast copy is
  held off in the done state (design notes, the bias block's local loops).
- The fast-current interface, a cell: IBF into the cell's PBIAS slices (8 units of its PBIAS diode, on VDDA) and IBY
  into its NBIAS slices' gate line (10 diode units on VDD), which drives 10 copies of the replica leg (MPN into MND,
  on VDD) tied to NBIAS. With FAST held high (DC, tt, the bias block and one cell: scratch deck
  build/scratch/fastop.sp, not committed) the macro draws 500 uA more from VDD than awake with FAST low: the bias
  block's fast copy, IBF and IBY, and the cell's slices; the column's eight cells were not measured. The slices are
  about 4,800 um2 of gate a cell by the schematic's sizes, most of it the NBIAS slices' copies of MND (10 x 290
  um2), drawn as the drawn diode is so that they hold NBIAS where it will be: with FAST held they sit 0.1 mV from
  the drawn level (tt; 0.09-0.19 mV over five corners before the core's cascodes). After FAST the fast outputs fade
  over about 100 ns.
- The cell: the trickle and main headers with VDDA's decoupling capacitor (1 pF, a MIM of 22 x 22 um; 10 pF
  before this revision), the local bias (PBIAS
  from IB in the diode MPD; NBIAS from PBIAS through the drawn replica leg in the Y side, so IP/(3 IT) is still a
  ratio of devices drawn together), the Y side and core (drawn), the mirrors with their four loop ports open
  (stailgm_cell_closed joins them), the cascode bias and the clamp.
- Supply dependence of IB (scratch deck, the bias block alone into a copy of MPD, 1.6-2.0 V): 13.7%/V at tt, 12-15%/V
  over corners, against 25%/V with the core uncascoded; what is left is the outputs' own drain effect (their drains
  follow VDDA through MPD). Full scale against supply (row supply_sensitivity) and the offset after a trim are in
  the README's table.

The column (spice/stailgm_column.spice): stailgm_column_cells is the bias block, the sequencer, kit buffers
(sky130_fd_sc_hd__buf_8, extracted from the kit's layout) on the six wake lines, and eight closed cells, each cell's
outputs on its own ports (OUTP1 OUTN1 ... OUTP8 OUTN8); stailgm_column joins them on two buses to OUTP and OUTN.
Ports of stailgm_column, in order: VDD VDD_LOGIC VSS X1P X1N Y1P Y1N ... X8P X8N Y8P Y8N EN CLK OUTP OUTN READY.
The column's NMOS diodes are the tile's and sit in the bench (benches/column_fixture.spice: W=32 L=1 nf=4 each, as
the macro's fixture, for eight cells' current; the buses sit at 0.79-0.84 V with every cell at X = 0, Y = +200 mV
over tt, ss cold, sf cold and ss hot, scratch operating points, against the design review's estimate of 0.80-0.88
V; row column_headroom reads the cells' output devices there). Route estimates, from the drawn cell's
outline and pins (the cells stacked at 204 um and flipped in turn): each bus a 4 um metal-3 line up the right edge,
0.03 Ohm/um and 0.2 fF/um, its taps 74 um from the diodes and then 260 and 148 um apart in turn, 0.05 fF/um between
the two buses; IB, IBF and IBY 0.1 fF/um to each cell's pins (18.5-145 fF); the wake lines 163 fF each; 5 fF from
each cell's XN and YN to the next cell's XP and YP.

Column figures (the column's sign-off in the clean-clone CI run of 6267b64, whose nominal figures are 62126b3's
to the digits shown; tt / ss cold / sf cold / ss hot / ff hot; the core and Y side extracted, the other blocks
schematic):

- Wake (row column_wakeup, every cell at X = Y = +200 mV, EN phase 3, where EN meets a clock edge and the
  release comes latest; the worst of the eight taps against each cell's own on-state output and of the buses
  against the column's): 283.0 / 313.9 / 283.2 / 287.1 / 282.7 ns (limit 500; ``make column-wake-phases`` reads
  phase 3 at 311.8 and 286.6 ns at ss cold and ss hot, before VDDA's capacitor, and its other three phases
  268-308 ns). At ss cold cell 8, farthest from the bias block and the sequencer, is the
  last.
- Bandwidth (row column_bandwidth, X of cell 1 and of cell 8 to the buses' current, worst of the two; the two
  differ by under 0.01%): 45.0 / 37.4 / 36.8 / 35.1 / 52.4 MHz (at least 20).
- Y step (``make column-ystep`` on 0e38232, tt and ss cold only, not in CI; every cell at X = +200 mV, every Y
  reversed from -200 to +200 mV at once through the fixture's 1 kOhm drivers, 0.5 ns edge): the buses 8.55 / 12.39%
  of the column's full scale off 50 ns after the step and 0.135 / 0.907% at 100 ns (tt / ss cold), within 1% from
  80.9 / 98.4 ns on; the worst tap 8.41 / 12.22% and 0.130 / 0.895% of its own full scale (design notes, the
  column's Y step).
- Linearity (row column_linearity, each tap against its own line and its own full scale, one ramp of all eight X
  inputs at Y = +200 mV): 0.55 / 0.54 / 0.51 / 0.52 / 0.39% FS (the eight taps agree to 0.0001%).
- Headroom at the buses' level (row column_headroom, cells 1 and 8's mirrors, cascodes, cascode bias and
  followers over that ramp): 113.6 / 82.7 / 81.2 / 107.7 / 113.3 mV (at least 50), the cascode bias MCB the worst
  device; the output devices 115 mV at tt.
- Power-down, the whole column asleep with CLK running (row column_powerdown, ff hot): 33.5 nA (limit 250; the
  clean-clone CI run of 3377de8, README; 14.4 nA before the asleep holds, the VDD wells, the monitor and the wake
  gates).
- Start-up (row column_startup, every cell's tail after 10 us and 1 ms supply ramps and after a wake, on the reduced
  deck): 0.999-1.000.
- Stability (row column_stability, cells 1 and 8's four mirror loops): 73.2 / 74.4 / 74.3 / 75.2 / 72.2 deg.
- The dot product (rows column_dot_typical, column_dot_corners): 0.41 / 0.46 / 0.47 / 0.46 / 0.31% of the column's
  full scale (limits 2 at tt, 3). The full scale is the buses' fitted product k sum(X_i Y_i) with every cell at
  X = Y = +200 mV, the offset left out (at tt 56.78 uA against the buses' 56.94 uA there; the tt figure 0.410%).
- The buses against their cells (row column_fs_ratio, 0.95-1.05): that full scale over the sum of the cells' own,
  each from its tap's fit: 0.9997 at tt (one nominal run of column_dot, not yet the CI run).
- Active current (row column_active, tt): 266 uA a cell, the column's supply over eight (limit 400).
- Cross-talk (row column_crosstalk, the victim at X = Y = +200 mV, the neighbour's X and Y stepped): 0.63% (tt) and
  0.67% (ff hot) of the victim's full scale, carried by the buses rather than the 5 fF route couplings.
- Mismatch on the structured vectors (8 seeds at tt, stretch rows, printed): gain spread max k_i / min k_i - 1 =
  1.9-3.7%, the dot product 0.61-1.16% of the column's full scale, the worst X-side feedthrough term ``|a_i|`` X_FS
  1.07-2.21% and Y-side ``|b_i|`` Y_FS 0.61-1.13% of a cell's full scale (CI run; on the draw before 2.1-6.6%,
  0.52-1.09%, 0.73-1.53% and 0.59-1.26%).

Accuracy budget and trims. The column's output is sum(k_i X_i Y_i + a_i X_i + b_i Y_i) + c (design review
C13-C16). Per part: k_i spreads 1.9-3.7% across the eight cells (above; sigma of a cell's full scale 0.8-2.4%
over three draws of 10 seeds of the macro's plane runs (2.03 / 2.35% at tt / sf cold in the CI run; 0.79 / 0.97%
and 1.47 / 1.88% on the two draws before); the +-5% gain trim covers about 2 sigma of the upper figure); a_i and b_i reach 1-2% of a cell's full scale, move with each cell's inputs, and no
column offset trim removes them; c is each cell's static offset summed (the macro's offset row: 3 sigma about 40%
of a cell's full scale, about 15% of the column's for eight cells) plus the tile's diode pair. Over temperature the
common gain moves with the mobility (the column's full scale in the dot-product runs: 68 uA at ss 0 C, 57 uA at tt, 41-45 uA at 85 C), and a
trimmed cell's offset returns by 9.6% of its full scale at 3 sigma (the macro's offset_after_trim row; 2.2% with
a trim current that does not scale), about 3.4% of the column's for eight cells (root-sum). Trims the column needs,
none built:

.. list-table::
   :header-rows: 1

   * - trim
     - per cell or once
     - range
     - resolution
   * - static offset c (at X = Y = 0, 27 C)
     - per cell (the offset is the mirrors', per cell) or once for the column's sum
     - +-50% of a cell's full scale per cell; +-15% of the column's once
     - 0.1% of a cell's full scale
   * - X-side offset (the b_i Y_i term)
     - per cell
     - +-3% of a cell's full scale
     - 0.1%
   * - gain k_i, on the output mirror ratio with one code for both sides (C16; a trim by IB moves k weakly)
     - per cell
     - +-5%
     - 0.25%
   * - common gain against temperature
     - once, in the tile: the calibration in "Scale factor over temperature and its calibration" (a bias current
       cannot hold it)
     - -30 / +20%
     - 0.5%


The column's wake and sleep after this revision (figures per corner in the README's column table, CI run):

- Off cells (ON_i low; row column_off_cell, tt and ff hot): an off cell is in the asleep state while the column is
  awake; its output cascodes' gate is held at VDD and their wells sit on VDD, so it takes 0.0012 nA (tt) and
  0.0037 nA (ff hot) from each bus (limit 1 nA, CI run of 3377de8), the buses reading the sum of the on cells' taps
  within 2e-5% (tt, a scratch run of the asleep state's first round, not repeated on the final circuits); the
  off cell draws 1.30 nA from VDD at ff hot (0.20 nA at tt) (row column_off_cell_vdd, limit 250/8 nA; a bench-only meter on
  cell 8's VDD). Before this revision one asleep cell on an awake column joined the buses through its shut clamp
  (-62% of the column's full scale, design review R114).
- A second wake after 1 us asleep (rows column_rewake_wakeup, column_rewake_ready, ss cold and ff hot): as a first
  wake (the column's bus was 32.6% off at its second READY before, 39.6% at ss cold in this revision's first run).
- The wake record ends 1000 ns after EN, twice the wake-up limit, so a miss is measured.
- The column's inrush (row column_inrush_peak): eight trickle headers with soft gates and the mirrors' gate-line
  limiters while the clamp is shut; before, 72.7 mA 1.3 ns after EN.
- Per part (rows column_wakeup_mismatch, column_ready_mismatch, 3 samples at ss cold): 297.8-313.8 ns and
  0.509-0.784% FS, met (the CI run the README names; 297.6-320.2 ns and 0.561-0.952% on the draw before).
- EN's phase against CLK (``make column-wake-phases`` on a55789d, nominal parts): the wake is within 283.5-315.3 ns
  and READY comes 16 CLK rises after EN at every phase and corner, but READY's error misses 1% at EN phases 1 and 2
  at the cold corners: 0.886 and 1.387% FS at ss cold, 0.697 and 1.004% at sf cold (0.37-0.57% at phases 3 and 4;
  0.10-0.33% at every phase at tt, ss hot and ff hot). Those phases release the count soonest after EN, so READY
  comes about 15 ns sooner while the column is still settling. Not mended; a tile that reads the column at READY
  with EN early in a CLK period at the cold end sees up to 1.4% (the worst tap against its own cell's full scale,
  or the buses against the column's).

Plots
-----

Generated by doc/plots.py from the bench files of the clean-clone CI run named in the README (the same
circuits as the README's run).

.. image:: multiply_tt.png

Transfer at the 5 x 5 grid, tt.

.. image:: plane_tt.png

Plane error at tt: out - (kXY + aX + bY + c) along X at each of the 17 Y levels, as % of the fitted product at
full scale (row plane, 0.83%, limit 2). The largest residue is the X law at Y = full scale, where both cells
conduct.

.. image:: y_law_corners.png

The Y law at the nine macro corners: each Y level's X slope (over the whole X sweep) less the least-squares line
through them, as % of the slope at Y = +200 mV. The row steer_law reads the same at small X (0.07-0.52% over the
nine corners).

.. image:: linearity_corners.png

Deviation from the best-fit line over the X sweep at Y = +200 mV, five corners.

.. image:: wakeup.png

The output after EN rises at tt, ss cold and ff hot (first EN phase). Before the release the clamp holds the
difference to 21-48% of full scale; the clamp opens on the 14th clock edge and READY (dotted) rises on the 16th.

Drawn ELTP core
---------------

layout/stailgm_eltp.tcl draws both three-stage cells and the averaging string in Magic from the kit's device
generators: 84.3 x 65.4 um (5549 um2) with the pairs at W=12 L=11 and the string in res_high_po_2p85; DP 65.8 fF
and DN 65.4 fF of extracted wiring (15.2 fF between them), and on the string's nets XP 43.6, X1 59.4, X2 57.9, XN
31.3 fF (XP-X2 1.6 fF against XN-X1 0.8), from ``signoff extract signoff/stailgm_core.toml stailgm_eltp`` of the
README's commit.

Three rows, row k holding pair k of both cells, the middle row shifted half a pitch with a dummy in its middle;
each cell side (A's DN and DP sides, B's DP and DN sides) has one device a row, and every side's centroid is at
the array centre (the script stops if one is not). A linear gradient gives neither cell an offset and leaves
their transconductances equal; quadratic gradients along x or y leave the transconductances equal, and the x^2
offset is the same in both cells, so it cancels at Y = 0. Not cancelled: each pair's own offset, and an xy
(saddle) gradient, which unbalances the cells (some X feedthrough) and gives them opposite output offsets. The
string is 12 strips of 15 um (R3 R2 R1 R1 R2 R3 R1 R2 R3 R3 R2 R1) between dummies: a linear gradient keeps X1
and X2 at 1/3 and 2/3. The string's path and taps are their own mirror image (XP to XN, X1 to X2), and the gate
buses run XP X1 X2 XN between VSS shields. The dummies are in the schematic too (seven devices, two strips, every
pin on VSS); a VSS tap ring runs round both blocks, with a bar between rows 1 and 2. signoff/stailgm_core.toml (kind analog) holds it to the kit's DRC (KLayout
deck and Magic's full rules), to netgen LVS (12 pair nfets and 3 resistors, the segments merged and
the shorted dummies dropped, and 11 ports), and to its rows on the core alone
(benches/core.sp: the macro's own bias and steering around one core at X = Y = +200 mV give the strong cell's
tail current; a second core, extracted, gets that current in cell B's three tails from kit sinks, cell A's tails
carry no current, drains into the output mirrors, X swept +-200 mV):

.. list-table::
   :header-rows: 1

   * - core bench (core extracted)
     - tt
     - ss_cold
     - sf_cold
     - fs_cold
     - ff_hot
   * - core_linearity (% FS, max 1)
     - 0.29
     - 0.41
     - 0.43
     - 0.45
     - 0.17
   * - strong cell's tail at X = Y = +200 mV (uA)
     - 17.8
     - 15.3
     - 15.1
     - 14.0
     - 21.0
   * - weak cell's tail there (uA)
     - 4.00
     - 2.30
     - 2.11
     - 2.73
     - 6.82
   * - core_linearity_mismatch, 30 seeds (% FS, max 1)
     - 0.25-0.36
     -
     -
     - 0.38-0.58
     -

From ``signoff run signoff/stailgm_core.toml`` (figures core_tail_strong_ua, core_tail_weak_ua and core_dev_pct_fs
of benches/core.sp). The core bench holds the weak cell off, so it judges the core alone; in the macro the weak
cell's tails carry the currents in the third line, and the macro's linearity row judges both together.

.. image:: eltp_layout.png

The drawn core (doc/layout_png.py from build/layout/stailgm_eltp.gds): transistor array at the top, averaging
string below.

Drawn Y side
------------

layout/stailgm_steer.tcl draws the quad, its tail and the tail's replica, the six tail sinks and the NBIAS diode
in Magic from the kit's device generators, every device as unit fingers: 176.0 x 87.9 um (15538 um2 by signoff's
LVS figure). The sinks and MND are seven rows of 2.5 um fingers (28 a sink, 58 for MND), each half row two
periods of a cycle of the seven devices turned one device a row with MND's second finger on a fixed place of the
period, so all seven centroids sit at the array centre, the six sinks have one rms spread (45.3 um in x) and MND
is within 0.5% of it (45.1 um); dummies at every row end and substrate tap bars under rows 2 and 5. The quad's two
rows hold the six halves (3.75 x 5 um fingers) with cell A's and cell B's sides at equal first and second moments,
the replica halves (8 fingers each) beside them in their own QSR well; MT and MPN share one row of 20 fingers,
MPN's eight where both its centroid and its second moment equal MT's. The asleep resets of QS and QSR (MQSH, MQRH,
on the SLEEP pin) sit in the substrate right of the replica's well, their drains on their nodes' m2 tracks.
signoff/stailgm_steer.toml (kind analog) holds it to the kit's DRC (KLayout deck and Magic's full rules), to
netgen LVS (the unit fingers merged into the schematic's 23 devices, the four dummy sets among them, 13 ports) and
to the locked row steer_law: the small-X slope of the macro's product at 17 Y levels against its line in Y,
0.07-0.30% at its five corners with the block and the core extracted (limit 1%; from the drawing before the sixth
round's sizes, not run again with this one). Extracted wiring (``signoff extract``): each tail 234-243 fF (82-90
fF of it to a neighbouring tail), NBIAS 672 fF, PBIAS 54 fF, YP 94 and YN 105 fF. Planted fault steer_replica_open
(one of MPN's fingers left off its drain track) fails its LVS.

.. image:: steer_layout.png

The drawn Y side (doc/layout_png.py from build/layout/stailgm_steer.gds).

Drawn clamp
-----------

layout/stailgm_clamp.tcl draws the output clamp, a transmission gate between OUTP and OUTN (nfet_01v8 on CLAMP and
pfet_01v8 on CLAMP_B, each W=10 L=0.15 as two 5 um fingers in its own tap ring), in Magic from the kit's device
generators: 7.1 x 8.0 um (56.1 um2 by signoff's LVS figure). OUTP and OUTN cross both devices on metal 2, the gates leave on metal 3 under
the rings, the rings' bars carry VSS and VDD on metal 1. It shares its drawing procedures with the other blocks
(layout/magic_lib.tcl). signoff/stailgm_steer.toml holds it to the kit's DRC (KLayout deck and Magic's full rules)
and to netgen LVS (2 devices, 6 ports); its extracted wiring is 12.7 fF. The macro and the column now simulate it
within the drawn cell extracted (the drawn cell, below); before that, with the clamp alone extracted, scratch runs read
bandwidth 45.68 and 37.86 MHz at tt and ss cold, wakeup 290.2 ns and powerdown_current 15.24 nA at ff hot (45.74,
37.91, 290.2 and 15.24 with the schematic clamp, CI run of 3377de8).

.. image:: clamp_layout.png

The drawn clamp (doc/layout_png.py from build/layout/stailgm_clamp.gds): nfet left, pfet right.

Drawn header
------------

layout/stailgm_header.tcl draws the cell's power gate: the main header MH (pfet_01v8_hvt W=100 L=0.15 as ten 10 um
fingers) and the trickle header MT (W=7, one finger), each in its own n-well and n+ tap ring on VDD: 11.0 x 12.9 um
(141.8 um2). VDD and VDDA run across both devices on metal 2, a via on every strip; MH's ten gate pads (five at each
end) join on two metal 2 bars and a metal 3 riser, MG's port; TG leaves on metal 3. signoff/stailgm_steer.toml holds it
to the kit's DRC and to netgen LVS (2 devices, 4 ports); its extracted wiring is 40.4 fF, and the extraction is of
capacitance only, so the header's drop is still the devices' own. The macro and the column now simulate it within the
drawn cell extracted (below); before that, with it and the clamp alone extracted, scratch runs read wakeup 291.4
ns at tt and 290.2 ns at ff hot, inrush_peak 0.97 and 1.30 mA, powerdown_current 15.27 nA and logic_off_current 8.75
nA at ff hot.

.. image:: header_layout.png

The drawn header (doc/layout_png.py from build/layout/stailgm_header.gds): MH left, MT right.

Drawn cascode bias, output mirror, asleep holds, local bias and the headers' drive
----------------------------------------------------------------------------------

Five more blocks of the cell are drawn in Magic from the kit's device generators and held by
signoff/stailgm_steer.toml to the kit's DRC (KLayout deck and Magic's full rules, no violation) and to netgen LVS
(every device and port matched; shorted dummies dropped). The macro and the column simulate them within the drawn
cell extracted (below); the figures below are each block's own extraction.

.. list-table::
   :header-rows: 1
   :widths: 18 22 12 12 36

   * - block
     - script
     - area (um2, signoff)
     - wiring (fF)
     - drawing
   * - cascode bias
     - layout/stailgm_casbias.tcl
     - 850.7
     - 64.9
     - RB straight along the bottom edge (no bend in the headroom budget), RFD an 18-finger snake under CFD, each
       device in its own tap ring; 9 devices, 7 ports
   * - output mirror (one of two)
     - layout/stailgm_mirror.tcl
     - 997.2
     - 324.2
     - MIN and MOUT four 6 um fingers each, rows B A A B over A B B A, centroids on the group's centre; the cascodes
       point-symmetric; MF in an isolated p-well over a deep n-well at VDDA; CC over the PMOS array; 7 devices, 9
       ports. The schematic takes the drawn finger form (MIN and MOUT nf=4, from 3: three fingers a device have no
       common centroid)
   * - asleep holds
     - layout/stailgm_sleep.tcl
     - 137.9
     - 30.7
     - the NMOS holds in one row in a p-tap ring, on one SLEEP bar; the PMOS passes in a VDDA well, the limiters in two
       VDD wells; P and N sides mirror images; 17 devices, 16 ports
   * - local bias
     - layout/stailgm_localbias.tcl
     - 11285
     - 1470.3
     - MPD's four units at the centre of its eight slice units (centroids on the row's centre), MPYF and MPNF in VDD
       wells, MQRF in its own QF well, MNNF's 290 units in eight facing row pairs on a shared NX line, CNB over part
       of them; 17 devices, 12 ports

   * - headers' drive
     - layout/stailgm_header_drive.tcl
     - 163.1
     - 23.0
     - the four kit gates in one abutted row with the kit's tap cell at each end, RTG and RMG generator snakes in one
       p-tap ring under CTG's MIM; 17 devices, 7 ports (its route estimates ctg and cmg moved to stailgm_cell, so
       that the subcircuit is what is drawn)

.. image:: mirror_layout.png

The drawn output mirror (doc/layout_png.py from build/layout/stailgm_mirror.gds).

.. image:: localbias_layout.png

The drawn local bias (doc/layout_png.py from build/layout/stailgm_localbias.gds).

Verilog-A model
---------------

model/stailgm_model.va, compiled by OpenVAF, is the macro's transfer built from its blocks' laws, with every
parameter from block simulations at the same corner (stailgm_meas/model.py, the model bench); none is fitted
at the macro output:

- steering block (reference, header and quad, loaded by the drawn core at X = +200 mV, the core by the
  output mirrors): each of the six pairs' tail current at 17 values of Y 25 mV apart, interpolated linearly
  and clipped at zero (a tail steered to nothing has a corner that a polynomial does not follow);
- ELTP block (the drawn core, extracted, one cell's three tails from kit sinks at nine levels, pair tails up
  to 1.5-2.7 times the steering's largest, drains into the output mirrors, each mirror's input topped up to
  the macro's drain current at X = Y = +200 mV less the cell's own, so the drains sit and move as the
  macro's): each cell's differential current F = g1 X + g3 X^3 + g5 X^5, each g_k a
  sum of it^(j/2), j = 1..6 (0.023-0.040% of the macro's full scale at the worst level, bound 0.5%); and the averaging network's
  input resistance;
- mirror block (mirror with its bias into the column diode): I(OUT) = m I(IN) + I0, fitted over the drain
  currents of the steering block's sweep (the range the macro uses);
- bias wake (reference and header): first-order time constants with the same 1% settling time, with the
  fast-settle path on and off (sequencer bench only).

Each pair sees X/3 of the string and takes a third of its cell's F at its own tail current, within plus or
minus its tail; the drains are cross-coupled as in the core, and the mirrors copy DP and DN into the column.
The output is I(OUTP) - I(OUTN), as in every bench. SLEEP scales the bias through the lag, and CLAMP leaves
only the outputs' common part.
Figures from the model bench in the runs named in the README:

.. list-table::
   :header-rows: 1

   * - model bench
     - tt
     - ss_cold
     - sf_cold
     - ss_hot
     - ff_hot
   * - full scale, model against transistors (%, within 3)
     - -0.03
     - -0.01
     - +0.31
     - +0.24
     - +0.40
   * - model grid error (% FS, max 3)
     - 0.44
     - 0.43
     - 0.58
     - 0.46
     - 0.33

The transistor reference in the model bench is the macro at X = Y = +200 mV with the drawn core extracted and
the sequencer's kit cells as ``signoff extract`` gives them. The sequencer bench (row sequencer_bench) runs the
sequencer's RTL in Icarus through ngspice's d_cosim around the model characterised at tt: five wakes (EN 5 ns,
0.5 ns and 15 ns before a clock edge, a 2 ns drop mid-count, EN on an edge) with checks of the release and
READY edges, the control outputs while counting, awake and asleep, and the product while READY is high.

Not done
--------

Not simulated: the top level's layout (it is not drawn: blocks other than the core and the Y side are schematics
with estimated wire loads); mismatch beyond the rows and records that run it (rows: feedthrough, Y feedthrough,
offset, offset after trim, linearity, plane and plane at the cold corners, the ratio, core_linearity, the column's
gain spread, dot product and feedthrough terms; records: ``make mismatch-hot``, ``make ready-mismatch``, ``make
linearity-mismatch``); the column's ``make column-dot-long`` was not run, ``make column-crosstalk-all`` at tt and
ff hot (README). ``make linearity-mismatch`` on the split design (30 seeds): 0.45-0.80% FS at tt and 0.41-0.69% at sf
cold, all met (before the split one seed of 30 at tt read 1.02%).

Not run: the beta multiplier's loop while FASTC joins the fast copy to it (the stability bench breaks it in the done
state only); full scale over temperature at corners other than tt and with mismatch, and the calibration's four reads
as a sequence; the column's Y step at corners other than tt and ss cold.

Not met (signoff/pending): the wake per part (three of six samples over 500 ns, all six over 1% from READY on). Poor
and stated: PSRR above 10 MHz (the cell's path: the bias block on a quiet supply leaves the 70 MHz peak), the
offset after a trim over temperature, the noise over the output's own band. Later work for the column: a per-cell
X-offset trim and gain trim (the mirror ratio, one code for both sides), a cascoded output for IB's supply
dependence, a smaller fast path.

The drawn cell
--------------

layout/stailgm_cell.tcl assembles the whole cell from the drawn blocks, placed as they are, with the eight ON gates
(kit cells in one row with taps) under VDDA's 22 x 22 um MIM, and routes between them by the script on metal 2 to
metal 4 (straight tracks, no router). Outline 301.5 x 204 um (61,500 um2), aspect 1.48. Top row: the Y side and the
local bias, the wake and bias lines and VDDA in the gap between them; a channel of metal 2 tracks at y 72-81 um with
the asleep holds under the Y side's tails and the clamp between the mirrors; bottom row: the ELTP core, the two
output mirrors (the second flipped, so that inputs and outputs meet between them), the cascode bias, the headers'
drive, the header and the ON gates. VSS straps run on the left and bottom edges and VDD on the right and top, metal
4, 3 um wide; in a column the cells stack flipped in turn so that like straps meet. OUTP and OUTN leave the
channel at x 195.8 (right of the gap's verticals) on metal 4, 5.6 um apart, and come back to metal 2 under the VDD
strap for their pins. signoff/stailgm_cell.toml holds it to the kit's DRC (KLayout deck and Magic's full
rules: no violation), netgen LVS (191 devices, 25 ports) and the LEF check (build/layout/stailgm_cell.lef from
Magic, CLASS BLOCK, pins on their own metal, the rest obstruction), and runs the specification's rows on it
extracted (the table below). The macro, its fs and res-low configurations and the column simulate this cell
extracted: signoff's flat extraction with wiring capacitance, its 994 fingers merged into 166 instances
(layout/merge_fingers.py; the merged and unmerged netlists read the same to six digits on the two benches compared,
cell_active at tt and cell_linearity at ss cold). Around it the
bias block and the supply monitor are schematics and the sequencer is its kit cells extracted; the macro's top
level and the column's buses keep their route estimates (the column's from this outline and these pins).

.. list-table:: Pins (x from the left edge, y from the bottom, um)
   :header-rows: 1

   * - edge
     - pins
     - metal
     - y
   * - left
     - XN, XP
     - m3
     - 26.3, 28.3
   * - left
     - YN, YP
     - m3
     - 184.0, 185.5
   * - left
     - VSS (strap)
     - m4
     - x 0-3
   * - right
     - GPF, GNF (the mirrors' loop ports)
     - m2
     - 4.0, 4.6
   * - right
     - VDD_LOGIC
     - m3
     - 33.2
   * - right
     - ON, CLAMP_B, CLAMP, FAST_B, FAST, PWR_B, PWR, SLEEP_B, SLEEP
     - m3
     - 38.0 to 44.4, every 0.8
   * - right
     - OUTP, OUTN
     - m2
     - 74.15, 75.25
   * - right
     - GPM, GNM
     - m3
     - 79.9, 80.6
   * - right
     - IB, IBY, IBF
     - m3
     - 183.48, 185.48, 187.43
   * - right
     - VDD (strap)
     - m4
     - x 298.5-301.5

.. image:: cell_layout.png

The drawn cell (doc/layout_png.py from build/layout/stailgm_cell.gds).

.. list-table:: The drawn cell's rows (signoff/stailgm_cell.toml; the cell extracted, the CI run the README names)
   :header-rows: 1

   * - row
     - limit
     - unit
     - tt
     - ss_cold
     - sf_cold
     - ss_hot
     - ff_hot
   * - cell_linearity
     - <= 1
     - % FS
     - 0.5592
     - 0.6023
     - 0.5773
     - 0.5194
     - 0.3863
   * - cell_bandwidth
     - >= 20
     - MHz
     - 45.39
     - 37.96
     - 37.31
     - 35.77
     - 52.45
   * - cell_wakeup
     - <= 500
     - ns
     - 292.6
     - 295.9
     - 296
     - 296.4
     - 298.6
   * - cell_ready_cycles
     - <= 16
     - CLK rises
     - 16
     - 16
     - 16
     - 16
     - 16
   * - cell_vdd_ok_wake
     - >= 90
     - % VDD_LOGIC
     - 99.78
     - 99.74
     - 99.69
     - 99.77
     - 99.8
   * - cell_powerdown
     - <= 250
     - nA
     - 
     - 
     - 
     - 
     - 16.16
   * - cell_active
     - <= 400
     - uA
     - 339.7
     - 
     - 
     - 
     - 
   * - cell_thd
     - <= -40
     - dBc
     - -53.04
     - 
     - 
     - 
     - 
   * - cell_multiply_typical
     - <= 2
     - % FS
     - 0.499
     - 
     - 
     - 
     - 
   * - cell_multiply_corners
     - <= 3
     - % FS
     - 0.499
     - 0.561
     - 0.5661
     - 0.4656
     - 0.3618
   * - cell_stability
     - >= 60
     - deg
     - 68.6
     - 69.9
     - 69.99
     - 70.62
     - 67.49
