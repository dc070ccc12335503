stailgm datasheet
=================

Four-quadrant analog multiplier hard macro on SKY130: two three-stage ELTP transconductors steered by a PMOS
control quad (a folded Gilbert cell), for a power-gated analog inference tile. Figures are from the sign-off runs
named in the README's results table (``signoff run`` of signoff/stailgm.toml, stailgm_fs.toml, stailgm_res.toml and
stailgm_core.toml): the ELTP core is drawn and simulated extracted (capacitance), the other blocks are transistor
schematics with junction areas and estimated wire loads, and the model rows are from the Verilog-A model. Each
figure below says which.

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
     - wake sequencer, always on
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
     - asynchronous, high = awake; must be low until VDD_LOGIC is valid (it is the sequencer's reset)
   * - CLK
     - in
     - 50 MHz
     - may run while asleep: gated at the pin by EN
   * - OUTP, OUTN
     - out
     - current
     - into the summing column's NMOS diodes; the output is the current difference I(OUTP) - I(OUTN), read
       by every bench through 0 V meters in series with the diodes (never the pin voltages); full scale is
       its value at X = Y = +200 mV
   * - READY
     - out
     - CMOS
     - registered; rises two clock edges after the clamp opens (edge 16, about 321 ns after EN); the output's
       error from READY on is the project row ready_settled, missed at ss and sf cold in this revision (1.2-1.3%
       FS against 1%; README, open items)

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
- Y side: the quad is three matched halves a side in the kit's low-VT PMOS, pfet_01v8_lvt W=20 L=4 (the
  specification names pfet_01v8 for the control devices). With pfet_01v8 the quad's source QS sits about 1.3 V over
  Y, and the overdrive that the square law needs at 0 C with the resistors high (the law bent 1.3-1.9% there at
  W=15 L=2, under about 190 mV of overdrive) leaves the quad tail no VSD at 1.62 V. The low-VT quad takes about
  0.4 V less, so W/L 5 can run at the overdrive where the small-X Y law holds at every corner tried (0.08-0.32% at
  the drawn block's five, row steer_law; 0.06-0.61% over 27 scratch corners), at the cost of full scale: about
  7.6 uA at tt against 10.6 uA in the last revision.
- IP against IT: the NBIAS diode leg is inside the Y side, a third-scale copy of the whole quad: MPN (4 of the
  tail's 12+4 interdigitated fingers, L=3), two replica halves on YP and YN in a well of their own (so QSR follows
  QS at every Y), and the NBIAS diode MND, 29 unit fingers against each sink's 28 in one common-centroid array.
  IP/(3 IT) is a count of fingers drawn together plus the sinks' lower VDS: 1.054-1.064 over the macro corners
  (ratio rows), sigma 0.44% at tt and 0.68% at sf cold over 10 seeds. MT at L=3, not 0.5: at a given current the
  VT part of a current ratio goes as 1/L (3.5% -> 0.71% in a scratch deck).
- Common modes: X 1.03 V and Y 0.34 V, where the low-VT quad (its drains are the core's tails) and its tail MT
  (under VDDA) and the tail sinks share the room; the windows below are from headroom runs at their ends.
- Headroom: a PMOS diode mirror input would sit at VDDA - VSG = 0.36 V at sf cold, under the 0.7 V that the lvt
  pair drains need. The mirror input is level-shifted by an NMOS follower (nfet_01v8_lvt W=80 L=0.5, in an
  isolated p-well with its body at its source). This makes a local loop, compensated by 1.21 pF (25 x 25 um MIM)
  at the input node (rows stability, stability_corners). The mirror devices are W=24 L=0.75 (18 um2) for matching.
- Cascode choice: low-voltage cascodes (W=48 L=0.5), biased from a replica of the cascode leg: a resistor
  (res_high_po 0.35 x 40.5 um) drops IB*RB below VDDA, and a diode copy of the cascodes at their current density
  hangs from it (stailgm_casbias). A regular cascode does not fit under 1.58 V. VCAS is pulled to VSS asleep. At
  1.62 V with slow PMOS cold the cascode-bias sink and the mirror devices share about 120 mV over their Vdsat.

Headroom over the X sweep at Y = +200 mV, simulated
----------------------------------------------------

Row headroom (project, all three macro configurations): the worst VDS - Vdsat of every signal-path device of
both sides over X = -200..+200 mV (benches/headroom.sp; pairs from a replica of the schematic core at the
extracted pairs' terminal voltages; a pair device under 10 nA is left out). Limit 50 mV. Schematic top level,
core extracted, from the runs named in the README:

.. list-table::
   :header-rows: 1

   * - corner
     - sinks
     - quad and MT
     - pairs
     - mirror MIN/MOUT
     - cascodes
     - followers
     - worst device
   * - tt
     - 166
     - 342
     - 378
     - 131
     - 278
     - 499
     - mirror input MIN
   * - ss_cold
     - 180
     - 157
     - 238
     - 97
     - 338
     - 302
     - mirror input MIN
   * - sf_cold
     - 229
     - 136
     - 106
     - 98
     - 429
     - 275
     - mirror input MIN
   * - ss_hot
     - 138
     - 213
     - 220
     - 142
     - 195
     - 373
     - sink MSB1
   * - ff_hot
     - 131
     - 459
     - 510
     - 167
     - 178
     - 716
     - sink MSB1
   * - fs_cold
     - 181
     - 218
     - 319
     - 100
     - 268
     - 368
     - mirror input MIN
   * - fs_hot
     - 79
     - 479
     - 642
     - 162
     - 89
     - 740
     - sink MSB1
   * - ss_hot_rl
     - 91
     - 158
     - 201
     - 111
     - 213
     - 324
     - sink MSB1
   * - sf_cold_rl
     - 193
     - 91
     - 92
     - 74
     - 446
     - 238
     - mirror input MIN

The cold mirror devices at the low resistor corner and the hot sinks are the two ends. The quad and MT keep 91
mV at sf cold res low, where the review of the margin revision found 34.9 mV.

Current budget (tt, 1.8 V, 27 C)
---------------------------------

Active supply current at the macro's own pins (VDD + VDD_LOGIC, from a transient, CLK running, X = Y = 0): 289.5
uA against 400 uA (row active_current); the column's mirror outputs in the bench fixture have their own supply
(75.7 uA, printed apart). The six tail sinks carry 24 uA each, of which the quad tail supplies 78 uA; the
reference with its NBIAS replica leg (26 uA) and the followers and cascode bias take the rest. The split was not
measured in the macro.

Wake sequence
-------------

Rising CLK edges counted from EN's rise (the first edge after EN is edge 1; an EN edge that meets a clock
edge may add one):

.. list-table::
   :header-rows: 1

   * - when
     - SLEEP
     - FAST
     - CLAMP
     - READY
   * - EN low (asleep)
     - high: header off
     - low
     - high: OUTP, OUTN shorted
     - low
   * - EN rises
     - low: header on
     - high: bias lines charged fast
     - high
     - low
   * - edge 12 (release)
     - low
     - low
     - low: output free
     - low
   * - edge 14, 40 ns later
     - low
     - low
     - low
     - high

The output is within 1% of its final value 242-243 ns after EN at the five corners (row wakeup, limit 500 ns):
that is the release edge, so the stretch goal of 200 ns is met neither by the output nor by READY (280.6-281.4 ns
after EN). From READY on the output is within 0.13-0.27% FS of its on-state value (row ready_settled). While the
clamp is shut the output difference peaks at 18% of full scale at tt, 52% at ss cold and 17% at ff hot
(clamped_peak_pct of the wakeup bench): the clamp's on-resistance against the column diodes. The release moved
from edge 8 to edge 12 in this revision: at ss cold the cascode gate line VCAS reaches its level only about 170
ns after EN, and the weak cell's tail, a small difference of IT and IP, needs the bias settled before the clamp
opens (design notes). Both edge counts are parameters of rtl/stailgm_wake.sv (RELEASE_EDGE, READY_LAG); READY
stays within the specification's 16 cycles.

Asleep, NBIAS and VCAS are pulled to VSS and PBIAS to VDD; VDDA floats at a level set by header leakage. Rows
rail_junctions_asleep and rail_junctions_switching (benches/junctions.sp) hold the largest p+ forward bias over
its well, in the VDDA wells and in the source-tied wells of the quad (QS) and of its replicas (QSR, QSRF): 0 mV
asleep, 123 mV (ss cold) and 211 mV (ff hot) over a wake and a return to sleep, against 300 mV.

Offset, supply and noise
------------------------

- Static offset (benches/offset.sp, X = Y = 0, tt, 30 mismatch seeds; stretch row offset_mismatch): 3 sigma about
  the mean -27.4 / +26.7% FS, against a stretch goal of +-5%; zero with no mismatch. The output mirrors carry the
  whole common-mode drain current, 67 uA against a 10.6 uA full scale, so their VT mismatch is the main term (the
  review of the margin revision measured the mirrors' share at 4.1 of 4.6% sigma on the earlier design). A column
  that sums cells needs a per-cell offset trim at X = Y = 0 of about +-30% of one cell's full scale, for
  instance a trimmed current into each cell's output pair; the trim itself is not in this macro.
- Gain against supply (benches/supply.sp, tt 27 C, VDD and VDD_LOGIC together): full scale 10.40 / 10.61 / 10.71
  uA at 1.62 / 1.8 / 1.98 V, +7.9% of full scale per volt. It comes from the reference, which sits on VDD with L=1
  devices and no cascodes: its current, and with it every tail, rises with VDD.
- Gain spread: full scale spreads over mismatch seeds (the core alone at tt: 12.4-15.5 uA over 30 seeds, core
  bench); a column trims gain per cell or accepts it. The plane_mismatch row fits each seed's own gain.
- Output noise (benches/noise.sp, tt, an estimate from ngspice .noise: there is no periodic noise analysis,
  and the sequencer is static in it): at X = Y = +200 mV 78.4 / 10.7 / 9.2 pA/sqrt(Hz) at 1 kHz / 100 kHz / 1 MHz,
  59.7 nA rms over 1 kHz - 20 MHz; at X = Y = 0 67.4 / 8.9 / 6.8 pA/sqrt(Hz), 30.5 nA rms. SNR against the DC full
  scale 45.0 dB (stretch row noise_snr).

Plots
-----

Generated by doc/plots.py from the bench files of the sign-off runs named in the README.

.. image:: multiply_tt.png

Transfer at the 5 x 5 grid, tt.

.. image:: plane_tt.png

Plane error at tt: out - (kXY + aX + bY + c) along X at each of the 17 Y levels, as % of full scale (row plane,
0.72% FS, limit 2).

.. image:: y_law_corners.png

The Y law at the nine macro corners: each Y level's X slope less the least-squares line through them, as % of the
slope at Y = +200 mV. The cold corners bend most near full scale, where the quad nears its full steer.

.. image:: linearity_corners.png

Deviation from the best-fit line over the X sweep at Y = +200 mV, five corners.

.. image:: wakeup.png

The output after EN rises at tt, ss cold and ff hot (first EN phase). Before the release the clamp holds the
difference to 17-52% of full scale; the clamp opens on the 12th clock edge and READY (dotted) rises on the 14th.

Drawn ELTP core
---------------

layout/stailgm_eltp.tcl draws both three-stage cells and the averaging string in Magic from the kit's device
generators: 84.3 x 65.4 um (5549 um2) with the pairs at W=12 L=11; DP 65.8 fF and DN 65.4 fF of extracted
wiring (15.2 fF between them), and on the string's nets XP 43.2, X1 58.5, X2 57.0, XN 30.8 fF, from
``signoff extract signoff/stailgm_core.toml stailgm_eltp`` (commit of this revision, not yet a CI run).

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
     - 0.42
     - 0.51
     - 0.45
     - 0.17
   * - strong cell's tail at X = Y = +200 mV (uA)
     - 20.6
     - 17.0
     - 16.5
     - 16.4
     - 25.2
   * - weak cell's tail there (uA)
     - 2.42
     - 1.22
     - 1.21
     - 1.06
     - 5.05
   * - core_linearity_mismatch, 30 seeds (% FS, max 1)
     - 0.26-0.49
     -
     -
     - 0.39-0.77
     -

From ``signoff run signoff/stailgm_core.toml`` (figures core_tail_strong_ua, core_tail_weak_ua and core_dev_pct_fs
of benches/core.sp). The core bench holds the weak cell off, so it judges the core alone; in the macro the weak
cell's tails carry the currents in the third line, and the macro's linearity row judges both together.

.. image:: eltp_layout.png

The drawn core (doc/layout_png.py from build/layout/stailgm_eltp.gds): transistor array at the top, averaging
string below.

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
  sum of it^(j/2), j = 1..5, within 0.5% of the macro's full scale at every level; and the averaging network's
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
     - -0.12
     - -0.08
     - -0.10
     - -0.10
     - +0.00
   * - model grid error (% FS, max 3)
     - 0.43
     - 1.54
     - 2.29
     - 0.38
     - 0.51

The transistor reference in the model bench is the macro at X = Y = +200 mV with the drawn core extracted and
the sequencer's kit cells as ``signoff extract`` gives them. The sequencer bench (row sequencer_bench) runs the
sequencer's RTL in Icarus through ngspice's d_cosim around the model characterised at tt: five wakes (EN 5 ns,
0.5 ns and 15 ns before a clock edge, a 2 ns drop mid-count, EN on an edge) with checks of the release and
READY edges, the control outputs while counting, awake and asleep, and the product while READY is high.

Not done
--------

Not simulated: the top level's layout (it is not drawn: blocks other than the core are schematics with
estimated wire loads); mismatch beyond the rows that run it (feedthrough, offset, linearity, plane,
core_linearity) and ``make linearity-mismatch``, which was not re-run for this revision; a column of eight cells
on one bias (design review R56).
