Every wake: the asleep state, the wake and the cell that sleeps alone
=====================================================================

The tile wakes the multiplier for every batch and sleeps it between batches. A wake after a sleep of any length
(60 ns or more), or after EN drops mid-wake, must meet the rows of a wake from a long sleep, per part. This is the
scheme, written before it was built and reviewed (W1-W9 and R2-W1-R2-W7 in doc/design_review.rst); the section
"After the review" at the end says what the review changed, and overrides the sections above it where they differ.
What the build changed from it is marked "built:" where it differs.

Asleep state (SLEEP high)
-------------------------

Every node of the switched rail is held, not left to leakage, so the state a wake starts from does not depend on
how long the cell slept. Today VDDA floats (0.93 V after 5 us at ss cold) and drains through the mirrors and the
core into the tails (design review R93, what-if 4).

.. list-table::
   :header-rows: 1
   :widths: 22 14 34 30

   * - node
     - asleep
     - held by
     - restored after a wake within
   * - VDDA
     - 0 V
     - NMOS switch to VSS, gate SLEEP (new)
     - 60 ns: 10 pF through about 1 kOhm is 6 time constants
   * - tails TA1-3, TB1-3 (and DP, DN through the X pairs, whose gates sit at the X common mode)
     - 0 V
     - six minimum NMOS to VSS, gate SLEEP (new)
     - a few ns
   * - QS, QSR (the quad's and replica's sources and wells)
     - 0 V
     - through the quad and replica halves into the tails and NBIAS; an NMOS reset each if a run shows them left
       over a well
     - with the tails
   * - mirror gate lines GP, GN
     - VDDA
     - PMOS to VDDA, gate SLEEP_B (new): the mirrors are off while VDDA discharges
     - with VDDA
   * - PBIAS
     - VDDA
     - PMOS from VDDA, gate PWR (new, below); MPU and MPUH (PMOS from VDD) and RHG go: no PBIAS p+ in VDD's well
       (R119), no PBIAS above VDDA while the header charges it (R113)
     - with VDDA
   * - IB, IBF
     - 0 V, then PBIAS
     - MDPD (gate SLEEP) asleep; joined to PBIAS from EN, so never above VDDA
     - —
   * - NBIAS, VCAS, FGV
     - 0 V
     - MNSL, MVSL and the fade as today
     - a few ns
   * - bias block: NCORE, FGN, PCORE
     - 0 V / 0 V / VDD
     - MNCS, MPGD, MPCS as today
     - a few ns
   * - OUTP, OUTN of the cell
     - the bus's level
     - output switches open (new): an asleep cell never joins the buses and its junctions never see them
     - —

The output clamp closes only while the cell is waking (EN high, before the release): asleep it is open.

The wake (edges counted from EN; edge n comes 20 (n - 1) to 20 n ns after EN at 50 MHz)
------------------------------------------------------------------------------------------

