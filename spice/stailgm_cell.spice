* stailgm_cell: one multiplier of its own, for the macro and the column: header, local bias from IB, Y side, ELTP
* core, output mirrors with their loops open, cascode bias, clamp. stailgm_cell_closed joins the loops.
* ON (VDD_LOGIC level, static): high = this cell wakes with the column's wake lines; low = it stays asleep.
* PWR, PWR_B: the sequencer's main-header command.
.subckt stailgm_cell VDD VDD_LOGIC VSS XP XN YP YN IB IBF IBY ON SLEEP SLEEP_B PWR PWR_B FAST FAST_B CLAMP CLAMP_B OUTP OUTN GPF GPM
+ GNF GNM
* ON gates the column's wake lines: with ON low the cell stays in its asleep state (SLEEP high, SLEEP_B, FAST, PWR
* and CLAMP low) while the column wakes. Kit cells on VDD_LOGIC at the cell's edge; in the macro ON is tied high.
xon_sleep SLEEP ON VSS VSS VDD_LOGIC VDD_LOGIC SLEEP_CELL sky130_fd_sc_hd__or2b_1
xon_sleep_b SLEEP_B ON VSS VSS VDD_LOGIC VDD_LOGIC SLEEP_B_CELL sky130_fd_sc_hd__and2_1
xon_pwr PWR ON VSS VSS VDD_LOGIC VDD_LOGIC PWR_CELL sky130_fd_sc_hd__and2_1
xon_pwr_b PWR_B ON VSS VSS VDD_LOGIC VDD_LOGIC PWR_B_CELL sky130_fd_sc_hd__or2b_1
xon_fast FAST ON VSS VSS VDD_LOGIC VDD_LOGIC FAST_CELL sky130_fd_sc_hd__and2_1
xon_fast_b FAST_B ON VSS VSS VDD_LOGIC VDD_LOGIC FAST_B_CELL sky130_fd_sc_hd__or2b_1
xon_clamp CLAMP ON VSS VSS VDD_LOGIC VDD_LOGIC CLAMP_CELL sky130_fd_sc_hd__and2_1
xon_clamp_b CLAMP_B ON VSS VSS VDD_LOGIC VDD_LOGIC CLAMP_B_CELL sky130_fd_sc_hd__or2b_1
* power gate: VDD -> VDDA, one a cell: the trickle header from SLEEP's fall, the main header from PWR, both gates
* from VDD-level kit gates that hold them off while VDD_LOGIC is absent
xhdrdrv VDD VDD_LOGIC VSS SLEEP_CELL PWR_CELL TG MG stailgm_header_drive
xhdr VDD VDDA TG MG stailgm_header
* VDDA's decoupling: 1 pF (MIM 22 x 22 um). It was 10 pF against PBIAS's coupling over a supply ramp with EN low;
* with VDDA held at 0 V asleep it is sized for the wake: the trickle header charges it within about 20 ns at ss cold,
* and the main header's soft turn-on charges what is left without a step (inrush rows; design notes)
xcdd VDDA VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
* PBIAS and NBIAS from this cell's IB, with their slices while FAST (IBF, IBY)
xlb VDDA VDD VSS SLEEP_CELL SLEEP_B_CELL FAST_CELL FAST_B_CELL IB IBF IBY PBIAS NBIAS stailgm_localbias
xcas VCAS NBIAS SLEEP_CELL SLEEP_B_CELL VDDA VDD VSS stailgm_casbias
* the asleep state: VDDA down to about one PMOS threshold, the tails, PBIAS and IBF to VSS, the mirror gates to VDDA;
* while the clamp is shut (CLAMP_B low) the mirror gates' limiters, so the mirrors do not slew fully on at the wake
xsleep VDDA VSS SLEEP_CELL SLEEP_B_CELL TA1 TA2 TA3 TB1 TB2 TB3 PBIAS IBF GPM GNM CLAMP_B_CELL VDD stailgm_sleep
* signal path: ELTP cells, Y steering (with the NBIAS diode leg), output mirrors, clamp
xeltp XP XN DP DN TA1 TA2 TA3 TB1 TB2 TB3 VSS stailgm_eltp
xsteer YP YN TA1 TA2 TA3 TB1 TB2 TB3 NBIAS PBIAS VDDA VSS SLEEP_CELL stailgm_steer
xmirp DP OUTP GPF GPM VCAS NBIAS VDDA VDD VSS stailgm_mirror
xmirn DN OUTN GNF GNM VCAS NBIAS VDDA VDD VSS stailgm_mirror
xclamp OUTP OUTN CLAMP_CELL CLAMP_B_CELL VDD VSS stailgm_clamp
.ends stailgm_cell

