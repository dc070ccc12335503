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
     - Y common mode 0.15 V, quad wells at their source, a wide tail (Vdsat 0.09 V)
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
       ramps (EN high by the row's definition) judge only the reference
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
