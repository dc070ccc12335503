stailgm datasheet
=================

Four-quadrant analog multiplier hard macro on SKY130: two ELTP transconductors steered by a PMOS control
quad (a folded Gilbert cell), for a power-gated analog inference tile. Figures are from
``signoff run signoff/stailgm.toml`` (run named in the README's results table): the ELTP core is drawn and
simulated extracted (capacitance), the other blocks are transistor schematics with junction areas and
estimated wire loads, and the model rows are from the Verilog-A model. Each figure below says which.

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
     - 1.10 V +- 100 mV each
     - each sees 86 kOhm across through the averaging network; driven from 1 kOhm a side
   * - YP, YN
     - in
     - 0.15 V +- 100 mV each
     - PMOS quad gates; driven from 1 kOhm a side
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
     - registered; rises two clock edges after the clamp opens, with the output settled (row ready_settled)

What changed from the original and why
--------------------------------------

The paper's multiplier ran from +-2.5 V in 0.7 um CMOS. At 1.62 V:

- Headroom: a PMOS diode mirror input would sit at VDDA - VSG = 0.36 V at sf cold, under the 0.7 V that the
  lvt pair drains need. The mirror input is level-shifted by an NMOS follower (nfet_01v8_lvt W=80 L=0.5 at
  9-16 uA, in an isolated p-well with its body at its source, so its VGS carries no body effect). This makes a
  local loop, compensated by 0.86 pF at the input node (stability bench; figures in the README). The mirror
  devices are W=24 L=0.75 (18 um2): their VT mismatch carried most of the macro's linearity spread under
  mismatch (doc/design_notes.rst).
- Y side: the control quad's sources sit 1.25-1.36 V up, so Y runs at 0.15 V common mode, the quad's wells
  are at VDDA, and the quad tail is wide (W=104 L=0.9; the headroom table below has the quad and tail).
- Tail sizing: the tail sinks are W=100 L=4 (400 um2 each) under the lvt pairs; their worst margin over Vdsat
  is 54 mV, the strong cell's at fs hot (headroom table below). The quad tail (W=104 L=0.9) gives IP about 2.4 IT, and its 1.7 kOhm source degeneration shapes
  the quad's steering toward a Y law near linear: the 5 x 5 grid is met at every corner (README), but between its
  points the law bends by 3.0-6.5% FS from its best-fit line (stretch row y_law). The quad's full-steer
  voltage grows about 25% from 0 to 85 C, so the excess IP - 2 IT grows too: the NBIAS diode is L=2 against the
  sinks' L=4 and MT is L=0.9 against the PBIAS diode's L=1, and IT/IP falls from 0.435 to 0.379 (0.396 at 85 C
  and 1.62 V). The steered-off cell is then cut off at Y = +-200 mV at every corner, and clamps
  (pfet_01v8_lvt, gate at VSS) hold its tail node at 0.63-0.77 V, where the excess used to push the quad device
  feeding it out of saturation.
- Cascode choice: low-voltage cascodes (W=48 L=0.5), biased from a replica of the cascode leg: a resistor
  (res_high_po 0.35 x 38 um) drops IB*RB below VDDA, and a diode copy of the cascodes at their current density,
  with their body effect, hangs from it (stailgm_casbias). The mirror devices get IB*RB, which follows their
  Vdsat with the reference current; input and output devices of each mirror see the same VSD. A regular cascode
  does not fit under 1.58 V, and the earlier single weak diode left the input cascode in triode at 1.98 V hot.
- Pairs: W=3 L=2.75 nfet_01v8_lvt, sized for overdrive and for matching: the extracted core alone at fs cold reads
  0.59% FS, and at most 0.79% over 30 mismatch seeds, against 0.80% and 1.20% at W=3 L=2 and about 1.7% nominal
  at W=3 L=1 (core bench; doc/design_notes.rst). Longer pairs lower the strong cell's tail node: L=3 left its sinks
  37 mV over Vdsat at fs hot, L=2.75 54 mV. The earlier reason for W=3 L=1 (square-law compression and short-channel expansion
  cancelling) was refuted by measurement: the pairs compress 1.12 times the square law at that size.

Headroom over the X sweep at Y = +200 mV, simulated
----------------------------------------------------

Row headroom (project, both macro configurations): the worst VDS - Vdsat of every signal-path device of both
sides, pairs (from a replica of the schematic core at the extracted pairs' terminal voltages), tail sinks, quad
and its tail, mirrors, cascodes and followers, over X = -200..+200 mV, from benches/headroom.sp in the run named
in the README. Limit 50 mV. A pair device under 10 nA is off (the steered-off cell at Y = +200 mV, whose tail
node rises with no current) and is left out. From the clean-clone CI run named in the README (schematic top
level, core extracted):

.. list-table::
   :header-rows: 1

   * - corner
     - tt
     - ss_cold
     - sf_cold
     - fs_cold
     - ss_hot
     - ff_hot
     - fs_hot
   * - worst margin (mV)
     - 86
     - 68
     - 70
     - 68
     - 96
     - 102
     - 54
   * - worst device
     - mirror MIN
     - mirror MIN
     - mirror MIN
     - mirror MIN
     - mirror MIN
     - mirror MIN
     - tail sink (strong cell)
   * - mirror MIN / cascode MCIN / tail sinks / quad (mV)
     - 86 / 291 / 129 / 238
     - 68 / 336 / 137 / 87
     - 70 / 425 / 188 / 70
     - 68 / 269 / 141 / 143
     - 96 / 206 / 107 / 127
     - 102 / 210 / 107 / 312
     - 100 / 120 / 54 / 340

The split between MIN and MCIN is set by IB*RB, which grows 1.6 times from cold to hot against Vdsat's 1.33: the
cold mirror devices and the hot cascodes are the two ends. A review found 34-38 mV at ff and fs, 0 C, 1.62 V,
corners that no configuration runs (doc/design_review.rst, V3), with the mirror devices at W=16 L=0.5 and the pairs
at L=2. The strong cell's sinks at fs hot carry 47 uA under pairs whose VGS grows with their overdrive (L=2.75).

Current budget (tt, 1.8 V, 27 C)
---------------------------------

Active supply current (VDD + VDD_LOGIC, from a transient, CLK running): 345 uA against 400 uA.
Of this, the reference draws about 48 uA (its own tt simulation); the rest is the core's four tail sinks
(38 uA each at tt, sink current; the strong cell's tail at X = Y = +200 mV is 29.9 uA, core bench), the two mirror outputs, the followers (2 x 12 uA) and the cascode bias (8 uA, through the replica leg). The split was
not measured in the macro.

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
     - high: bias filters charged fast
     - high
     - low
   * - edge 8 (release)
     - low
     - low
     - low: output free
     - low
   * - edge 10, 40 ns later
     - low
     - low
     - low
     - high

The wake-up row times EN to the output; READY comes 40 ns after the release, and from READY on the output is
within 0.01-0.38% FS of its on-state value (row ready_settled, five corners, core extracted; EN to READY
201 ns). Both edge counts are parameters of rtl/stailgm_wake.sv (RELEASE_EDGE, READY_LAG); READY stays
within the specification's 16 cycles.

Asleep, NBIAS is pulled to VSS and PBIAS to VDD by devices in VDD wells; the PBIAS diode's drain reaches
PBIAS only through an NMOS switch that is off asleep, so no p+ diffusion of a VDDA well sits on a line held at
VDD. VDDA then floats at 0.12 V (ss cold) to 0.42 V (ff hot), set by header leakage. Rows rail_junctions_asleep
and rail_junctions_switching (benches/junctions.sp) hold the largest p+ forward bias on the switched rail.

Plots
-----

Generated by doc/plots.py from the bench files of the earlier design (pairs W=3 L=1, CI run of commit 1e2d3ea): not remade for the present sizes.

.. image:: multiply_tt.png

Transfer at the 5 x 5 grid, tt.

.. image:: linearity_corners.png

Deviation from the best-fit line over the X sweep at Y = +200 mV, five corners (ss and sf cold overlap):
compressive when cold, expansive when hot.

.. image:: wakeup.png

The output after EN rises at tt, ss cold and ff hot (first EN phase). Before the release the clamp holds the
difference to 4-15% of full scale (its on-resistance against the column diodes); the clamp opens on the 8th
clock edge and READY (dotted, the three corners on one line) rises on the 10th.

Drawn ELTP core
---------------

layout/stailgm_eltp.tcl draws both ELTP cells and the averaging network in Magic from the kit's device
generators: 23.2 x 37.25 um (864 um2 with implant margins) with the pairs at W=3 L=2.75, 48.6 fF of extracted
wiring (DP 12.4 fF, DN 12.2 fF in all), from ``signoff extract signoff/stailgm_core.toml stailgm_eltp``.

::

           col 0   1     2     3     4     5
    row 0   dum   A1P   B1P   A1M   B1M   dum
    row 1   dum   B2M   A2M   B2P   A2P   dum
    resistor strips:  dum R1 R2 R2 R1 R2 R1 R1 R2 dum   (res_high_po_0p69, 4 x L=22.5 each)

Cells A and B form a checkerboard and each is a cross-coupled quad: each cell's DP-side and DN-side devices sit
point-symmetric about the array centre, so a linear gradient in x or y gives neither cell an offset, and A and B
have equal first and second moments in x and y. Not cancelled: A and B's xy moments are opposite, and
within a cell the x^2 term of a quadratic gradient (the script's opening comment has the arithmetic). R1 and R2
have equal first and second moments. The dummies are in the schematic too (four pair devices, two resistor
strips, every pin on VSS); a VSS tap ring runs round both blocks. signoff/stailgm_core.toml (kind analog) holds
it to the kit's DRC (KLayout deck and Magic's full rules), to netgen LVS (16 devices, 9 ports), and to its rows
on the core alone (core_linearity, and core_linearity_mismatch with 30 fixed seeds at tt and fs cold;
benches/core.sp: the macro's own bias and steering around one core at X = Y = +200 mV give the strong cell's
tail current; a second core, extracted, gets that current in cell B's tails from kit sinks, cell A's tails carry
no current, drains into the output mirrors, X swept +-200 mV):

.. list-table::
   :header-rows: 1

   * - core bench (core extracted)
     - tt
     - ss_cold
     - sf_cold
     - fs_cold
     - ff_hot
   * - core_linearity (% FS, max 1)
     - 0.43
     - 0.56
     - 0.66
     - 0.59
     - 0.29
   * - strong cell's tail at X = Y = +200 mV (uA)
     - 29.9
     - 26.9
     - 26.3
     - 25.7
     - 32.4
   * - steered-off cell's tail there (uA)
     - 0.000
     - 0.000
     - 0.000
     - 0.009
     - 0.014
   * - core_linearity_mismatch, 30 seeds (% FS, max 1)
     - 0.41-0.56
     -
     -
     - 0.55-0.79
     -

From ``signoff run signoff/stailgm_core.toml`` (figures core_tail_strong_ua, core_tail_weak_ua and
core_dev_pct_fs of benches/core.sp). The steered-off cell is cut off at every corner: its leftover is under
0.1 uA (0.5% of full scale), where the excess that grows with temperature and the tail clamps put it. The
sources of the mismatch spread are in doc/design_notes.rst.

.. image:: eltp_layout.png

The drawn core (doc/layout_png.py from build/layout/stailgm_eltp.gds): transistor array at the top, averaging
resistors below.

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
Figures from the model bench in the CI run named in the README:

.. list-table::
   :header-rows: 1

   * - model bench
     - tt
     - ss_cold
     - sf_cold
     - ss_hot
     - ff_hot
   * - full scale, model against transistors (%, within 3)
     - -0.17
     - -0.01
     - +0.01
     - -0.18
     - -0.29
   * - model grid error (% FS, max 3)
     - 0.57
     - 1.02
     - 0.57
     - 1.72
     - 0.54

The transistor reference in the model bench is the macro at X = Y = +200 mV with the drawn core extracted and
the sequencer's kit cells as ``signoff extract`` gives them. The sequencer bench (row sequencer_bench) runs the
sequencer's RTL in Icarus through ngspice's d_cosim around the model characterised at tt: five wakes (EN 5 ns,
0.5 ns and 15 ns before a clock edge, a 2 ns drop mid-count, EN on an edge) with checks of the release and
READY edges, the control outputs while counting, awake and asleep, and the product while READY is high.

Not done
--------

Not simulated: the top level's layout (it is not drawn: blocks other than the core are schematics with
estimated wire loads), noise, and mismatch beyond the rows that run it (feedthrough, core_linearity_mismatch,
linearity_mismatch) and ``make linearity-mismatch``: the grid error and the Y law are not run with mismatch.