* The cell with each output mirror's follower output joined to its gate line: the loops closed. The macro and the
* column both use it; the stability bench takes stailgm_cell with the loops open.
.subckt stailgm_cell_closed VDD VDD_LOGIC VSS XP XN YP YN IB IBF IBY ON SLEEP SLEEP_B PWR PWR_B FAST FAST_B CLAMP CLAMP_B OUTP
+ OUTN
xc VDD VDD_LOGIC VSS XP XN YP YN IB IBF IBY ON SLEEP SLEEP_B PWR PWR_B FAST FAST_B CLAMP CLAMP_B OUTP OUTN GP GP GN GN
+ stailgm_cell
* the followers' isolated p-wells over their deep n-well at VDDA: a junction the MOS models leave out and the
* extraction does not give (xc.vdda is xc's VDDA)
xwells GP GN xc.vdda stailgm_wells_follower
.ends stailgm_cell_closed


* Wire-load estimates for the model's block decks (model/decks), which build a cell from its schematic blocks: about
* 0.1 fF/um of metal-2 route over field, for routes of 50-500 um guessed for a cell of about 200 x 150 um before
* the floorplan was drawn. The macro and the column take the drawn cell extracted, its wiring from the layout, and
* use none of these. Parasitic models, not designed capacitors. stailgm_wires_core: the routes from the pins and
* between the core's tail ports and the Y side's and to the mirrors; stailgm_wires_bias: NBIAS, PBIAS, VCAS, VDDA,
* Y and the outputs; stailgm_wires_local: the bias inputs and wake lines inside the cell.
.subckt stailgm_wires_core XP XN DP DN TA1 TA2 TA3 TB1 TB2 TB3 VSS
cxp XP VSS 15f
cxn XN VSS 15f
cdp DP VSS 25f
cdn DN VSS 25f
cta1 TA1 VSS 10f
cta2 TA2 VSS 10f
cta3 TA3 VSS 10f
ctb1 TB1 VSS 10f
ctb2 TB2 VSS 10f
ctb3 TB3 VSS 10f
.ends stailgm_wires_core

* stailgm_wells_follower: each mirror's follower MF sits in an isolated p-well tied to its source (GPF, GNF),
* over a deep n-well at VDDA. Junction estimate: about 200 um2 of p-well (MF W=80 nf=10 with its tap) at about
* 0.1 fF/um2 plus sidewall, 30 fF each; an estimate, not a kit junction model.
.subckt stailgm_wells_follower GPF GNF VDDA
cwell_p GPF VDDA 30f
cwell_n GNF VDDA 30f
.ends stailgm_wells_follower

.subckt stailgm_wires_bias VDDA NBIAS PBIAS VCAS YP YN OUTP OUTN VSS
cvdda VDDA VSS 50f
cnbias NBIAS VSS 40f
cpbias PBIAS VSS 30f
cvcas VCAS VSS 20f
cyp YP VSS 15f
cyn YN VSS 15f
coutp OUTP VSS 20f
coutn OUTN VSS 20f
.ends stailgm_wires_bias

* stailgm_wires_local: inside the cell, IB, IBF and IBY from its edge to the local bias (about 50 um), the wake lines
* from the ON gates at its edge to the header and local bias (SLEEP two branches, about 150 um; the others about 80 um) and CLAMP
* to the clamp at the output pins (about 150 um).
.subckt stailgm_wires_local IB IBF IBY SLEEP SLEEP_B FAST FAST_B CLAMP CLAMP_B VSS
cib IB VSS 5f
cibf IBF VSS 5f
ciby IBY VSS 5f
csleep SLEEP VSS 15f
csleepb SLEEP_B VSS 8f
cfast FAST VSS 8f
cfastb FAST_B VSS 8f
cclamp CLAMP VSS 15f
cclampb CLAMP_B VSS 15f
.ends stailgm_wires_local

* stailgm_header_drive: the headers' gates at VDD level from the sequencer's SLEEP and PWR (VDD_LOGIC level), kit
* gates on VDD. LOGIC_ABSENT (an inverter on VDD whose input is VDD_LOGIC) is high while VDD_LOGIC is under about
* half of VDD, and holds both headers off then (design review R98). The smallest cells: MH's gate (about 0.3 pF) is
* switched once VDDA is charged, so a slow edge costs nothing.
.subckt stailgm_header_drive VDD VDD_LOGIC VSS SLEEP PWR TG MG
xlogic_absent VDD_LOGIC VSS VSS VDD VDD LOGIC_ABSENT sky130_fd_sc_hd__inv_1
xlogic_present LOGIC_ABSENT VSS VSS VDD VDD LOGIC_PRESENT sky130_fd_sc_hd__inv_1
* TG = SLEEP or LOGIC_ABSENT: the trickle header on while awake
xtrickle_gate SLEEP LOGIC_ABSENT VSS VSS VDD VDD TGD sky130_fd_sc_hd__or2_1
* RTG (143 squares of high_po, about 46 kOhm) into CTG (8 x 8 um MIM, about 0.13 pF, to VDD): MT's gate falls over about 7 ns, not the gate's
* 0.3 ns, so MT's current ramps while VDDA charges: its 1.2 mA saturation current at ff hot (eight at once, 10.1 mA,
* set column_inrush_peak at EN) is never reached; at ss cold VDDA is still up within 25 ns of EN
XRTG TGD TG VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=50 mult=1 m=1
XCTG TG VDD sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
* MG = not (PWR and LOGIC_PRESENT): the main header on from PWR
xmain_gate PWR LOGIC_PRESENT VSS VSS VDD VDD MGD sky130_fd_sc_hd__nand2_1
* RMG with MH's gate: a soft turn-on, so that what VDDA still lacks of VDD is charged over nanoseconds
XRMG MGD MG VSS sky130_fd_pr__res_high_po_0p35 W=0.35 L=40 mult=1 m=1
.ends stailgm_header_drive