::

  EN↑     SLEEP↓: resets let go; trickle header on (current-limited); bias core and its fast copy on NCORE (FASTC)
  edge 4  PWR: main header on, VDDA already charged by the trickle; PBIAS released to IB; cell slices on (FAST)
  edge 7  FASTC ends: NCORE settles on the bias core alone (its fast outputs' gate line stays on the fast copy)
  edge 10 FAST ends: PBIAS settles on MPD, NBIAS on MND, six edges (about 2 time constants of NBIAS) before READY
  edge 13 the output clamp lets go
  edge 16 READY

The count stays at the specification's 16 cycles. The edges above are the plan's; the build sets them from runs
with mismatch (built: see the sequencer's parameters in rtl/stailgm_wake.sv).

What charges each bias line and what sets its final level
---------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - line
     - charged by (while its fast signal is high)
     - final level, per part
   * - NCORE
     - the bias block's eight-unit fast copy (FASTC)
     - the bias core's own diode MN1, from edge 7 (about 36 ns per time constant)
   * - IB
     - NCORE
     - NCORE through MIB (IB's absolute level sets the full scale, not the product's balance)
   * - PBIAS
     - IB and the PBIAS slices (eight units of MPD on IBF, while FAST)
     - MPD at IB; out = k X Y moves only -0.05% FS per mV of PBIAS (design notes), since MT and MPN share it
   * - NBIAS
     - the NBIAS slices (while FAST); their current from copies of the drawn replica leg rather than from IBY,
       so that their level is the drawn leg's to the slices' own matching (built: whichever the runs show closer)
     - MND, the drawn replica diode, after FAST. -3.1% FS per mV of NBIAS at ss cold: the line must be within
       0.2 mV at READY, so the slices' offset decays for six edges on MND (about 60 ns per time constant)
   * - VCAS
     - its replica leg, the line held near VSS by a fading pull-down while NBIAS comes up
     - the replica leg

What READY waits for: the count, and VDD. READY is registered on edge 16. The count starts only once VDD is
within its range: a comparator of VDD against VDD_LOGIC (VDD_LOGIC = VDD in the tile, both 1.62-1.98 V), on only
while EN is high, holds the sequencer in reset while VDD is under about 95% of VDD_LOGIC, so that with EN high
over a supply ramp the count, and READY, start once VDD is up (R115).

The header and its inrush
-------------------------

Two PMOS headers a cell. A trickle header, on from EN, sized for its saturation current: at most about 0.7 mA at
ff 1.98 V 85 C with VDDA at 0 V (the column's eight then draw 5.6 mA, the macro's one 0.7 mA, against the
project's rows of 10 and 2 mA for the largest 1 ns mean), and enough at ss 1.62 V 0 C to charge VDDA's
10 pF before edge 4 (60 ns at the earliest). The main header, the present 100 um hvt device, turns on at edge 4
with VDDA already up, so it carries the operating current with the present drop and no step. The cells' slices
start at edge 4 too, so their current does not add to the trickle's.

Both header gates are driven from VDD through a level shifter in the cell, whose outputs a PMOS with its gate on
VDD_LOGIC pulls to VDD while VDD_LOGIC is absent: the headers stay off with VDD up and VDD_LOGIC at 0 V (R98),
and no VDD-domain node drives a VDD_LOGIC drain. Supply order: either; EN low until VDD_LOGIC is valid (the
sequencer's reset). The minimum EN pulse is stated from a run (R117).

A cell that sleeps alone (the column)
-------------------------------------

The column gets a static input ON_i a cell (ports ``... Y8P Y8N ON1 ... ON8 EN CLK OUTP OUTN READY``). In the
column, kit gates at each cell make its SLEEP_i = SLEEP or not ON_i, its PWR_i, FAST_i and CLAMP_i the column's
ANDed with ON_i. An off cell is in the asleep state above while the column is awake: header off, VDDA at 0 V,
clamp open, output switches open, so it takes at most its switches' leakage from each bus (limit 1 nA) and
draws at most 250/8 nA from VDD. The bias block's IB_i into an off cell flows from MDPD's drain at VSS, not from
VDD. The macro's one cell is always on (its ON tied high inside the macro; the macro's ports do not change).

The output switches: one NMOS a side between the mirror's output cascode and the cell's output pin, gate at the
cell's ON level (VDD_LOGIC), sized so its drop at the peak output current is a few mV (the cascode takes it).

Rows
----

rewake_wakeup and rewake_ready (sleeps of 60 ns, 200 ns, 1 us and 5 us, one transient, the macro's five
corners); wakeup_mismatch and ready_mismatch (6 samples at ss cold in CI, 4 at sf cold and ff hot); the column's
column_wakeup_mismatch (3 samples at ss cold) and column_rewake (after 1 us asleep, ss cold and ff hot);
inrush_peak and column_inrush_peak (the largest 1 ns mean of I(VDD) over a wake, five corners); logic_off_current
(VDD up, VDD_LOGIC at 0, tt and ff hot); column_off_cell (an off cell's current into each bus, and the bus against
the sum of the on cells' taps, tt and ff hot). rail_junctions_switching and rail_junctions_asleep at every corner
of the macro, with PBIAS's p+ (R119) and the n+ nodes that dip under VSS (R120) added.

After the review
----------------

The review ran the plan's cases in scratch copies (doc/design_review.rst, W1-W9, R2-W1-R2-W7). What changes:

- Asleep holds are NMOS to VSS on SLEEP, not PMOS to VDDA: a PMOS with its gate at 0 V turns off once VDDA falls
  under its threshold, and PBIAS, IBF and the mirror gates then couple below VSS (W3). Held to VSS asleep: VDDA,
  the six tails, QS and QSR (their devices are off with the gates at the Y common mode: W2), PBIAS, IBF, the
  mirror gates GP and GN, NX and QF of the NBIAS slices (W7); in the bias block P2D and P2DF (W7). FGV reaches its
  asleep level within a few ns (W6). PBIAS needs no hold while VDDA rises: from EN it sits on its diodes (MPD on
  IB, the slices on IBF), a VSG under VDDA, so no PBIAS p+ is ever over VDDA.
- No output switch (W5, R2-W5, R2-W6: an NMOS or PMOS with its gate at a logic level cannot carry the column's
  current at the bus's 0.87 V with a few mV of drop, and leaks over 1 nA at ff hot). Instead the output stage's
  n-wells (MIN, MOUT, MCIN, MCOUT of both mirrors, and the cascode bias diode MCD) sit on VDD, not VDDA: a pin at
  the bus's level never forward-biases them whatever VDDA is (W4), and the body effect awake is the header's drop
  (20-40 mV). Asleep, and in an off cell, VCAS is held at VDD: the output cascodes are off with their gate a volt
  over their source, so an asleep or off cell takes only junction and sub-threshold leakage from the bus. At the
  wake VCAS is pulled down by the fade device and settles on its replica leg as today.
- The headers: the main header turns on at edge 8 (140 ns after EN at the earliest), not 4: a trickle sized for
  its ff hot inrush charges VDDA at ss cold in 110-150 ns (W1). The cells' slices start at EN, not at PWR: started
  at edge 4 the lines are 15 mV off at edge 10 (R2-W1). The trickle's current while the slices draw from VDDA is
  in the inrush row, which covers the whole wake at every corner. VDDA's 10 pF was added for the supply ramp with
  EN low (PBIAS held at VDD coupling onto a floating VDDA); with VDDA held at 0 V asleep that reason goes, so its
  size is set from the inrush and the wake rows.
- VDD_LOGIC absent: the current is in the bias block (its start-up MSP on SLEEP, its fast copy on FAST_B), not only
  the header (R2-W3). Every wake line of the bias block and the cells is taken through a small VDD-powered gate
  with a "logic absent" input (an inverter on VDD whose input is VDD_LOGIC), which forces the asleep state while
  VDD_LOGIC is under about half of VDD.
- The supply monitor holds the count in reset while VDD is under about 92% of VDD_LOGIC. It serves a tile whose
  VDD_LOGIC tracks VDD (the ports' VDD_LOGIC = VDD, both 1.62-1.98 V): the datasheet states VDD and VDD_LOGIC
  within 0.1 V of each other awake (R2-W4). It forces SLEEP with the reset, so a held wake starts from the asleep
  state (the sequencer's SLEEP is not EN but EN and VDD_OK).
- ON_i changes only while the column sleeps (EN low); a cell turned on while the column is awake gets no wake
  (R2-W7). The datasheet says so.
- The edges of FASTC's and FAST's ends are set from runs of the wake with mismatch samples at ss cold (R2-W1,
  R2-W2): the NBIAS slices' offset decays on MND after FAST, and PBIAS must have settled before the NBIAS slices
  let go. Slices whose level is set inside the cell (their current from the cell's own IB or PBIAS, not from the
  bias block's separate IBY output, whose mirror sets most of today's 2 mV) are the first choice.
- The 10 and 2 mA inrush bounds are the project's rows, not the specification's (W9).
- The n+ junction row takes SUG, SUGF, N2D, N2DF and the held nodes (W8, R120); the asleep junction row is read
  in a transient 60 ns and 5 us into a sleep, not only at the asleep operating point (W2).

Built (the wake per part): the cells' slices start at EN; the bias block takes FASTC for its fast copy (on and
joined to NCORE from EN to edge 4) and runs its fast outputs on their own line NCF, so NCORE settles on the core
alone from edge 4; the slices and the fast outputs end at edge 8, and the drawn diodes then set PBIAS (MPD, four
units of IB's 8 uA) and NBIAS (MND, the Y side's replica leg drawn twice) for eight edges before READY. The NBIAS
slices take their gates from the IBY mirror on their own line PY. Per part on the drawn cell extracted (six seeds at
ss cold and sf cold, four at ff hot, three for the column at ss cold) every wake is within 500 ns and READY's error
within 1% (design notes, the seventh round on the drawn cell; the CI run the README names).


Built: the asleep state
-----------------------

- xschem/stailgm_sleep.sch holds the cell's rail on SLEEP: VDDA on a slow NMOS switch to VSS (W=0.42 L=1, so QS
  and QSR follow it down through MT and MPN), the six tails, PBIAS and IBF to VSS; QS and QSR have their own resets
  inside the drawn Y side (MQSH, MQRH on its SLEEP pin: the asleep state's third round in the design notes); the mirror gates to VDDA through NMOS passes on SLEEP, not to VSS:
  held at VSS the mirrors recharged the tails at a wake from VDDA's asleep level (27-32% FS at ss cold, design
  notes, the asleep state).
- VCAS held at VDD (MVSH); the fade's pull-down switched off asleep (MVFE) and FGV reset to SLEEP (MFGU).
- In each cell kit gates on VDD_LOGIC take the wake lines through ON (or2b_1, and2_1); in the macro ON is high.
- VDDA's holder was first a PMOS diode (W=168 L=1) over MVSW, so that QS and QSR, then no nodes any hold could
  reach, stayed under VDDA; it left VDDA at 0.93 V 60 ns into a sleep at ss cold. With the Y side's own resets it
  went, and VDDA is at 0 V asleep, as the table above has it. The mirror gate passes have PMOS halves on SLEEP_B.
- The bias block: N2D, N2DF held (MN2H, MN2FH); SUG's hold widened (MSDW); SUGF clamped on NCF (MSCF).

Built: the headers, the supply and the edges
--------------------------------------------

- The edges: PWR at 4 (not 8: VDDA's capacitor is 1 pF, charged by the trickle within about 20 ns at ss cold),
  FASTC's end at 4, FAST from EN to 8, the release at 14, READY at 16. The release at 12 or 13 left a slow tail in
  some parts (design notes, the seventh round on the drawn cell).
- The trickle header hvt, two 7 um fingers at L=0.15 (it alone carries the cell, FAST on, while a supply ramp holds
  the sequencer before edge 4), with its gate falling over about 7 ns (an RC), the main header hvt W=100 from
  PWR through 40 um of poly; both gates from VDD-level kit gates that hold them off while VDD_LOGIC is absent. The
  bias block's six wake lines go through the same kind of gate.
- While the clamp is shut, hvt diodes (W=3.5 L=0.75) on each mirror gate line cap the mirrors' current, which had
  slewed fully on behind the clamp and set the column's second inrush peak.
- The supply monitor compares VDD / 2 with 0.487 VDD_LOGIC while EN is high (97%): at 96% READY read 1.03% FS off
  after a 10 us ramp at ss cold. Asleep its reference divider is open at the top, so VB rests at VSS and comes up
  after VA: each wake starts with VDD_OK high and the pair's mirror biased before the reference takes its share, and
  the count runs 16 CLK rises from EN to READY (rows ready_cycles and vdd_ok_wake, in the column and the re-wakes
  too).
- ON gates the column's lines in each cell (kit gates on VDD_LOGIC); no output switch.
- Open (signoff/pending): none of the wake's rows.
