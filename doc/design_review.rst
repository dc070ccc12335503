Design review of the architecture: findings and what covers them
================================================================

The findings below come from the design review of the plan, held before design work; each has its failing
case, its severity (S serious, M minor), the fix taken into the plan, and the test or run that covers it in this
project. "Row" means a row of the specification run by ``signoff run signoff/stailgm.toml`` at the corners it
names.

.. list-table::
   :header-rows: 1
   :widths: 5 33 4 28 30

   * - id
     - failing case (first plan)
     - sev
     - fix
     - covered by
   * - R1
     - sf/ss cold: a pfet diode mirror input at 0.36 V, below the 0.47 V a linear lvt pair needs
     - S
     - mirror inputs level-shifted by an NMOS follower; X common mode 1.10 V
     - rows linearity, multiply_corners at sf_cold and ss_cold; IN levels in doc/datasheet.rst (headroom table,
       simulated operating points)
   * - R2
     - margins taken at X = 0; at X = Y = +200 mV the mirror carries its peak current
     - S
     - budgets at peak current; cascode bias for the peak
     - row linearity (its sweep ends at X = Y = +200 mV) at every corner
   * - R3
     - quad fully steered at 170 mV: grid error 27% FS
     - S
     - quad just fully steered at 200 mV; IP about 2 IT from one reference
     - rows multiply_typical, multiply_corners
   * - R4
     - a weak cell left with about 1 uA saturates inside the X sweep; quad overdrive drifts with temperature
     - S
     - PMOS-degenerated beta multiplier; IP made larger than 2 IT; quad source degeneration
     - rows linearity and multiply_corners at every corner. Not fully fixed: in this kit mu_p R does not track
       (overdrive +29% from 0 to 85 C); linearity is met on the extracted core with little margin at sf_cold
       and ff_hot
   * - R5
     - quad source 1.44 V leaves 0.12 V for the PMOS tail at ss cold
     - S
     - Y common mode 0.15 V, quad wells at their source, a wide tail (Vdsat 0.09 V). The wells later went to
       VDDA (junctions going to sleep, design notes); the quad and its tail keep 70-143 mV over Vdsat at the cold
       corners (headroom bench, CI run of 6317d8f; 73-149 mV with the L=2 pairs)
     - rows multiply_corners at ss_cold and sf_cold
   * - R6
     - sf moves lvt and pfet thresholds apart: the pair-drain worst case was missing
     - S
     - corner sf_cold added (five corners)
     - every row at sf_cold
   * - R7
     - wake-up tau = C/(gm(1-T)) makes a 2.2 pF filter take 470-670 ns
     - S
     - fast-settle path while not ready
     - row wakeup (and wakeup_stretch) at every corner
   * - R8
     - asleep, VDDA and bias lines float; a wake from a gmin-defined state
     - S
     - NBIAS to VSS and PMOS gate lines to VDD asleep; the wake bench starts from the asleep operating point
     - row wakeup (benches/wakeup.sp starts each transient from the EN-low operating point); row powerdown_current
   * - R9
     - an asynchronous EN adds or loses an edge
     - S
     - a count of at most 14 edges from EN; READY on edge N or N+1
     - seq/tb/tb_wake.sv (Icarus, EN at several phases); row wakeup at four EN phases
   * - R10
     - READY decoded from counter bits glitches at 0111 -> 1000
     - S
     - READY registered (the clamp from a registered release flop since R23)
     - rtl/stailgm_wake.sv; seq/tb/tb_wake.sv
   * - R11
     - power-down with the clock running: flops draw 7-9.5 uA at ff
     - S
     - CLK gated at the pin by EN (an OR-type gate: a latch clock gate itself draws 575 nA at ff hot)
     - row powerdown_current at ff_hot, CLK toggling
   * - R12
     - feedthrough 3-sigma 4.2-5.1% FS with small sinks
     - S
     - quad halves 80 um2, sinks 200 um2 at Vov 0.15 V, separate instances; wide degeneration resistors
     - row feedthrough, 30 fixed seeds
   * - R13
     - the start-up row passes a stuck-on injector and a dead start-up
     - S
     - ratio over the deck's on-state point after 10 us and 1 ms ramps (CLK low) and a wake; injector row
     - rows startup and startup_injector; planted fault startup_gate_vdda
   * - R14
     - the wake-up row passes a dead reference (flat output is "within 1%")
     - S
     - last exit from the 1% band; no figure unless final is within 3% of the on-state full scale; worst of four
       EN phases
     - row wakeup; tests/test_meas_wakeup.py
   * - R15
     - DC and AC decks leave flops metastable; a closed clamp scales the output by 0.29
     - S
     - nodeset the sequencer done; Error unless READY > 0.95 vdd_logic
     - every DC and AC deck (nodesets of the release and READY flops from seq/done_nodeset.py, and the READY
       check after each operating point)
   * - R16
     - Icarus can't load the OSDI model
     - S
     - the sequencer bench runs its RTL through d_cosim around the Verilog-A model in ngspice
     - row sequencer_bench (stailgm_meas/seqbench.py, model/decks/seq_bench.sp); planted fault terminal_count;
       the RTL bench seq/tb/tb_wake.sv also runs in make seq-bench
   * - R17
     - no faults; model_agreement can't see a circuit fault
     - S
     - row model_multiply; faults listed in the plan
     - rows model_agreement and model_multiply (model bench at every corner); planted faults startup_gate_vdda,
       b_tail_fingers (moves the model's grid error to 47-56% FS), terminal_count, ready_from_release, and
       core_drain_swap in the core's configuration (fails its LVS)
   * - R18
     - the level-shifted mirror input is a local loop
     - S
     - row stability
     - row stability (benches/stability.sp, both loops, X and Y at 0 and +-200 mV) at every corner
   * - R19
     - kit cell SPICE has no junctions: sequencer leakage reads zero
     - M
     - kit cells listed with extracted junctions
     - signoff/stailgm.toml lists each sequencer cell with parasitics = "c"; row powerdown_current
   * - R20
     - VDD_LOGIC rising with EN high leaves the flops unreset
     - M
     - port condition: EN low until VDD_LOGIC is valid
     - port table in doc/datasheet.rst; seq/tb/tb_reset.sv and tb_wake.sv start with EN low; the start-up
       ramps (EN high by the row's definition) judge only the reference, which starts in any state of the flops:
       the wake gate passes FASTC only with FAST (an unreset FASTC with FAST ended kept it from starting at ss
       cold, design notes, the supply monitor at the start of a wake)
   * - R21
     - a 1 ms ramp with the clock running is hours of simulation
     - M
     - CLK low (and no clock edge at all) in the ramp cases; THD at tt alone
     - benches/startup.sp starts CLK after the ramps end: the 1 ms ramp takes seconds

Second review of the plan
-------------------------

A second reading of the plan and the specification, with nothing simulated, gave four cases. Each was run as
the shortest bench that shows it; all four held for the plan as written.

.. list-table::
   :header-rows: 1
   :widths: 5 33 4 28 30

   * - id
     - failing case (plan)
     - sev
     - fix
     - covered by
   * - R22
     - the plan calls the output a current but writes FS as OUTP - OUTN; read as pin voltage, the square-law
       column diodes cancel the pairs' compression, and a 1.3% current error reads about 0%
     - S
     - none needed: every bench reads I(OUTP) - I(OUTN) through 0 V meters in series with the column diodes
       (benches/fixture.spice); no figure is a pin voltage. The model, when built, takes the same definition
     - benches multiply, linearity, thd, bandwidth, feedthrough, wakeup (``i(vmp) - i(vmn)``); the model
       item in signoff/pending
   * - R23
     - READY and the clamp's release come from one flop: at READY the output is still shorted, and a tile that
       samples on READY or a few clocks later takes a wrong product
     - S
     - the clamp opens and FAST ends on edge 8 (release flop); READY is registered two edges later, on edge
       10, 40 ns on, when the output has settled (edge 11 when EN meets an edge; at most 16)
     - project row ready_settled (largest output error from READY's rise to the end of the wake record, at
       most 1% FS, every corner: 0.05-0.09%); row sequencer_bench checks both edge counts and the product
       while READY is up, and the planted fault ready_from_release (READY from the release flop) must fail
       it; seq/tb/tb_wake.sv checks both edge counts
   * - R24
     - the wake bench took its final value from the record's end, so an output drifting with a slow filter
       time constant after release reads as settled
     - S
     - the 1% band is centred on the on-state operating point of the same deck, and a record that ends
       outside the band gives no figure
     - row wakeup; tests/test_meas_wakeup.py (a 2.5% drift with a 5 us time constant: no figure from a short
       record, 4.88 us from a long one)
   * - R25
     - asleep with VDDA discharged, PMOS gate lines held at VDD forward the p+ drain of a diode-connected
       PMOS in a VDDA well, lifting VDDA past the header and firing the vertical PNP
     - S
     - already in the reference: PBIAS is pulled to VDD only by devices in VDD wells, and the PBIAS diode's
       drain reaches PBIAS through an NMOS switch (MPI) that is off asleep. Asleep, VDDA sits at 0.12 V (ss
       cold) to 0.42 V (ff hot), set by header leakage. Holding the gate lines at VDDA instead was not taken:
       with no p+ diffusion of a VDDA well on PBIAS it changes nothing asleep, and the wake-up rows were met
       with the present hold
     - project row rail_junctions (largest forward bias of every p+ diffusion over its n-well on the switched
       rail, asleep, waking and going back to sleep, at most 300 mV, ff_hot and ss_cold)
   * - R31
     - review of the built macro: line_deviation_pct with its abs dropped, the last rising edge taken for the
       first, READY's limit at 17, a late READY, the asleep tolerance loosened and the EN-drop guard loosened
       each passed every test
     - S
     - a known-answer test for each
     - tests/test_meas_linearity.py (y = 1.5x - 0.3x^2: 2.708% FS), tests/test_meas_wakeup.py (EN and READY
       rising twice), tests/test_seqbench.py (READY on edge 16 passes, 17 fails; READY an edge late; asleep
       output at +-0.5% and +-1.5% FS; a release or READY within a dropped wake)
   * - R32
     - review of the built macro: the model's characterisation had no known-answer test (rin doubled, cell B's
       sign flipped, the drain current not halved, the tail from one pair, the fit guard at 4%: all passed)
     - S
     - the fits split from the deck runs (stailgm_meas/model.py: drain_point, mirror_law, cell_levels,
       eltp_laws), and characterise fed a synthetic block of known law
     - tests/test_model_characterise.py: every card parameter, the drain current handed to the ELTP deck, the
       law's residual guard, missing and garbled records; tests/test_model_va.py: the compiled model on a card
       of known law (each of the six pairs a third of its cell's F at its own tail, the drains, the clip)
   * - R33
     - review of the built macro: the model read 1.0-1.6% high at every corner: the ELTP block's drains held
       at one level, the mirror's line fitted over 5-90 uA where the macro uses 20-45 uA
     - M
     - the ELTP block's drains into the output mirrors, topped up to the macro's drain current at X = Y =
       +200 mV; the mirror's line over the drain currents of the steering block's sweep
     - rows model_agreement, model_multiply; doc/design_notes.rst (model attempts)
   * - R35
     - review of the built macro: the ELTP law's guard at 2% of the largest cell current (about 5% FS), the
       fits' real error at most 0.43% FS
     - M
     - the guard at 0.5% of the macro's full-scale drain current, from the steering block; on the three-stage
       core the ELTP block's levels reach 28-54 uA, 1.5-2.7 times the steering's largest tail, so the real
       residual is 0.03-0.23% FS (0.57-0.65% at sf cold and ff hot with levels to 0.75 V, design notes)
     - tests/test_model_characterise.py (a level 0.45% FS off its law passes, 0.55% fails)
   * - R26
     - review of the built macro: linearity 1.276% FS at fs 1.62 V 0 C and 1.075% at fs 1.98 V 85 C, corners
       the sign-off never ran
     - S
     - configuration signoff/stailgm_fs.toml (locked stailgm_fs.limits.toml: fs_cold, fs_hot) on the macro's
       own cells and benches (signoff/macro.toml, shared with signoff/stailgm.toml); pairs resized for
       overdrive (R28)
     - rows linearity, bandwidth, multiply_corners of stailgm_fs at fs_cold and fs_hot; project stretch row
       linearity_margin (0.7% FS) in both macro configurations
   * - R27
     - review of the built macro: linearity rested on the weak cell's leftover tail, whose saturating output
       cancelled the strong cell's compression; the cell alone read 1.05% tt, 1.43% sf cold
     - S
     - pairs W=3 L=1 -> W=3 L=2, then L=2.75 (R42); the core bench copies the macro's strong-cell tail current at X = Y = +200 mV
       (measured in the same deck from the macro's own bias and steering) into one cell and holds the other
       cell's tails at no current. The weak cell's leftover is removed rather than used: the excess IP - 2 IT
       grows with temperature (NBIAS diode L=2 against the sinks' L=4), so the weak cell is cut off at
       Y = +-200 mV at every corner, and tail clamps hold its tail node (design notes, attempts 17-22)
     - row core_linearity (stailgm_core, five corners); benches/core.sp prints core_tail_strong_ua and
       core_tail_weak_ua
   * - R28
     - review of the built macro: the datasheet's reason for W=3 L=1 (square-law compression and short-channel
       expansion cancel) refuted by measurement
     - S
     - the reason replaced by the measured trade of deviation against W/L at the macro's strong-cell tail
       (xschem/stailgm_eltp.sch size note, doc/design_notes.rst)
     - row core_linearity; scratch sweeps recorded in doc/design_notes.rst
   * - R29
     - review of the built macro: the mirror input cascodes in triode at 1.98 V hot; the headroom bench read
       one instance at one point
     - S
     - benches/headroom.sp reads every signal-path device of both sides over the X sweep (the extracted pairs
       through a replica of the schematic core at their terminal voltages) and names the worst; its worst
       margin is project row headroom in both macro configurations (a pair device under 10 nA, the cut-off
       cell's, is left out; a bench that finds a mirror input under 5 uA voids the run). Cascode bias
       redesigned: VCAS from a replica leg (IB through a resistor, then a diode copy of the cascodes with their
       body effect), cascodes W=16 -> 48, the input follower in an isolated p-well with its body at its
       source, and the NBIAS devices twice as wide; the mirror loop's compensation 0.35 -> 0.5 pF (0.86 pF
       with the larger mirror devices of R42)
     - row headroom at all seven macro corners; row stability (the new mirror loop)
   * - R30
     - review of the built macro: the steered-off cell said to be off at Y = +-200 mV; the tails said to
       carry 40 uA
     - S
     - the size notes and the datasheet give the strong and weak cells' tail currents from the core bench,
       at each of its corners
     - benches/core.sp (core_tail_strong_ua, core_tail_weak_ua), doc/datasheet.rst
   * - R34
     - review of the built macro: the bias wake deck loaded NBIAS with one sink
     - M
     - model/decks/bias_wake.sp loads the bias lines with the macro's own cells (header, reference, cascode
       bias, steering cell, both mirrors into the column diodes, the extracted core) and its wire loads
     - row sequencer_bench (the model's wake laws come from that deck)
   * - R36
     - review of the built macro: the reset test built the RTL at defaults that never ship
     - M
     - the RTL's parameter defaults equal the shipped ones (RELEASE_EDGE 8, READY_LAG 2); tb_reset.vvp built
       with the parameters of build/seq/seq_params.txt and rebuilt when they change
     - row sequencer_reset
   * - R37
     - review of the built macro: the reset test passed only on EN's x-to-0 edge; with EN 0 from time zero the
       outputs stayed x
     - M
     - the state flops are the kit's dfrtp_1, reset by the EN level as in the netlist; the test holds EN at 0
       from its declaration (no edge) and fails on any x or z output (the old RTL reads 3 unknown outputs)
     - row sequencer_reset
   * - R38
     - review of the built macro: the start-up row ramped with EN high, a state the macro never meets
     - M
     - benches/powerup.sp: both supplies from 0 V in 10 us with EN low and CLK running, then EN; reference,
       output after READY, and the p+ junctions at the VDDA level the ramp leaves
     - project rows powerup_iref_ratio, powerup_output_error, powerup_junctions_asleep at ss_cold and ff_hot
   * - R39
     - review of the built macro: every device with its gate on the more positive input in one row, and cell A
       outside cell B: gradients not cancelled
     - M
     - layout/stailgm_eltp.tcl redrawn: each cell a cross-coupled quad in a 2 x 4 checkerboard of A and B
       (equal first and second moments in x and y), resistor segments interleaved R1 R2 R2 R1 R2 R1 R1 R2.
       Not cancelled: A and B's xy moments (+-8.9 um2) and, within a cell, the x2 term (stated in the script)
     - stailgm_core drc and lvs; fault core_drain_swap
   * - R40
     - review of the built macro: the schematic had no dummies, so a plain netgen LVS did not match
     - M
     - four dummy pair devices and two dummy resistor strips in xschem/stailgm_eltp.sch, every pin on VSS
     - stailgm_core lvs (16 devices); a plain netgen run matched 12 against 12 uniquely
   * - R41
     - review of the built macro: the column capacitors and the sequencer-to-analog routes had no stated
       estimate
     - M
     - benches/fixture.spice states what Ccolp/Ccoln model (150 um of column line and one more macro's output,
       a two-tap column); spice/stailgm.spice adds stailgm_wires_seq (SLEEP 20 fF, the others 10-15 fF)
     - every macro bench (the estimates are in their netlists). An 8-tap column (about 350 fF) is not run
   * - R42
     - review of the built macro: with mismatch, 4 of 10 samples over 1% at tt, 7 of 10 at sf cold
     - S
     - the weak cell's share removed from the core's own row (R27); fixed-seed mismatch rows on the core and
       the macro. Where the spread comes from: ten fs-cold samples of the core bench re-run with one device
       family's mismatch at zero: the pairs' VT and the strong cell's tail current (7.5% sigma at fs cold, from
       the reference's W=4 L=1 and W=10 L=1 devices) move the core; in the macro the output mirrors' MIN/MOUT
       (pfet, 8 um2) carry most of it, a gain error that moves with the drain current (doc/design_notes.rst,
       per-device sensitivities and family and block knock-outs). Fix: pairs W=3 L=2.75 (more overdrive, 8.25
       um2), MT W=104 L=0.9 for the Y law that the longer pairs need, MIN/MOUT W=24 L=0.75 (18 um2) with
       0.86 pF compensation. The reference's devices are not upsized (their gate is on the wake-up path)
     - project rows core_linearity_mismatch (30 samples at tt and fs_cold) and linearity_mismatch (8 samples
       at tt); `make linearity-mismatch` (30 samples at tt and sf_cold), recorded in the README

Review of the revised steering and cascode bias
-----------------------------------------------

A reviewer with no part in the revision worked cases through it on a copy of the project: supplies and
temperatures between the corners, ten mismatch seeds, dense Y sweeps and what-ifs. It was given the
specification, the plan and the revision's description. Findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 5 33 4 28 30

   * - id
     - failing case
     - sev
     - fix or reason for none
     - covered by
   * - V1
     - tt, X = +200 mV, Y swept: the Y law saturates near 180 mV; out is 6.2% FS above k X Y at Y = 175-180 mV
       while the 5 x 5 grid reads 0.92% (ff hot: 5.2% against 1.25%)
     - S
     - none in this revision: no point of degeneration, excess and pair size tried bends the Y law below 3%
       at every corner (design notes, attempts 17-22 and the Y-law sweeps). The figure is now printed and
       stated in the README and the datasheet
     - project stretch row y_law (Y swept at X = +200 mV, deviation from the best-fit line: 3.0-6.5% FS with the
       L=2.75 pairs and MT W=104, 2.6-5.3% with MT W=103, 2.6-4.6% with the L=2 pairs)
   * - V2
     - tt, 10 mismatch seeds: IT/IP moves 1.35% sigma, more than the chosen point's +-2.5% window allows at 3
       sigma; grid error after an offset and feedthrough trim 1.1-4.1% FS, 2 of 10 over 3%
     - S
     - none in this revision; stated in the README. No locked row runs the grid with mismatch
     - review's runs only (not a row)
   * - V3
     - ff 0 C 1.62 V: headroom 38 mV (mirror MIN); fs 0 C 1.62 V: 34 mV; 40 C: 52 mV. No configuration runs
       these corners
     - S
     - none in this revision: the split's resistor over-tracks Vdsat (design notes); a triode replica of MIN
       is the next step
     - review's runs only; the row holds at the seven configured corners (53-101 mV with the present sizes)
   * - V4
     - ff hot, Y between 0 and 175 mV: the weak cell's clamps carry 9-937 nA and move the output by 0.16-4.5%
       FS against no clamps; 7 nA at a conducting tail of 0.372 V, not under 1 nA as the size note said
     - M
     - the size note and the design notes state the review's figures; the clamps are part of the Y law
       that row y_law reads
     - row y_law
   * - V5
     - tt, 10 seeds: static output offset at X = Y = 0 of -10.7 to +13.9% FS (sigma 8.8%), which the
       feedthrough row cancels by construction
     - M
     - MIN/MOUT went from 8 to 18 um2 for the linearity spread (R42), which should cut this offset by about
       a third; it was not measured again and no row judges it (README)
     - review's runs only (not a row)


Review of the margin revision (R43-R58)
---------------------------------------

Findings of the review of commit 0718e49 (four reviewers, own decks, corners and seeds that no configuration
names). The Y side and the core were redesigned for them (doc/design_notes.rst, "The Y side linear by
construction"). The architecture changed: the ELTP core is the paper's three-stage ELTP (three pairs a cell,
sec. 2.2.2) with six tails, and the Y steering is a strong-inversion quad without degeneration whose tail MT is
mirrored into the sinks by a replica leg in the reference (MPN, MQR, MND), so IP/(3 IT) is a device ratio. The
reason: with the identity the weak cell conducts at Y = full scale, and only a core with less cubic term keeps
the X law within 1% while it does. Figures are from the sign-off runs named in the README (core extracted,
other blocks schematic), worst over the corners that each row runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 4 31 30

   * - id
     - failing case
     - sev
     - fix or reason for none
     - covered by
   * - R43
     - out - kXY over the plane (17 Y levels) 3.6-6.2% FS; the S-shaped Y law (cut-off by an excess)
     - S
     - three-stage core; quad W=15 L=2 in strong inversion, no degeneration, wells at QS; IP/(3 IT) = 1.034 by a
       device ratio, so the weak cell conducts at Y = +-200 mV at every corner and the Y law is the square-law
       identity
     - benches/plane.sp, stailgm_meas.measure.plane_fit (tests/test_meas_plane.py); rows plane 0.72% FS at tt
       (limit 2), plane_corners 0.67-2.05% (limit 3, fs cold worst), stretch plane_margin missed at six of nine
       corners (1.28-2.05%); stretch y_law 0.23-3.0%
   * - R44
     - grid error 4.00% FS at ss 1.62 V 85 C res/cap low; the chosen MT W a knife edge
     - S
     - no resistor in the Y law (no degeneration); IP and IT from one replica leg (no tuned W)
     - configuration stailgm_res (locked): multiply_corners 0.51-0.73% FS, linearity 0.47-0.48%, bandwidth
       83-85 MHz, plane 0.67-1.32% at ss_hot_rl and sf_cold_rl
   * - R45
     - the grid with mismatch 3-11% FS raw, 0.8-5.4% after each seed's trim; IP/IT 2.03-2.21 over seeds
     - S
     - MT and MPN like devices on one gate line at equal VSD (MQR), MND like the sinks; the fit's aX, bY, c take
       each seed's offsets and feedthrough
     - row plane_mismatch, 10 seeds at tt: 0.79-1.27% FS (limit 2)
   * - R46
     - headroom 34.9 mV (quad tail) at sf 1.62 V 0 C res/cap low
     - S
     - MT W/L 388 on a low-overdrive PBIAS line; quad wells at QS (no body effect); cascode bias RB L=50
     - row headroom at all nine macro corners: 73.6 mV worst (sf_cold_rl, mirror devices), 78.7 at fs hot (sinks)
   * - R47
     - static offset at X = Y = 0: sigma 4.6% FS, mostly the output mirrors
     - M
     - not fixed: the mirrors still carry the whole common-mode drain current, now 67 uA on a 10.6 uA full scale;
       the datasheet states a per-cell offset trim
     - benches/offset.sp, stretch row offset_mismatch (30 seeds, tt): mean -+ 3 sigma -27.4 / +26.7% FS against
       +-5, missed
   * - R48
     - full scale spreads sigma 5.3% raw over seeds; local, so a shared bias does not remove it
     - M
     - stated in the datasheet; not a row
     - core bench with 30 seeds (core_fs_ua 12.4-15.5 uA at tt); row plane_mismatch takes each seed's own gain
   * - R49
     - the X law at partial Y worse than at full scale
     - M
     - judged by the plane row at all 17 levels
     - rows plane, plane_corners, plane_mismatch
   * - R50
     - the active row read the fixture's column mirror outputs too
     - M
     - the column mirror outputs have their own supply (Vcol, benches/fixture.spice); the row reads VDD and
       VDD_LOGIC only
     - row active_current 289.5 uA at tt (column supply 75.7 uA, printed apart)
   * - R51
     - gain against supply about +-1.8% FS over 1.62-1.98 V
     - M
     - stated; the reference is not changed
     - benches/supply.sp, stretch row supply_sensitivity: 10.40 / 10.61 / 10.71 uA at 1.62 / 1.8 / 1.98 V,
       +7.9% of full scale per volt
   * - R52
     - READY 200.6-201.3 ns after EN: the 200 ns stretch met by the output, not by READY
     - M
     - READY now comes later: the clamp release moved from edge 8 to 12 (design notes, wake-up), so neither the
       output nor READY meets 200 ns; the datasheet says so
     - wakeup post prints ready_delay_ns: 280.6-281.4 ns; rows wakeup 242-243 ns (limit 500), stretch
       wakeup_stretch missed, ready_settled 0.13-0.27% FS
   * - R53
     - while clamped the output peaked at 59.9% FS (ss cold), not 4-15%
     - M
     - the wakeup post prints the output's peak while the clamp is shut (clamped_peak_pct, tested); the datasheet
       quotes it
     - clamped_peak_pct 18.4% (tt), 52.0% (ss cold), 17.1% (ff hot)
   * - R54
     - stale plots, size notes and figures
     - M
     - plots remade by doc/plots.py from the sign-off run's bench files, with a map of the plane error at tt and
       the Y law at the nine corners; size notes rewritten with the cells
     - doc/plane_tt.png, doc/y_law_corners.png, doc/linearity_corners.png, doc/multiply_tt.png, doc/wakeup.png
   * - R55
     - surviving mutants of the measurement code
     - M
     - a known-answer test for each, each applied to the mutated code in a scratch copy and seen to fail there
     - tests/test_seqbench.py, tests/test_model_fit.py, tests/test_model_va.py, tests/test_meas_wakeup.py,
       tests/test_meas_thd.py
   * - R56
     - a bias shared by an 8-cell column: wake 1637 ns with 7 more cells' gate load; READY is a fixed count
     - S (column)
     - open, for the column's architecture (bias sent as a current to a local diode per cell, or a wake path
       sized for the column and a READY that waits for it); the six-tail sinks keep about the same gate area on
       NBIAS (1680 um2 against 1600)
     - not run for this revision
   * - R57
     - one ss cold mismatch seed started with FAST or the clamp on; the deck's guard voided it
     - M
     - no change of the nodesets: the on-state and DC-started decks stop with an error (which voids the run)
       when READY is low or FAST or the clamp is on, so a sample is never judged in the wrong state
     - every mismatch row's samples gave a figure in the runs named in the README (linearity 8, plane 10,
       offset 30, feedthrough 30, core 30 at each of two corners); how the sign-off counts a voided sample was
       not tested here
   * - R58
     - no noise figure in the datasheet
     - M
     - benches/noise.sp: .noise at tt (an estimate: ngspice has no periodic noise analysis), the difference of
       the output meters sensed in the bench
     - stretch row noise_snr 45.0 dB; X = Y = +200 mV: 78.4 / 10.7 / 9.2 pA/sqrt(Hz) at 1 kHz / 100 kHz / 1 MHz,
       59.7 nA rms over 1 kHz - 20 MHz; X = Y = 0: 67.4 / 8.9 / 6.8 pA/sqrt(Hz), 30.5 nA rms

Review of the Y-side revision (R59-R92)
---------------------------------------

Findings of the review of commit bd8a9f0, each with what this revision did about it. "CI run" is the clean-clone
run named in the README (figures in its results table); "scratch" runs are single benches under ``signoff sim``
recorded in doc/design_notes.rst ("The Y side per part").

.. list-table::
   :header-rows: 1
   :widths: 5 30 5 32 28

   * - id
     - failing case
     - sev
     - fix, or the reason for none
     - covered by
   * - R59
     - the plane with mismatch at the cold corners: sf cold 2.09-3.51%, fs cold 2.23-3.66% FS, 10 seeds
     - S
     - the ratio held per part (R60) and a quad whose law holds cold: pfet_01v8_lvt halves W=20 L=4 at more
       overdrive, their room made by the common modes (X 1.0 V, Y 0.3 V)
     - rows plane_mismatch_cold (sf cold in stailgm, fs cold in stailgm_fs, 10 seeds, every seed within 3%);
       CI run: sf cold 0.61-0.88%, fs cold 0.60-0.86% FS
   * - R60
     - IP/(3 IT) sigma 3.0-3.4% over seeds: MT against its 32 um2 replica in the reference
     - S
     - the replica leg moved into the Y side, a third-scale copy of the whole quad (MPN, 4 of MT's 12+4 fingers
       interdigitated, L=3; two replica halves; MND 29 of the sinks' 28 unit fingers, one common-centroid array);
       L=3 because the VT term of a current ratio goes as 1/L at a given current
     - rows ratio_mismatch_tt and ratio_mismatch_sf_cold (10 seeds, mean -+ 3 sigma within 3% of the nominal);
       CI run: 1.037-1.077 at tt, 1.032-1.078 at sf cold (sigma 0.64 and 0.73%)
   * - R61
     - the replica ran 0.12-0.15 V deeper in saturation than MT (MQR's gate at VSS)
     - M
     - the replica halves take YP and YN, so QSR follows QS at every Y; the headroom bench stops if the
       schematic replica's QS or QSR is 5 mV off the drawn block's
     - rows ratio and ratio_full_scale at every macro corner (printed); at ff hot, where the replica halves leave
       saturation (their drains at NBIAS), the ratio at X = Y = 0 moved 0.0003 between Y common modes 0.15 and 0.45 V
       (scratch)
   * - R62, R88
     - common-mode tolerance untested; the datasheet's "+-100 mV" had no run behind it
     - M
     - common modes moved to where the low-VT quad, MT and the sinks share the room (X 1.03 V, Y 0.34 V); the
       windows X 1.015-1.055 V and Y 0.315-0.365 V stated from headroom and plane runs at their ends
     - ``make cm-window`` (headroom and plane at each end, tt and the three limiting corners): headroom 53 mV
       worst (fs hot, the tail sinks, at X 1.015 V), plane 0.58-0.92% FS; doc/datasheet.rst (common-mode windows)
   * - R63
     - headroom at Y = 0 unread (MT 65.9 mV); the cascode-bias sink MCB outside the row
     - M
     - the headroom bench sweeps X at Y = -200, 0 and +200 mV and reads MCB, the Y side's MT, MPN and MND from a
       replica of its schematic; RB L=40.5 (from 50) shares the cascode budget between MCB and the mirror devices
     - project row headroom at every macro corner
   * - R64
     - the plane fit passed a dead product (1.75%) and scaled by out(+FS, +FS), which holds the offset
     - S
     - plane_fit scales by the fitted k X_FS Y_FS and refuses a fit whose product is under 0.25 of the output's
       span; the X feedthrough and offset benches scale by the product too; the datasheet names the trims (aX, bY,
       c) that the plane figure assumes
     - tests/test_meas_plane.py (dead product, constant, a weak product both sides of the bound, offset-free
       scale)
   * - R65
     - surviving mutants: worst taken signed, plane and Y law swapped, a 16-point level, guards dropped
     - M
     - a known-answer test for each: a negative planted residual in both orders, a case where plane and Y law
       differ (3.518 against 3.646%), a 16-point level that fails and a 17-point one that passes, a zero top slope
     - tests/test_meas_plane.py, tests/test_meas_steer.py
   * - R66
     - Y feedthrough 3 sigma -6.1 / +5.5% FS, no row
     - M
     - benches/yfeedthrough.sp (X = 0, Y ramped, peak ``|out(Y) - out(0)|`` over the product); pairs W=12 L=11 (R70)
     - project row yfeedthrough (30 seeds at tt, mean + 3 sigma within 3%): 1.57% FS in the CI run
   * - R67
     - the worst nominal corner lay outside the configurations
     - M
     - the small-X Y law is now a row at every corner of the three macro configurations (steer_law_corners) and
       the drawn block's locked row at its five; a scratch sweep ran 27 held-back corners
     - rows steer_law (stailgm_steer), steer_law_corners; scratch: 0.03-0.61% at 1.62 V 0 C over five processes and
       both resistor corners, 0.06-0.59% at hot and 1.98 V corners with the new common modes
   * - R68
     - full scale against temperature not stated
     - M
     - stated from the corner runs (full scale printed by the linearity and plane benches at every corner); the
       per-cell tracking of a shared bias belongs to the column
     - doc/datasheet.rst; not a row
   * - R69
     - a trimmed offset returns over supply (the reference on VDD, no cascode)
     - M
     - the residual after a trim is a figure: benches/offset_trim.sp reads one sample's offset at 1.8 V 27 C (the
       trim point), then at 1.62 and 1.98 V and at 0 and 85 C, each against its own full scale; a
       supply-independent reference belongs to the bias block's redesign (column)
     - stretch rows offset_after_trim (30 seeds at tt, mean + 3 sigma 10.6% in the CI run: the 85 C end, where full
       scale falls 25% and out(0) about 4%; supply alone 1.06% on the earlier draw) and offset_after_trim_fixed (a
       trim current that does not scale: 2.23%); both miss their 1% (the linearity row's bound), printed
   * - R70
     - offset 3 sigma 26.8% FS: mirrors 8.85%, pairs 3.57%; the offset row divided by out(FS)
     - M
     - pairs at 16 times the area (W=12 L=11): one cell's X offset sigma 4.46 -> 1.33 mV (scratch); the offset row
       reads % of out(FS) - out(0); the mirrors' part stays, so the stretch row stays missed and a column needs a
       per-cell offset trim
     - stretch row offset_mismatch (30 seeds)
   * - R71
     - SNR quoted for a brick-wall 20 MHz band; the reference 71% of the noise
     - M
     - the datasheet states the band the figure integrates, and the noise over the output's own band: the output
       is not band-limited by the signal pole (7.6 pA/sqrt(Hz) at 1 MHz, 4.2 at 1 GHz); a quieter reference and
       mirrors belong to the bias block's redesign (column)
     - stretch rows noise_snr (1 kHz - 20 MHz, 46.8 dB) and noise_snr_1g (1 kHz - 1 GHz, 34.0 dB), estimates from
       .noise
   * - R72
     - PSRR not stated; up to 5% FS peak near 80-100 MHz
     - M
     - benches/psrr.sp (10 mV on VDD behind the fixture's grid, X = Y = +200 mV); the path found by a scratch
       split: the output mirrors' compensation capacitor from IN to VSS holds IN and the gate line while VDDA
       moves, so MOUT's VSG carries the ripple (peak), and the reference's core on VDD (half of the 1 MHz figure).
       CC to VDDA took the peak from 6.1 to 0.83% at tt, but at the wake VDDA's step then lifted IN into the tails
       while MT was off (quad drains 356 mV over their well at ss cold, row limit 300): reverted, the fix left to
       the bias and mirror redesign (design notes)
     - stretch rows psrr_1mhz, psrr_10mhz, psrr_peak at the five corners (printed): 0.07-0.23% at 1 MHz,
       0.15-0.65% at 10 MHz, peak 4.8-7.3% at 56-76 MHz
   * - R73, R86
     - phase margin 62.8-64.9 deg at corners outside the five-corner configuration
     - M
     - the stability bench in every macro configuration (project row stability_corners in stailgm_fs and
       stailgm_res); CC 21 x 21 -> 25 x 25 um (1.21 pF)
     - rows stability, stability_corners; scratch at ff 1.62 V 0 C res low 66.1 -> 71.3 deg, bandwidth at ss hot
       35.7 MHz
   * - R74
     - READY a fixed count: at ss cold a 66.7 MHz clock leaves 2.4% FS at READY
     - M
     - the stated maximum clock is the specification's 50 MHz, where the row ready_settled runs at every macro
       corner; its misses at 0 C fixed by holding VCAS near VSS while NBIAS comes up (a fading pull-down in the
       cascode bias), so the mirrors settle before the release; ``make ready-max-clock`` records faster clocks and
       ``make ready-mismatch`` six seeds at ss cold
     - project row ready_settled: 0.08-0.53% FS (47% margin at ss cold); records: 1.25% at 55.6 MHz and 2.28% at
       62.5 MHz at ss cold, 0.65 and 1.47% at sf cold (so 50 MHz is the maximum; these records predate the
       seventh round and were not run again); per part then 1.65-10.6% FS and 390-557 ns at ss cold (six seeds),
       now rows wakeup_mismatch and ready_mismatch, met (R94, R95)
   * - R75
     - a bias shared by eight cells wakes in 1495 ns
     - S (column)
     - the column's architecture (the next revision): each cell's IP/(3 IT) is now local to its Y side, as the
       column plan needs
     - not run here
   * - R76
     - READY stays high through a 1 us supply dip
     - L
     - stated in the datasheet (the review's run); no brown-out detect
     - not run here
   * - R77
     - the core row holds cell A off, a state the macro does not reach
     - M
     - benches/core_weak_tail.sp: the drawn core with cell A's three tails sunk at the weak cell's current that
       the macro's steering gives at Y = +200 mV (measured on the macro at each core corner, 2.1-6.8 uA); the
       plane records at ff hot and ss hot (``make mismatch-hot``, 10 seeds each)
     - project row core_weak_tail (stailgm_core): 0.43-0.62% FS (38% margin at fs cold); records: ff hot
       0.74-0.96%, ss hot 1.05-1.31% FS, every seed within 2%
   * - R78
     - LVS's device count unstated
     - L
     - the README and both scripts' headers say what netgen compares: the core 26 devices a side (12 pairs, 3
       string resistors, 11 port stubs), the Y side 17 devices and 12 ports; shorted dummies drop out
     - lvs in stailgm_core and stailgm_steer
   * - R79, R80
     - the string's buses asymmetric; the schematic string one body a resistor
     - L
     - core redrawn with a mirror-symmetric string path and buses XP X1 X2 XN between VSS shields; the schematic's
       string four L=15 segments a resistor, as drawn
     - extracted string-net capacitances in doc/design_notes.rst; lvs
   * - R81
     - size notes against the operating points
     - L
     - the Y side's and reference's changed devices carry notes from this revision's runs
     - xschem/stailgm_steer.sch, xschem/stailgm_ref.sch
   * - R82
     - with --schematic the done-state nodesets name extracted-cell nodes
     - L
     - the kit flop's schematic for --schematic runs is its netlist with the '#' taken off the inner node names
       (the same 28 devices), so one set of nodesets (11 held nodes a flop, at the corner's VDD_LOGIC) serves
       both; seq/done_nodeset.py checks the names against both netlists
     - tests/test_seq_done_nodeset.py; scratch: injector and multiply at ss and sf cold under --schematic with no
       warning and no gmin stepping, 60 extracted and 60 --schematic cold mismatch samples clean
   * - R83
     - CI 51 minutes
     - M (CI)
     - nodesets on the follower loops (core bench, model decks, the macro benches), step caps with breakpoint grids
       over the edges, faults on short rows (b_tail_fingers on multiply_typical as a layout slip of the drawn Y
       side, startup_gate_vdda on startup_injector_on)
     - the CI run's time in the README
   * - R84
     - THD at the paper's 100 kHz
     - L
     - benches/thd_100k.sp at the paper's 100 kHz, 300 mVpp, tt
     - stretch row thd_100k: -53.7 dBc (0.21%), as at 1 MHz (-52.9 dBc): static, from the conducting weak cell;
       the paper states under 0.18% at 0.5 Vpp
   * - R85
     - power-down's small readings not steady leakage
     - L
     - the bench reads each pin's current as charge over the last 1 us, checks it against the 1 us before, and
       the pins' sum against VSS: the old reading was a mean over the clock's edge spikes (0.5 nA high at ff hot)
     - rows powerdown_current (5.48 nA at ff hot), powerdown_settled, powerdown_pins (every other pin within 1
       nA: OUTP, OUTN 13 pA at ff hot)
   * - R87
     - an asleep cell beside awake ones on the column's lines
     - M (column)
     - stated in the datasheet: cells on a column sleep together; the fix belongs to the column
     - not run here
   * - R89
     - clamped peak quoted at three corners
     - L
     - the wakeup bench prints it at every corner it runs; the README table quotes it
     - the CI run's wakeup rows
   * - R90
     - a cold mismatch seed started with READY low in the operating point
     - M
     - the follower-loop nodesets keep the operating point out of gmin stepping, which lost the sequencer's
       nodesets; the ratio deck, which met it at sf cold seed 7, takes them too
     - scratch: all 10 sf cold seeds of the ratio bench gave a figure after the change (1 of 10 voided before);
       with the nodesets on every held node of the three flops (R82), 20 seeds each at ss, sf and fs 1.62 V 0 C
       of the injector deck and 5 each of multiply under --schematic came up in the done state (the review's
       failing seed itself was not reproduced with the old nodesets either)
   * - R91
     - a slow mode after an X step
     - L
     - none in this revision
     - open
   * - R92
     - the model's plane error three times its full-scale row's
     - L
     - none in this revision
     - open

Review of the column plan (C1-C18) and the change of architecture
--------------------------------------------------------------------

The column plan (eight cells on one bias block, ../shared/architecture.md "The column") was reviewed before any
design work; the findings, C1-C18, were fixed in the plan and are built as below. The architecture changed with it:
the macro is now three blocks, one netlist of each shared by the macro and the column.

- stailgm_bias (xschem/stailgm_bias.sch): the beta multiplier, its start-up, a MIM filter on its NMOS gate line
  NCORE, the fast path (an eight-unit copy of the core joined to NCORE while FAST) and, for each of eight cells, a
  current output IB and two fast outputs IBF and IBY (on FGN, NCORE's copy while FAST, fading after it). The
  macro ties the seven unused outputs of each kind to VSS.
- stailgm_cell (spice/stailgm_cell.spice): header, local bias from IB (xschem/stailgm_localbias.sch), the drawn Y
  side with its replica, the drawn core, the mirrors with their four loop ports open, cascode bias and clamp;
  stailgm_cell_closed joins the loops and is the cell that the macro and the column instance.
- stailgm_wake: the sequencer, one a column, unchanged.
- The macro stailgm (spice/stailgm.spice) is bias + wake + one closed cell, with its ports and subcircuit name as
  before; stailgm_core is the same with the cell's loops open, for the stability bench. The column
  (spice/stailgm_column.spice) is bias + wake + kit buffers on the wake lines + eight closed cells.

"CI run" is the clean-clone run named in the README; "scratch" runs are single benches under ``signoff sim``,
recorded in doc/design_notes.rst ("The split and the column").

.. list-table::
   :header-rows: 1
   :widths: 5 30 5 32 28

   * - id
     - failing case
     - sev
     - fix, or the reason for none
     - covered by
   * - C1
     - a cell's local bias woken with no fast path slews PBIAS, then NBIAS, in series: IT within 1% 571 ns after
       SLEEP
     - S
     - judged by charge over current: each cell's local bias has a fast path of its own leg while FAST. PBIAS
       slices: 8 units of its diode MPD on VDDA, fed by IBF (8 IB), tied to PBIAS; NBIAS slices: 10 copies of the
       replica leg (MPN, MND as drawn) on VDD, their gate line PY a diode line of 10 MPD units on IBY (10 IB), tied
       to NBIAS. Each line then slews on 9 and 11 times its own current, at the level that its drawn devices
       hold; both end with the clamp's release. Attempts with the review's literal shape (slices on the PBIAS line
       only, short slices, FAST ending early) are recorded in the design notes
     - rows wakeup and ready_settled (macro, five corners), column_wakeup (column, five corners); scratch deck
       timings in the design notes
   * - C2
     - the only bias interface is IB; copying the fast-path slices a cell costs devices, area and current
     - M
     - the fast-current interface is named: IBF_i and IBY_i, outputs of the bias block on FGN, on only while
       FAST; the cell's slices are local. Budget (datasheet, "The bias block, the cell and the column"): with FAST
       held the macro draws 500 uA more from VDD (scratch, DC, tt: the fast copy, IBF, IBY and one cell's slices);
       the slices are about 4,800 um2 of gate a cell. The column's fast current was not measured
     - datasheet, "The column"; rows column_wakeup, column_active
   * - C3
     - the per-macro active-current row cannot hold for a column
     - S
     - the macro keeps active_current; the column has project row column_active: the column's supply over eight
     - rows active_current (macro), column_active (column, tt)
   * - C4
     - IB's matching against NCORE's wake
     - M
     - target sigma 3% an output: one unit of MN1 (W=4 L=1, sigma about 2.6%); NCORE is on the fast path (the
       fast copy joined to it while FAST), so the eight outputs' gates do not slow the wake
     - column_gain_spread (8 seeds, printed); rows column_wakeup, wakeup
   * - C5
     - four EN phases of the column in one process exceed the per-run limit
     - M
     - one column wake bench at the macro's worst phase, phase 3 (EN meets a clock edge, the release comes
       latest); the four-phase sweep stays on the macro. The record of four phases at five corners found phase 3
       the column's worst at every corner: 282.7-311.8 ns (the bench had first run phase 2, read as the worst
       from its soonest release: 267.7-285.6 ns)
     - row column_wakeup; ``make column-wake-phases`` (run, README)
   * - C6
     - the column at every row costs more than all of CI
     - M
     - CI runs the short set (one-phase wake and bandwidth at five corners, per-tap linearity from one ramp,
       the dot product's fixed vectors, power-down at ff hot, active at tt, one aggressor, 8 seeds at tt); the
       long records are make targets with their results in the README (the four-phase wake and every
       aggressor at tt run; the 500-vector, 30-seed dot product not run). CI took 69 and then 79 minutes,
       memory-bound at four column runs at once; with each group of parallel devices simulated as one instance
       (the Y sides' unit fingers, the bias slices: design notes, CI run time) the clean-clone runs of 6267b64 and
       637e93e took 26.0 and 28.8 minutes, every figure but the mismatch draws as before
     - signoff/stailgm_column.toml; README (CI time, long records)
   * - C7
     - the bus hides each cell's law and gain
     - M
     - stailgm_column_cells has each cell's outputs on its own ports; the benches read each tap through the
       bench's own meters and the buses after them, and judge per-cell rows against the cell's own full scale
     - rows column_linearity, column_wakeup; benches/column_fixture.spice
   * - C8
     - the wake judged on the bus hides a slow cell
     - M
     - the figure is the worst over the eight taps (1% of each cell's full scale) and the buses (1% of the
       column's), the input vector stated in the bench
     - row column_wakeup
   * - C9
     - the column's bandwidth and wake were planned at three corners only
     - M
     - wake and bandwidth at the five corners; the dot product at every corner of the locked file
     - rows column_wakeup, column_bandwidth, column_dot_corners
   * - C10
     - one bias for both N = 1 and N = 8 leaves seven outputs in the macro
     - M
     - one bias leaf with eight outputs of each kind; the macro ties the seven unused drains to VSS (datasheet);
       the column's start-up on a reduced deck of the bias block and the eight cells' local bias legs
     - rows active_current (macro), column_startup
   * - C11
     - a cell that closes its mirror loops inside cannot be broken by the stability row
     - M
     - stailgm_cell keeps the four loop ports open; stailgm_cell_closed closes them for the macro and the
       column; the stability benches break them on the open cell
     - rows stability (macro), column_stability (cells 1 and 8)
   * - C12
     - the refactor's hidden work: model decks, fault patches, probes and nodesets
     - M
     - the model's block decks take the bias block and a cell's local bias through benches/bias_leaf.spice; the
       start-up fault moved with the start-up into the bias block (startup_gate_vdd: its gate on VDD) and the
       other patches still apply; every hierarchical probe and the done-state and follower-loop nodesets were
       moved to the new hierarchy, and the column has follower-loop nodesets for each cell. The column's posts
       (linearity, dot product, cross-talk) fail when their run fell back to gmin or source stepping; the macro's
       posts do not check it yet (their run logs are read by hand, README). In the column's decks a missed Newton
       goes to ngspice's transient op instead (gminsteps = 0, srcsteps = 0 in the column fixture): at ss cold gmin
       stepping had flipped the sequencer's latches out of their done state, which the transient op keeps
       (design notes, the column's operating points)
     - CI run: every macro configuration's rows and faults; the column's DC rows' posts
   * - C13
     - per-cell feedthrough terms a_i X_i and b_i Y_i that a column offset trim cannot remove
     - M
     - printed per cell from the column's mismatch runs; a per-cell X-offset trim and gain trim are later work
     - column_dot_mismatch (8 seeds, a_i and b_i printed); datasheet, "The column" (accuracy budget)
   * - C14
     - the column's offset and gain against temperature after a 27 C trim
     - M
     - stated from the macro's offset-after-trim bench per cell and the column's runs; the trim's temperature,
       range and resolution stated as later work
     - datasheet, "The column"
   * - C15
     - random vectors under-read the systematic residue
     - M
     - the dot product is judged on random vectors and a structured set: every cell at each point of the
       multiply row's 5 x 5 grid, single-cell four-point sets, sign patterns
     - rows column_dot_typical, column_dot_corners
   * - C16
     - a gain trim by IB is weak
     - M
     - no gain trim built; the datasheet names the output mirror ratio (one code for both sides) as the gain
       trim to build
     - datasheet, "The column"
   * - C17
     - headroom read at the macro fixture's output level, not the bus's
     - L
     - the column's buses sit in the column's diodes (benches/column_fixture.spice, sized for eight cells); the
       bus is a 4 um metal-3 estimate (6 Ohm a 200 um segment). Row column_headroom reads VDS - Vdsat of cells
       1 and 8's mirrors, cascodes, cascode bias and followers over column_linearity's ramp (every X -200..+200
       mV, Y = +200 mV) at the buses' level; the core and Y side lie below the folded mirrors and are the macro
       headroom row's. Scratch runs: 113.6 mV at tt, 81.2 mV at sf cold (the cascode bias MCB the worst device)
     - row column_headroom
   * - C18
     - cross-talk as defined cannot fail; the victim's state was unset
     - L
     - victim at X = Y = +200 mV, aggressor steps in X and in Y, route coupling of neighbouring cells' inputs
       estimated in stailgm_column_routes; every aggressor position recorded at tt and ff hot (``make
       column-crosstalk-all``: 0.60-0.69% of the victim's full scale at tt, 0.64-0.74% at ff hot)
     - project row column_crosstalk; README (long records)

Review of the column revision (R93-R120): the tile's duty cycle
---------------------------------------------------------------

The review of the column revision (be6d32f) ran the tile's own pattern: a wake per batch after any sleep, per part.
Its findings and what the next revision does with them; R99, R102-R109, R111 and R112 are taken with the drawn
cell (later work, recorded so). "Scheme" is doc/wake_scheme.rst. Begun since: R112's shared drawing procedures (layout/magic_lib.tcl,
sourced by every layout script; the core's and the Y side's GDS unchanged layer by layer) and further blocks of the
cell: the output clamp and the header (layout/stailgm_clamp.tcl, stailgm_header.tcl), then the cascode bias, the
output mirror, the asleep holds, the local bias and the headers' drive (stailgm_casbias.tcl, stailgm_mirror.tcl,
stailgm_sleep.tcl, stailgm_localbias.tcl, stailgm_header_drive.tcl), each with DRC and LVS in signoff/stailgm_steer.toml (CI run the README names); and R102's
finger form for the mirror (MIN and MOUT nf=4, as drawn). The cell is not assembled yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 4 30 26

   * - id
     - failing case
     - sev
     - fix
     - covered by
   * - R93
     - a second wake after a short sleep at ss cold: READY's error 33.8-40.0% FS (the column's bus 32.6%); VDDA,
       the tails, DP and QS still charged after 5 us asleep
     - S
     - every node of the switched rail held asleep by NMOS to VSS on SLEEP (VDDA, tails, PBIAS, IBF, mirror
       gates, NX, QF; P2D, P2DF in the bias block); the output stage's wells on VDD (scheme, "After the review");
       then QS and QSR reset inside the drawn Y side (MQSH, MQRH on its new SLEEP pin) and VDDA taken to 0 V on a
       slow switch, MVDI removed (design notes, the asleep state's third round)
     - rows rewake_wakeup, rewake_ready (sleeps of 60 ns, 200 ns, 1 us, 5 us and an EN drop mid-wake, five
       corners), rewake_short_ready, column_rewake_wakeup, column_rewake_ready (ss cold, ff hot): the 60 ns sleep
       at ss cold read 1.04% FS before the resets, 0.49% after (``signoff sim`` of rewake_short on the build; the
       CI run the README names); before the asleep holds the column's second wake read 39.57% FS at READY at ss
       cold (run of 0b40d63's circuits, column_rewake); planted fault mirror_hold_vss on rewake_short_ready
       (1.04% FS on the build with the resets, 0.49% without the fault)
   * - R94, R95
     - the wake per part at ss cold: 4 of 6 samples over 500 ns, all 6 over 1% at READY (4.2%); the column 4.7-8.7%
     - S
     - slices that bring the lines to level and let the drawn diodes set the last millivolt; the bias block's
       fast copy released from NCORE before the cells' FAST ends; the edges set from runs with samples; the
       seventh round (the PBIAS family at L=2, the quad at W/L 3.75, the replica leg drawn twice, FAST's end at
       edge 8) re-applied on the drawn cell, and the PBIAS diode at four units (MPD and IB), so the line settles on
       twice the gm after the slices let go; the trickle header at two fingers for column_startup
     - rows wakeup_mismatch and ready_mismatch (six seeds at ss cold) and column_wakeup_mismatch and
       column_ready_mismatch (three seeds at ss cold), met on the drawn cell extracted at EN phase 3 (the CI run of
       a55789d; design notes, the seventh round on the drawn cell, with sf cold and ff hot from ``signoff sim``);
       ready_mismatch now runs EN phase 2, READY's worst phase, and misses in one sample of six at ss cold (1.35%)
       and one of four at sf cold (1.30%): pending; the column at phase 2 misses with nominal parts (1.39% at ss
       cold, pending column_ready_phases);
       before: rows wakeup_mismatch (305.6-513.1 ns, 1 of 6 over) and ready_mismatch (0.97-3.12%), column_wakeup_mismatch
       and column_ready_mismatch (3 samples at ss cold: 472.4-553.8 ns, 3.20-5.83%), all pending (CI run of
       4ff53bc); five rounds of attempts in the design notes; sf cold and ff hot (4 samples, `make ready-mismatch` on 45a9f0a): 1.12-3.19%
       and 0.92-2.25%, pending; the fourth round's candidate (not taken: it moves the static law) reads
       0.079-0.72% at ss cold, sf cold and ff hot; the fifth round's larger quad overdrive (not taken) meets ss
       cold in every sample run (0.084-0.94%, 5-6 a build) but fails steer_law_corners at ss cold (1.18-1.35%) and, at W/L 2.5, the
       headroom at sf cold (44.9 mV), and still misses at sf cold (2.75-5.77% in 1-2 parts of 4-5); a sixth round (the quad at W/L 3, the replica leg drawn twice, notes) met the macro's per-part rows
       (0.072-0.88% FS at ss cold on the drawn Y side) but lost ready_settled, rail_junctions_asleep, the res-low
       headroom and column_startup (CI run of ede8c48): not taken, kept on the branch round6; a seventh round
       (the PBIAS family at L=2, the quad at W/L 3.75, QSR's reset twice as wide, RB 1 um shorter; branch round7,
       notes) meets every gating row on the arrangement before the drawn cell (ready_mismatch 0.049-0.485% at ss
       cold, the column's 0.53-0.99%, in its runs on 909de3a) but lost three planted faults; read again on the
       drawn cell it missed ready_mismatch in one part of six at ss cold and at sf cold (1.13, 1.10%), which the
       PBIAS diode at four units mends; of its three faults tail_holds_off (in both views) and startup_gate_vdd
       are caught, mirror_hold_vss too (1.26% against 0.20% at the 60 ns re-wake, ss cold), and
       b_tail_fingers_model stops at ff hot on the model's own law check (signoff/pending)
   * - R96
     - the 200 ns stretch: what sets the wake, node by node
     - M
     - the nodes' settling times tabled (design notes, the wake per part); node by node at ss cold, with each
       line's time constant and the starved tail, in its fourth round
     - design notes
   * - R97
     - inrush: 72.7 mA peak for the column, 11.1 mA for the macro
     - S
     - a trickle header from EN and the main header from PWR; VDDA's capacitor resized
     - rows inrush_peak (2 mA), column_inrush_peak (10 mA), five corners (README); the column's mirrors slewing
       fully on behind the clamp were the second peak: gate-line limiters while the clamp is shut; datasheet:
       peak, charge, current while FAST
   * - R98
     - VDD up, VDD_LOGIC at 0 V: the header on, 101.6 uA
     - M
     - both headers and the bias block's wake lines forced asleep by a VDD-powered "logic absent" gate
     - rows logic_off_current (0.2 nA at tt, 2.4 nA at ff hot against 1000) and logic_off_junctions
   * - R100
     - column_dot cannot fail on gain (its normalisation included the offset)
     - S
     - the dot error over the fitted product k times the column's full-scale product; a fit with no product
       refused; row column_fs_ratio (the column's full scale against its cells' sum)
     - tests/test_meas_column.py (a constant bus, a gain of 0.1, a dead cell fail); rows column_dot_*,
       column_fs_ratio (0.9997 at tt, run of 5a737bb's post on the column_dot bench)
   * - R101
     - no planted fault on a model row
     - M
     - b_tail_fingers_model: the same slip as b_tail_fingers, declared on spec:model_multiply; with the seventh
       round the model's characterisation stopped at ff hot on its law check (the slip lowers the full scale the
       residual is judged against), so the ELTP law takes an it^3 term and fits ten times closer (1.65 nA at ff
       hot against 19.1), and the characterisation finishes with the slip
     - the fault's run in CI (model_multiply 56.2% FS at ff hot with the slip in ``signoff sim`` on a copy of the
       build, 0.294% without)
   * - R110
     - 9 of 35 mutants survive the measurement tests
     - L
     - a test that kills each (cell_fits, check_vectors, dot_reads, ratio, merge_fingers), each shown failing on
       its mutant in a scratch copy
     - tests/test_meas_column.py, tests/test_meas_ratio.py, tests/test_merge_fingers.py
   * - R113
     - rail_junctions_switching 334.5 mV at sf 1.62 V 85 C res high; the row ran at two corners
     - S
     - PBIAS's pull-ups from VDD removed (IB was dragged over VDDA through MPI at the wake's start); the row at
       every corner
     - rows rail_junctions_switching, rail_junctions_asleep at the macro's five corners; SUG's kick at a sleep
       through CSU (317 mV under VSS at ss cold once SLEEP_B came from a VDD-level gate) taken through 20 kOhm
   * - R114
     - one asleep cell on an awake column joins the two buses through its shut clamp (-62% of the column's full
       scale)
     - S
     - a static ON_i a cell; an off cell is asleep (header off, held) with its output cascodes' gate at VDD and
       their wells on VDD, so it leaves the buses alone
     - rows column_off_cell (0.0012 nA at tt, 0.0037 nA at ff hot against 1 nA), column_off_cell_vdd
   * - R115
     - EN high while VDD ramps: READY high, the output -100% FS until 9.2 us
     - M
     - VDD_OK into the sequencer from a supply monitor: the count restarts while VDD is low
     - row supply_ramp_ready (tt, ss cold): the monitor at 97% of VDD_LOGIC (at 91% READY read 99.8% off at ss
       cold, at 96% 1.03%); rows ready_cycles and vdd_ok_wake, with their per-part, column and re-wake forms: the
       monitor's output stays high from EN with VDD in range, and READY comes 16 CLK rises after EN
   * - R116
     - the clock stopped mid-wake: FAST stays on, 780.7 uA
     - M
     - stated in the datasheet (the wake resumes with the clock)
     - datasheet
   * - R117
     - a 5 ns EN glitch wakes the header
     - L
     - the minimum EN pulse stated
     - datasheet
   * - R118
     - the input current asleep at X = +200 mV
     - L
     - stated
     - datasheet
   * - R119
     - PBIAS's p+ drains in VDD's well forward at every wake
     - M
     - no PBIAS pull-up in VDD's well any more (MPU, MPUH, RHG removed)
     - rail_junctions_switching (its node list)
   * - R120
     - n+ nodes under VSS (SUG, SUGF) in no row
     - L
     - the n+ nodes in the junction rows
     - rail_junctions_switching

The drawn cell's items (R99, R102-R109, R111, R112)
---------------------------------------------------

The items of the column revision's review taken with the drawn cell. What was done, what was not, and the run that
covers each; "notes" is doc/design_notes.rst.

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - id
     - item
     - state and run
   * - R99
     - headroom per part; fs 1.62 V 85 C res high in a project configuration; common-mode windows from runs;
       resize MCB, RB and the quad's overdrive
     - not done. The sixth round of the wake per part resized the quad (W/L 3) and lost the headroom at the res-low
       corners (2.4 mV at sf cold res low, CI run of ede8c48), so it is not taken (notes, sixth round); the
       cascode bias at twice its current (MCB, MCD, RB) was run for the column's READY and did not help. Not done:
       mismatch samples on the headroom row, the fs hot corner in a configuration, the common-mode windows from
       runs. With the drawn cell extracted the headroom bench reads every device (the mirrors, followers and
       cascode bias too) from replicas on the extracted nets; its worst at sf cold 69.5 mV (75.2 on the schematic
       cell)
   * - R102
     - drawn devices in their finger form
     - done: the Y side's schematic in finger form (sinks, MND, quad, replica, MT, MPN, dummies); the core was
       already; the mirror's MIN and MOUT before. Under signoff's HSPICE-mode ngspice both forms bin alike: core and
       steer figures unchanged to six digits (notes, drawn finger form)
   * - R103
     - the scale factor over temperature, a coefficient and a way to track it
     - done: bench fs_temp (tt, the nominal part, 0 / 27 / 55 / 85 C at 1.62 / 1.8 / 1.98 V) and ``make fs-temp``;
       full scale -0.48%/C (least squares), -0.60%/C at its steepest (0-27 C), +1.60%/V; the cause read from the
       ELTP law and the bench's reference devices (the scale goes as sqrt(beta_n beta_p), the bias current cancels:
       notes, full scale over temperature); the datasheet's calibration for the tile: four reads at the corners of
       the input square, again every 1.7 C. Run: ``make fs-temp`` on 0e38232 (schematic blocks, core and Y side
       extracted). Not done: other corners, mismatch, the four reads simulated as a sequence; no circuit holds the
       scale
   * - R104
     - per-cell trims
     - later work, recorded so
   * - R105
     - the model judged on the extracted netlists, per-cell parameters, make column-dot-long on the model
     - in part: the macro's and the column's rows now run on the drawn cell extracted (notes, the drawn cell in the
       macro and the column), so the model_agreement and model_multiply rows compare the model with that macro at
       the corner; the model's own characterisation decks (model/decks) still build a cell from its schematic
       blocks around the extracted core and Y side, and its macro reference (macro_fs.sp) too. Not done: per-cell
       parameters from the column's mismatch runs, ``make column-dot-long`` on the model
   * - R106, R107
     - the datasheet's tables regenerated from the runs they name; estimates marked; the ratio's range
     - in part: the README's tables are refilled from the CI run it names; the datasheet's figures still name the
       runs they came from
   * - R108
     - a Y step figure: the bus after a full Y reversal at 50 and 100 ns
     - done: bench column_ystep (every cell at X = +200 mV, every Y -200 to +200 mV through the fixture's drivers,
       0.5 ns edge) and ``make column-ystep`` at tt and ss cold, not a CI row: the buses 8.55 / 12.39% of the
       column's full scale at 50 ns, 0.135 / 0.907% at 100 ns (tt / ss cold; datasheet, notes). Run: ``make
       column-ystep`` on 0e38232 (schematic blocks, core and Y side extracted). The review's 2.5 / 0.46% were not
       reproduced; a scratch node record puts the settling on the core's tail nodes, not the bias lines (notes)
   * - R109
     - the bias block's beta-multiplier loop margin
     - done: every loop of the bias block listed (notes, the bias block's local loops); the beta multiplier, with the
       start-up's path, broken at its PCORE gate line in the stability bench (Middlebrook double injection, awake
       done state): abs(T) 0.529-0.541, no unity crossing at any of the five corners, gain margin 5.34-5.52 dB,
       printed as stability.bias_loop_gain_margin_db with stretch row bias_loop_gain; the row stability's phase
       margin stays the mirror loops' (71.9-74.8 deg). Run: ``signoff sim`` of the stability bench on f007b5b at the
       five corners (bias block schematic, core and Y side extracted); not yet in a CI run. Not broken: the fast
       copy's loop while FASTC (held off in the done state)
   * - R111
     - CI time: transients at their step cap, operating points that fall to the transient op
     - in part: the column's load diodes get nodesets, so its ss cold operating points converge in Newton
       (column_stability at ss cold 1,144 s to 149 s, column_bandwidth 583 s to 65 s; notes, the column's
       operating points, second round); the local bias merged for the column's start-up bench (735 s to 129 s at
       sf cold). With the drawn cell extracted CI took 39.2 minutes (the clean-clone run of 83ffe5a; 30.7 on the
       schematic cells) and 35.7 with the seventh round (the README's run): the macro's runs about 1.5 times as
       long as on the schematic cells; not mended. Step caps not reviewed
   * - R112
     - for a successor: the shared drawing procedures, a sizing table, superseded notes marked, the review's
       operating points brought up to date, the core benches' shared lines in one file
     - in part: every layout script sources layout/magic_lib.tcl, and the Y side's verticals now use its shared
       m3_vertical (D2); a device-by-device sizing table with each size's recorded reason heads the design notes
       (read from the schematics, not a run); sections whose design a later one replaced are marked superseded. Not
       done: the review's operating points brought up to date, the core benches' shared lines in one file

Review of the wake plan (W1-W9, R2-W1-R2-W7)
--------------------------------------------

The scheme (doc/wake_scheme.rst) was written before it was built and given with the specification to two
reviewers who had no part in it. They worked the cases asked of them in scratch copies of the macro (a re-wake after
60 ns at ss cold, a part with its bias 2 mV off, eight headers at once, VDD before VDD_LOGIC). Their findings, and
what the scheme took from them (its section "After the review"):

.. list-table::
   :header-rows: 1
   :widths: 7 37 4 28 24

   * - id
     - failing case
     - sev
     - fix
     - covered by
   * - W1
     - a trickle sized for 0.7 mA at ff 1.98 V 85 C gives 0.19 mA at ss 1.62 V 0 C: VDDA at 63-70% 60 ns after
       EN; the main header at edge 4 then draws 3.9 mA (1 ns mean) a cell
     - S
     - the main header's edge set from a run at ss cold; VDDA's capacitor sized with the trickle
     - rows inrush_peak, column_inrush_peak at every corner; wakeup
   * - W2
     - QS and QSR are not held by the quad (its gates at the Y common mode): 296-361 mV over VDDA asleep
     - S
     - held through what the cell reaches, VDDA's asleep level chosen so they sit under their wells; the asleep
       junctions read 60 ns and 5 us into a sleep
     - rail_junctions_asleep
   * - W3
     - a PMOS holder with its gate at 0 V cannot hold a node at VDDA = 0: PBIAS to -633 mV, IBF -463 mV
     - S
     - NMOS to VSS on SLEEP
     - rail_junctions_switching (n+ nodes)
   * - W4
     - the output pin on MCOUT's p+ drain in the VDDA well: 425 mV over VDDA asleep
     - S
     - the output stage's wells on VDD
     - rail_junctions_asleep, column_off_cell
   * - W5
     - the plan's output switch cannot be sized: about 10 mm of nfet for 5 mV at the column's bus at ss cold; 1 nA
       of leakage allows 60 um
     - S
     - no output switch (the wells on VDD and VCAS at VDD asleep instead)
     - column_off_cell
   * - W6
     - FGV takes about 160 ns to reach its asleep level
     - M
     - FGV set within a few ns of SLEEP
     - rewake_ready (60 ns sleep)
   * - W7
     - NX, QF, P2D, P2DF not held asleep
     - M
     - held
     - rewake_ready
   * - W8
     - N2D and N2DF 110-209 mV under VSS, not in a row
     - L
     - in the n+ junction row
     - rail_junctions_switching
   * - W9
     - the plan called the 10 and 2 mA inrush bounds the specification's
     - L
     - they are the project's rows
     - scheme, rows
   * - R2-W1
     - the plan's slices from edge 4 to edge 10: NBIAS -14.8 mV and PBIAS +26.7 mV at edge 10, READY -2.04% at ss
       cold on the nominal part
     - S
     - slices from EN; the edges set from runs with mismatch
     - ready_mismatch, ready_settled
   * - R2-W2
     - six edges after FAST allow at most 1.48 mV of slice offset; PBIAS must have settled first
     - M
     - slices whose level is set in the cell; the edges from runs with mismatch
     - ready_mismatch
   * - R2-W3
     - VDD up, VDD_LOGIC at 0: 141 uA through the bias block's start-up and fast copy, with the headers off
     - S
     - the bias block's wake lines forced asleep while VDD_LOGIC is absent
     - logic_off_current
   * - R2-W4
     - a 95% VDD-against-VDD_LOGIC comparator can hold READY low for ever within the supply range
     - M
     - about 92%, with VDD and VDD_LOGIC stated within 0.1 V of each other awake; the reset forces SLEEP
     - supply-ramp bench; datasheet
   * - R2-W5, R2-W6
     - the output switch: too weak on, too leaky off
     - S
     - as W5
     - column_off_cell
   * - R2-W7
     - ON_i rising while the column is awake skips the cell's wake
     - M
     - ON_i changes only while the column sleeps (datasheet)
     - datasheet
