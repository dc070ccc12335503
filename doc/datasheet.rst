stailgm datasheet
=================

Four-quadrant analog multiplier hard macro on SKY130: two ELTP transconductors steered by a PMOS control
quad (a folded Gilbert cell), for a power-gated analog inference tile. Figures are from the transistor
schematic under ``signoff run signoff/stailgm.toml`` (run named in the README's results table); the ELTP core
is not drawn yet, so no figure is from an extracted layout.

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
  lvt pair drains need. The mirror input is level-shifted by an NMOS follower (nfet_01v8_lvt W=40 L=0.5 at
  12 uA), which puts it at 0.85-0.95 V at sf cold and 1.43-1.49 V at ff hot (simulated, headroom bench).
  This makes a local loop, compensated by 0.35 pF at the input node (phase margin 68-71 deg over the corners).
- Y side: the control quad's sources sit 1.25-1.36 V up, so Y runs at 0.15 V common mode, the quad's wells
  are at their source, and the quad tail is wide (W=115 L=1, Vdsat 0.15 V against 0.26 V of VSD at ss/sf cold).
- Tail sizing: the tail sinks are 200 um2 each at Vov 0.15 V for A/B matching (feedthrough), in the 0.25-0.38 V
  left under the lvt pairs. The quad tail is made about 10% larger than twice a sink, so the steered-off cell is off at
  Y = +-200 mV; its 2.5 kOhm source degeneration slows the quad's weak-inversion steering toward the law that
  makes the output linear in Y.
- Cascode choice: low-voltage cascodes from one weak PMOS diode (VCAS), so input and output devices of each
  mirror see the same VSD; a regular cascode does not fit under 1.58 V.
- Pairs: W=3 L=1 nfet_01v8_lvt, where the square-law compression and the short-channel expansion cancel to
  first order at tt.

Headroom at the peak current (X = Y = +200 mV), simulated
---------------------------------------------------------

Saturation margins VDS - Vdsat in mV from benches/headroom.sp (operating point, schematic):

Run: ``signoff sim signoff/stailgm.toml headroom --corner CORNER`` (benches/headroom.sp, not judged by a row).

.. list-table::
   :header-rows: 1

   * - node or device group
     - tt
     - ss_cold
     - sf_cold
     - ff_hot
   * - lvt pairs, worst (mV)
     - 541
     - 357
     - 213
     - 730
   * - tail sinks (mV)
     - 268
     - 275
     - 327
     - 241
   * - quad tail MT (mV)
     - 316
     - 126
     - 103
     - 528
   * - mirror devices MIN, MOUT, worst (mV)
     - 43
     - 10
     - 4
     - 83
   * - mirror cascodes, worst (mV)
     - 168
     - 280
     - 388
     - -11
   * - header drop (mV)
     - 12.3
     - 12.6
     - 12.4
     - 14.1
   * - mirror input nodes DP, DN (V)
     - 1.17-1.26
     - 0.95-1.05
     - 0.85-0.95
     - 1.43-1.49
   * - quad source QS (V)
     - 1.32
     - 1.35
     - 1.38
     - 1.26

At the peak current the mirror devices sit at the edge of saturation when cold (4-10 mV) and the input cascode
is 11 mV into triode at ff hot: one VCAS from a single weak diode can't centre both. This is a known weakness of
the first cut; the rows at those corners are met, but the margin is thin.

Current budget (tt, 1.8 V, 27 C)
---------------------------------

Active supply current (VDD + VDD_LOGIC, from a transient, CLK running): 377 uA against 400 uA.
Of this, the reference draws about 48 uA (its own tt simulation); the rest is the core's four tail sinks
(40 uA each at tt), the two mirror outputs, the followers (2 x 12 uA) and the cascode bias (8 uA). The split was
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
within 0.05-0.09% FS of its on-state value (row ready_settled, five corners, schematic; EN to READY 201 ns). Both edge counts are parameters of rtl/stailgm_wake.sv (RELEASE_EDGE, READY_LAG); READY stays
within the specification's 16 cycles.

Asleep, NBIAS is pulled to VSS and PBIAS to VDD by devices in VDD wells; the PBIAS diode's drain reaches
PBIAS only through an NMOS switch that is off asleep, so no p+ diffusion of a VDDA well sits on a line held at
VDD. VDDA then floats at 0.12 V (ss cold) to 0.42 V (ff hot), set by header leakage. Rows rail_junctions_asleep
and rail_junctions_switching (benches/junctions.sp) hold the largest p+ forward bias on the switched rail.

Plots
-----

Generated by doc/plots.py from the same run's bench files (schematic).

.. image:: multiply_tt.png

Transfer at the 5 x 5 grid, tt.

.. image:: linearity_corners.png

Deviation from the best-fit line over the X sweep at Y = +200 mV, five corners (ss and sf cold overlap):
compressive when cold, expansive when hot.

.. image:: wakeup.png

The output after EN rises at tt, ss cold and ff hot (first EN phase). Before the release the clamp holds the
difference to about a twentieth; the clamp opens on the 8th clock edge and READY (dotted) rises on the 10th.

Not done yet
------------

The Verilog-A model, the drawn and extracted ELTP core, the model-based sequencer bench and three of the four
planted faults stand in signoff/pending. Linearity misses the specification's 1% FS when hot (see the README and
doc/design_notes.rst).