* stailgm_wake_gate: six wake lines (three high asleep, three low asleep) from the sequencer to a block on VDD, taken
* through kit gates on VDD that force their asleep levels while VDD_LOGIC is absent (design review R2-W3): with the
* logic supply down its outputs sit near 0 V, which would start the bias block's start-up and fast copy.
.subckt stailgm_wake_gate VDD VDD_LOGIC VSS SLEEP_IN SLEEP_B_IN FAST_IN FAST_B_IN FASTC_IN FASTC_B_IN SLEEP SLEEP_B FAST
+ FAST_B FASTC FASTC_B
xlogic_absent VDD_LOGIC VSS VSS VDD VDD LOGIC_ABSENT sky130_fd_sc_hd__inv_1
xlogic_present LOGIC_ABSENT VSS VSS VDD VDD LOGIC_PRESENT sky130_fd_sc_hd__inv_1
* high asleep: in or LOGIC_ABSENT; low asleep: in and LOGIC_PRESENT
xsleep SLEEP_IN LOGIC_ABSENT VSS VSS VDD VDD SLEEP sky130_fd_sc_hd__or2_1
xsleep_b SLEEP_B_IN LOGIC_PRESENT VSS VSS VDD VDD SLEEP_B sky130_fd_sc_hd__and2_1
xfast FAST_IN LOGIC_PRESENT VSS VSS VDD VDD FAST sky130_fd_sc_hd__and2_1
xfast_b FAST_B_IN LOGIC_ABSENT VSS VSS VDD VDD FAST_B sky130_fd_sc_hd__or2_1
* FASTC only with FAST: the sequencer ends FASTC first, but flops that power up unreset (EN high over a supply ramp)
* can hold FASTC with FAST ended, and the copy's eight diodes joined to NCORE then kept the core from starting (the
* start-up row's 10 us ramp at ss cold: the reference at 12.7 times its on-state value, the injector on)
xfastc FASTC_IN FAST_IN LOGIC_PRESENT VSS VSS VDD VDD FASTC sky130_fd_sc_hd__and3_1
xfastc_b FASTC_B_IN FAST_B_IN LOGIC_ABSENT VSS VSS VDD VDD FASTC_B sky130_fd_sc_hd__or3_1
.ends stailgm_wake_gate
