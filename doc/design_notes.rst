Design notes: failures met and their fixes
==========================================

Each line is a design failure met while building stailgm, its cause and the fix. "Prototype" runs are
scratch ngspice decks of the signal path with an ideal bias current, before the reference existed;
"bench" runs are the project's decks under ``signoff sim``.

Sizing table (current design)
-----------------------------

Every device of the cell (stailgm_cell and its blocks) and of the column's shared blocks (stailgm_bias,
stailgm_monitor): size, role and the reason for the size. Read from the schematics of this revision, not from a run:
W, L, nf and mult from ``xschem/*.sch``, the reason from the text beside each device (or the block's note where one
note covers several devices); the cell's own devices and the header drive from spice/stailgm_cell.spice. The
figures in "why" are the source's own, with the run it names; "no reason recorded" where it gives none. "sch" is
the block's schematic. W is the device's total width in um (nf fingers share it); m is the instance count (m copies
of W / L, one mismatch draw scaled as for their mean).

Drawn at these sizes (each script's size variables and generator calls read against its schematic):
layout/stailgm_eltp.tcl, stailgm_steer.tcl, stailgm_mirror.tcl (placed twice), stailgm_casbias.tcl,
stailgm_localbias.tcl, stailgm_sleep.tcl, stailgm_header.tcl, stailgm_clamp.tcl, stailgm_header_drive.tcl, and
stailgm_cell.tcl (the ON gates and VDDA's MIM; it places the blocks). stailgm_bias and stailgm_monitor have no
layout script: schematic only. Drawn but not in the schematics (LVS drops them as shorted): 8 dummy fingers in each
mirror, 40 in the local bias. Left out: the route estimates the schematic cell had beside it (wire capacitance, not
designed devices; gone since the macro takes the drawn cell) and stailgm_wake_gate (the bias block's wake-line kit gates, in the macro's and the column's netlists).

.. list-table:: stailgm_eltp, ELTP core (drawn: layout/stailgm_eltp.tcl)
   :header-rows: 1
   :widths: 17 12 11 18 28 14

   * - device
     - type
     - W / L / fingers or mult
     - role
     - why this size
     - source of the figure
   * - MA1P, MA1M, MA2P, MA2M, MA3P, MA3M
     - nfet_01v8_lvt
     - 12 / 11, nf 1
     - cell A's pairs (XP-X1, X1-X2, X2-XN) on tails TA1-TA3
     - 16x the area of W=3 L=2.75 at the same W/L (1.09): X offset sigma 1.33 mV against 4.46 mV; lvt for low
       VGS under the PMOS mirror
     - sch (scratch deck, tt, 100 draws; core bench, extracted: 0.27% FS tt)
   * - MB1P, MB1M, MB2P, MB2M, MB3P, MB3M
     - nfet_01v8_lvt
     - 12 / 11, nf 1
     - cell B's pairs on tails TB1-TB3, drains crossed to A's
     - as cell A's
     - sch
   * - MDUM0L, MDUM0R, MDUM1L, MDUM1C, MDUM1R, MDUM2L, MDUM2R
     - nfet_01v8_lvt
     - 12 / 11, nf 1
     - row-end and row-1 centre dummies, all on VSS
     - W, L of the pairs
     - sch
   * - RAVG1A-D, RAVG2A-D, RAVG3A-D
     - res_high_po_2p85
     - 2.85 / 15, 4 in series a resistor
     - averaging string XP-X1-X2-XN
     - 7.36 kOhm a resistor, 22 kOhm across a 1 kOhm source: 8.3% attenuation; 2p85 not 0p69 (31 kOhm into 3 pF:
       a 60 ns pole at the wake)
     - sch (scratch op, tt; wakeup bench)
   * - RDUML, RDUMR
     - res_high_po_2p85
     - 2.85 / 15
     - dummy strips at the string's ends, on VSS
     - one segment of the string
     - sch

.. list-table:: stailgm_steer, Y side (drawn: layout/stailgm_steer.tcl; finger form as drawn, W a finger,
   nf 1, m fingers, R102)
   :header-rows: 1
   :widths: 17 12 11 18 28 14

   * - device
     - type
     - W / L / fingers or mult
     - role
     - why this size
     - source of the figure
   * - MSA1, MSA2, MSA3, MSB1, MSB2, MSB3
     - nfet_01v8
     - 2.5 / 4, m 28
     - tail sinks IT on TA1-TA3, TB1-TB3, gate NBIAS
     - MND's finger, so IP/(3 IT) is a finger count; 280 um2 for A/B tail match (feedthrough); L=4 leaves 68 mV
       over Vdsat at worst
     - sch (op, tt: 23.2 uA; headroom bench, ss 1.62 V 0 C res low)
   * - MND
     - nfet_01v8
     - 2.5 / 4, m 58
     - NBIAS diode, drain of the replica halves (the replica leg drawn twice)
     - twice 29 of the sinks' 28 fingers: IP/(3 IT) = 1.036 designed excess keeps the weak cell on at full steer;
       the leg drawn twice so NBIAS settles on twice MND's gm after the slices let go (sixth round)
     - sch (ratio bench)
   * - M5A, M5B, M5C, M6A, M6B, M6C
     - pfet_01v8_lvt
     - 3.75 / 4, m 4
     - quad halves (M5 gate YP into TB1-3, M6 gate YN into TA1-3), well at QS
     - lvt, W/L 3.75: QS low enough that MT at L=2 keeps its VSD over Vdsat at sf 1.62 V 0 C res low; at
       Y = +200 mV the quad's share of a tail stays clear of its sink's current in every part, so the wake settles
       per part (sixth and seventh rounds); 60 um2 a half for Y offset
     - sch (op; the drawn block's corners)
   * - MRA, MRB
     - pfet_01v8_lvt
     - 3.75 / 4, m 8
     - replica halves (gates YP, YN), well at QSR, into MND (the leg drawn twice)
     - a quad half's size, so QSR follows QS at every Y; at ff hot out of saturation, QSR within 40 mV of QS, ratio
       unmoved
     - sch (op)
   * - MT
     - pfet_01v8
     - 7 / 2, m 12
     - quad tail IP, gate PBIAS
     - L as the PBIAS diode for IP/(3 IT) match; L=2 (from 3) for headroom (Vdsat 0.24 V at L=3 left 2.4 mV at sf
       cold res low); L=1.5 left IP/(3 IT) on its bound, L=1.25 broke it; about 73 uA
     - sch (headroom and ratio benches; design notes, seventh round)
   * - MPN
     - pfet_01v8
     - 7 / 2, m 8
     - MT's replica: 2 IP/3 into the replica halves (the leg drawn twice)
     - 8 of MT's fingers on its gate line, MT's bin
     - sch
   * - MDS
     - nfet_01v8
     - 2.5 / 4, m 14
     - sink dummies, all on VSS
     - one at each end of the array's 7 rows, as drawn
     - sch
   * - MDQ
     - pfet_01v8_lvt
     - 3.75 / 4, m 4
     - quad dummies, all on QS
     - one at each end of the quad's 2 rows, as drawn
     - sch
   * - MDR
     - pfet_01v8_lvt
     - 3.75 / 4, m 4
     - replica dummies, all on QSR
     - one at each end of the replica's 2 rows, as drawn
     - sch
   * - MDT
     - pfet_01v8
     - 7 / 2, m 2
     - tail dummies, all on VDDA
     - one at each end of the MT/MPN row, as drawn
     - sch
   * - MQSH
     - nfet_01v8
     - 1 / 0.5
     - QS to VSS asleep
     - without it the 60 ns re-wake read 1.04% FS (0.49% with it and VDDA to VSS); no stronger: QS must not fall
       under the tails faster than their holds
     - sch (rewake bench; junctions bench)
   * - MQRH
     - nfet_01v8
     - 0.84 / 4
     - QSR to VSS asleep
     - weak: a reset as MQSH's took QSR 447 mV under NBIAS at ss cold; none leaves QSR's p+ 512 mV over VDDA;
       W=0.84 for the leg drawn twice (at 0.42 QSR's p+ read 105 mV over VDDA at sf cold)
     - sch (junctions bench, schematic)

.. list-table:: stailgm_mirror, output mirror, two a cell (xmirp, xmirn) (drawn: layout/stailgm_mirror.tcl)
   :header-rows: 1
   :widths: 17 12 11 18 28 14

   * - device
     - type
     - W / L / fingers or mult
     - role
     - why this size
     - source of the figure
   * - MIN, MOUT
     - pfet_01v8
     - 24 / 0.75, nf 4
     - 1:1 mirror pair, wells on VDD
     - 18 um2 for MIN-MOUT VT match: linearity under mismatch up to 0.97% FS sf cold (1.12% at W=16 L=0.5); W=32
       L=1 left 46 deg (CC 16 x 16); 4 fingers for a common centroid
     - sch (make linearity-mismatch, 30 seeds; headroom bench: 74-167 mV over Vdsat)
   * - MCIN, MCOUT
     - pfet_01v8
     - 48 / 0.5, nf 6
     - cascodes from VCAS, wells on VDD
     - Vdsat 0.15 V (0.22 V at W=16) to fit VDDA - IN, 0.50 V at ff hot, with MIN's
     - sch
   * - MF
     - nfet_01v8_lvt
     - 80 / 0.5, nf 10
     - level-shift follower, isolated p-well, body at GF
     - no body effect, VGS 0.47-0.52 V (body at VSS: 80 mV short at 1.98 V hot); W=10 at 24 uA put IN at 1.55-1.63 V
       at ff hot
     - sch (headroom bench)
   * - MFS
     - nfet_01v8
     - 30 / 4, nf 6
     - follower sink, 12 uA from NBIAS
     - no reason recorded for W/L (note: MF's gm at this current sets the loop's second pole)
     - sch
   * - CC
     - cap_mim_m3_1
     - 25 x 25 um (1.21 pF)
     - loop's dominant pole, IN to VSS
     - 72.1-75.0 deg at the nine macro corners, X bandwidth 35.7 MHz ss hot; 21 x 21 left 66.1 deg
     - sch (CI run)

.. list-table:: stailgm_casbias, cascode line VCAS (drawn: layout/stailgm_casbias.tcl)
   :header-rows: 1
   :widths: 17 12 11 18 28 14

   * - device
     - type
     - W / L / fingers or mult
     - role
     - why this size
     - source of the figure
   * - RB
     - res_high_po_0p35
     - 0.35 / 38.8
     - drop IB x RB under VDDA: MIN/MOUT's VSD
     - MCB and the mirror devices share one budget at sf 1.62 V 0 C res low, about 6 mV an um of RB; with the
       seventh round L=39.5 left MCB 52.4 mV and MIN/MOUT 60.6, L=38.5 59.0 and 55.1: L=38.8 between
     - sch (headroom bench, CI run; design notes)
   * - MCD
     - pfet_01v8
     - 12 / 0.5, nf 2
     - diode copy of the cascodes, well at VDD
     - 1/4 of MCIN/MCOUT's W (48), so its current density is the cascodes'
     - sch
   * - MCB
     - nfet_01v8
     - 20 / 4, nf 4
     - IB sink from NBIAS
     - L=4 as the NBIAS diode; IB about 1/4 of a mirror's input current
     - sch
   * - MVSH
     - pfet_01v8
     - 1 / 0.15
     - VCAS to VDD asleep
     - holds VCAS against leakage, charges the cascodes' 1 pF of gate within the 60 ns shortest sleep
     - sch
   * - MVFD
     - nfet_01v8
     - 1 / 0.15
     - fading pull-down on VCAS at the wake
     - only out-pulls MCD's few uA near VSS; with the fade READY 1.33 -> 0.53% FS ss cold, 1.24 -> 0.28% sf cold
     - sch (wakeup bench, four EN phases)
   * - MVFE
     - nfet_01v8
     - 2 / 0.15
     - MVFD's source switch, on SLEEP_B
     - twice MVFD, so its drop stays small during the fade
     - sch
   * - MFGU
     - pfet_01v8
     - 2 / 0.15
     - FGV to SLEEP asleep, well at VDD
     - FGV at its asleep level within a few ns of SLEEP (RFD alone: 160 ns); no figure for W
     - sch
   * - RFD
     - res_high_po_0p35
     - 0.35 / 270 (about 300 kOhm)
     - fade RC with CFD on FGV
     - 147-174 ns time constant; a 40 ns one left 0.59% on one EN phase
     - sch (scratch deck of the cell alone; design notes)
   * - CFD
     - cap_mim_m3_1
     - 16 x 16 um (about 0.5 pF)
     - fade RC with RFD
     - as RFD
     - sch

.. list-table:: stailgm_localbias, PBIAS, NBIAS and their wake slices (drawn: layout/stailgm_localbias.tcl)
   :header-rows: 1
   :widths: 17 12 11 18 28 14

   * - device
     - type
     - W / L / fingers or mult
     - role
     - why this size
     - source of the figure
   * - MPD
     - pfet_01v8
     - 9 / 2, m 4
     - PBIAS diode on VDDA, takes IB (four units, about 32 uA tt)
     - L as MT and MPN, so IP = 84/36 IB by W; four units so PBIAS settles on four units' gm after the slices let go
       (two left READY 1.13% FS in one part at ss cold on the drawn cell: seventh round on the drawn cell)
     - sch
   * - MPI
     - nfet_01v8
     - 4 / 0.5
     - MPD's drain to PBIAS, awake only
     - W with IB's four units (with IB at two units MPI at W=8, four times its width then, read the same wake:
       not what sets PBIAS's settling)
     - sch
   * - MDPD
     - nfet_01v8
     - 0.42 / 0.15
     - IB's line to VSS asleep
     - no reason recorded (minimum size)
     - sch
   * - MNSL
     - nfet_01v8
     - 1 / 0.15
     - NBIAS to VSS asleep
     - no reason recorded
     - sch
   * - CNB
     - cap_mim_m3_1
     - 22 x 22 um (1 pF)
     - NBIAS to VSS
     - 1 pF with the sinks' 12 pF of gate damps the FAST-edge charge
     - sch
   * - MPDF
     - pfet_01v8
     - 9 / 2, m 8
     - PBIAS slices on IBF (8 of IB's units) while FAST
     - 8 units of MPD
     - sch
   * - MPXS
     - nfet_01v8
     - 0.6 / 0.15
     - ties the PBIAS slices to PBIAS while FAST
     - small, to keep its charge off PBIAS
     - sch
   * - MPXD
     - nfet_01v8
     - 0.42 / 0.15
     - charge dummy on FAST_B
     - takes back MPXS's channel charge; no figure for W
     - sch
   * - MPYF
     - pfet_01v8
     - 9 / 3, m 10
     - PY gate-line diode on VDD, on IBY (10 of IB's units)
     - 10 units W=9 L=3 (MPD's unit before the seventh round), at L=3 with MPNF, the NBIAS slices' own family
     - sch
   * - MPYO
     - pfet_01v8
     - 1 / 0.35
     - PY to VDD while FAST is low
     - no reason recorded
     - sch
   * - MPNF
     - pfet_01v8
     - 7 / 3, m 40
     - NBIAS slices' PMOS, gate PY, on VDD
     - 10 copies of MPN's finger at L=3 (MPN is now at L=2; the slices keep their own family): MPN's VSG, 10x the replica's current (about 250 uA)
     - sch
   * - MQRF
     - pfet_01v8
     - 30 / 2, nf 6, m 10
     - level shift QF into NX, well at QF
     - holds MPNF's drain near MPN's (about 60 mV short at ss cold); W=55 took a fifth of the NBIAS error, not taken
     - sch (the last revision's notes)
   * - MNNF
     - nfet_01v8
     - 2.5 / 4, m 290
     - NBIAS slices' diodes into NX
     - 10 copies of MND as separate fingers (about 9 mV more VGS than nf=29), so NX sits where MND will
     - sch
   * - MNXS
     - nfet_01v8_lvt
     - 6 / 0.15
     - ties the NBIAS slices to NBIAS while FAST
     - lvt for a low on-resistance at 0.7 V
     - sch
   * - MNXD
     - nfet_01v8_lvt
     - 3 / 0.15
     - charge dummy on FAST_B
     - takes back MNXS's channel charge; no figure for W
     - sch
   * - MNXH
     - nfet_01v8
     - 0.42 / 0.15
     - NX to VSS asleep
     - minimum: W=2 and 4 raised the 60 ns re-wake from 1.04 to 1.39, 1.28% FS; NX up to 94 mV over QF (limit 100)
     - sch (rewake_short, rewake; junctions bench)
   * - MQFH
     - nfet_01v8
     - 0.42 / 0.15
     - QF to VSS asleep
     - minimum size (W7); no other reason recorded
     - sch

.. list-table:: stailgm_sleep, asleep holds (drawn: layout/stailgm_sleep.tcl)
   :header-rows: 1
   :widths: 17 12 11 18 28 14

   * - device
     - type
     - W / L / fingers or mult
     - role
     - why this size
     - source of the figure
   * - MVSW
     - nfet_01v8
     - 0.42 / 1
     - VDDA to VSS asleep
     - slow on purpose: W=3 L=0.15 put VDDA 572 mV under QS at ss cold; here PBIAS leads it by 213 mV at most
     - sch (junctions bench, schematic)
   * - MRTA1, MRTA2, MRTA3, MRTB1, MRTB2, MRTB3
     - nfet_01v8
     - 0.42 / 0.15
     - tails TA1-3, TB1-3 to VSS asleep
     - minimum; core and quad cannot leave charge on the tails
     - sch
   * - MPBH
     - nfet_01v8
     - 1 / 0.15
     - PBIAS to VSS asleep
     - about 3 pF of MT, MPN and MPD gate to discharge; no other figure
     - sch
   * - MIBH
     - nfet_01v8
     - 0.42 / 0.15
     - IBF to VSS asleep
     - minimum
     - sch
   * - MGPH, MGNH
     - nfet_01v8
     - 0.42 / 0.15
     - mirror gate lines GP, GN to VDDA asleep (NMOS pass)
     - minimum (held at VSS instead: READY 27-32% FS at ss cold)
     - sch (design notes)
   * - MGPP, MGNP
     - pfet_01v8
     - 0.42 / 0.15
     - PMOS halves of those passes, well at VDDA
     - minimum; the NMOS alone holds GP only to SLEEP less VT while VDDA is over 0.9 V
     - sch
   * - MGLSP, MGLSN
     - pfet_01v8
     - 2 / 0.15
     - limiter switches on CLAMP_B, well at VDD
     - W=2 drops a few mV at MGLP's 10-30 uA
     - sch
   * - MGLP, MGLN
     - pfet_01v8_hvt
     - 3.5 / 0.75
     - gate-line limiter diodes from VDDA while the clamp is shut
     - L as MIN; hvt so the limit rises where VT is high; W=6, 5, 4 left READY 2.77, 1.87, 0.97% sf cold, svt W=3
       1.71% ss cold
     - sch (EN phase 2 runs; column_inrush_peak 10.9 mA with the gate line pulled to VSS)

.. list-table:: stailgm_header, power gate VDD to VDDA (drawn: layout/stailgm_header.tcl)
   :header-rows: 1
   :widths: 17 12 11 18 28 14

   * - device
     - type
     - W / L / fingers or mult
     - role
     - why this size
     - source of the figure
   * - MH
     - pfet_01v8_hvt
     - 100 / 0.15, nf 10
     - main header, gate MG (from PWR)
     - 18 mV drop at 360 uA at ss/sf 1.62 V 0 C (budget 40 mV); hvt for off leakage at ff 1.98 V 85 C (budget
       100 nA)
     - sch
   * - MT (header)
     - pfet_01v8_hvt
     - 7 / 0.15
     - trickle header, gate TG (from EN)
     - current limit 1.16 mA ff hot, 0.51 mA ss cold; charges VDDA's 1 pF within about 20 ns at ss cold, before MH
       at edge 4
     - sch (inrush rows)

.. list-table:: stailgm_clamp, output clamp (drawn: layout/stailgm_clamp.tcl)
   :header-rows: 1
   :widths: 17 12 11 18 28 14

   * - device
     - type
     - W / L / fingers or mult
     - role
     - why this size
     - source of the figure
   * - MCN
     - nfet_01v8
     - 10 / 0.15, nf 2
     - transmission gate OUTP-OUTN until READY, on CLAMP
     - about 0.3 kOhm on against 1.2 kOhm of each column diode: the clamped difference about a tenth of the free one
     - sch
   * - MCP
     - pfet_01v8
     - 10 / 0.15, nf 2
     - its PMOS half, on CLAMP_B, well at VDD
     - as MCN
     - sch

.. list-table:: stailgm_header_drive, the headers' gate drive (spice/stailgm_cell.spice; drawn:
   layout/stailgm_header_drive.tcl)
   :header-rows: 1
   :widths: 17 12 11 18 28 14

   * - device
     - type
     - W / L / fingers or mult
     - role
     - why this size
     - source of the figure
   * - xlogic_absent, xlogic_present
     - sky130_fd_sc_hd__inv_1
     - kit cell
     - LOGIC_ABSENT: high while VDD_LOGIC is under about half VDD, holds both headers off (R98)
     - the smallest cells: MH's gate (about 0.3 pF) is switched once VDDA is charged, so a slow edge costs nothing
     - cell.spice
   * - xtrickle_gate
     - sky130_fd_sc_hd__or2_1
     - kit cell
     - TG = SLEEP or LOGIC_ABSENT
     - as above
     - cell.spice
   * - xmain_gate
     - sky130_fd_sc_hd__nand2_1
     - kit cell
     - MG = not (PWR and LOGIC_PRESENT)
     - as above
     - cell.spice
   * - XRTG
     - res_high_po_0p35
     - 0.35 / 50 (143 squares, about 46 kOhm)
     - with CTG, TG's fall over about 7 ns
     - MT's 1.2 mA saturation current at ff hot (10.1 mA for eight) is never reached; VDDA up within 25 ns of EN at
       ss cold
     - cell.spice (column_inrush_peak)
   * - XCTG
     - cap_mim_m3_1
     - 8 x 8 um (about 0.13 pF), to VDD
     - with RTG
     - as RTG
     - cell.spice
   * - XRMG
     - res_high_po_0p35
     - 0.35 / 40
     - with MH's gate, a soft turn-on
     - what VDDA still lacks of VDD is charged over nanoseconds; no figure for L
     - cell.spice

.. list-table:: stailgm_cell's own devices (spice/stailgm_cell.spice; drawn: layout/stailgm_cell.tcl)
   :header-rows: 1
   :widths: 17 12 11 18 28 14

   * - device
     - type
     - W / L / fingers or mult
     - role
     - why this size
     - source of the figure
   * - xon_sleep, xon_pwr_b, xon_fast_b, xon_clamp_b
     - sky130_fd_sc_hd__or2b_1
     - kit cell
     - ON gates (VDD_LOGIC) of the lines high asleep: held high while ON is low
     - no reason recorded
     - cell.spice
   * - xon_sleep_b, xon_pwr, xon_fast, xon_clamp
     - sky130_fd_sc_hd__and2_1
     - kit cell
     - ON gates of the lines low asleep: held low while ON is low
     - no reason recorded
     - cell.spice
   * - xcdd
     - cap_mim_m3_1
     - 22 x 22 um (1 pF)
     - VDDA's decoupling to VSS
     - sized for the wake: the trickle header charges it within about 20 ns at ss cold (it was 10 pF)
     - cell.spice (inrush rows; design notes)

.. list-table:: stailgm_bias, the column's bias block (schematic only)
   :header-rows: 1
   :widths: 17 12 11 18 28 14

   * - device
     - type
     - W / L / fingers or mult
     - role
     - why this size
     - source of the figure
   * - MP1
     - pfet_01v8
     - 10 / 1
     - core PMOS diode
     - a 10 um finger, L=1; 8 uA at tt
     - sch
   * - MP2
     - pfet_01v8
     - 40 / 1, nf 4
     - the core's K side
     - K = 4 x MP1; well at its source, so K is pure W
     - sch
   * - MP2C
     - pfet_01v8_lvt
     - 10 / 0.35
     - MP2's cascode, gate PCORE
     - lvt so MP2 keeps 0.55 V at ss 1.62 V 0 C; W=10 keeps its gate off PCORE for the wake
     - sch
   * - RDEG
     - res_high_po_1p41
     - 1.41 / 12.1
     - a quarter of the degeneration, poly
     - 2.9 kOhm (+4.6% 0-85 C); 8% under the uncascoded core's, so IB stays 7.7 uA at tt
     - sch
   * - RDEGN
     - res_generic_nd
     - 1 / 72.5
     - the rest of the degeneration, n+ diffusion
     - 8.7 kOhm (+12.8% 0-85 C): the current rises about 17% over 0-85 C, not 25%
     - sch
   * - MN1
     - nfet_01v8
     - 4 / 1
     - core NMOS diode on NCORE, the unit of every output
     - 2 uA/um, Vdsat 0.12 V
     - sch
   * - MN2
     - nfet_01v8
     - 4 / 1
     - mirror of MN1
     - as MN1
     - sch
   * - MN2C
     - nfet_01v8_lvt
     - 16 / 0.35, nf 4
     - MN2's cascode, gate NCORE
     - lvt W=16 L=0.35: low VGS, little gate on NCORE; MN2's VDS no longer follows PCORE
     - sch
   * - CNF
     - cap_mim_m3_1
     - 22 x 22 um (1 pF)
     - NCORE filter
     - filters the core's noise for every output; no other figure
     - sch
   * - MNCS
     - nfet_01v8
     - 0.42 / 0.15
     - core and outputs off asleep
     - no reason recorded
     - sch
   * - MPCS
     - pfet_01v8
     - 0.42 / 0.35
     - core off asleep
     - L=0.35: 2 pA/um off at ff 85 C (L=0.15 leaks 10 nA/um)
     - sch
   * - MSU
     - nfet_01v8
     - 2 / 0.5
     - start-up injector on PCORE
     - no reason recorded (under 1e-11 A once started)
     - sch
   * - MSS
     - nfet_01v8
     - 2 / 0.5
     - senses NCORE
     - no reason recorded (a running core holds SUG at about 8 mV)
     - sch
   * - MSP
     - pfet_01v8
     - 0.42 / 20
     - weak pull-up of SUG
     - 0.3-0.85 uA
     - sch
   * - MSD
     - nfet_01v8
     - 0.42 / 0.15
     - SUG to VSS asleep
     - no reason recorded
     - sch
   * - MSDW
     - nfet_01v8
     - 4 / 0.15
     - beside MSD, takes CSU's kick at a sleep
     - about 10x MSD's current: MSD alone left SUG 505-673 mV under VSS
     - sch (R120)
   * - CSU
     - cap_mim_m3_1
     - 8 x 8 um (130 fF)
     - start-up kick from SLEEP_B
     - core running in 30-60 ns
     - sch
   * - RCSU
     - res_high_po_0p35
     - 0.35 / 17 (about 20 kOhm)
     - in series with CSU (2.6 ns)
     - without it SLEEP_B's edge kicked SUG 317 mV under VSS at ss cold
     - sch (junctions bench)
   * - MIB1-MIB8
     - nfet_01v8
     - 4 / 1, m 4
     - IB1-8, one a cell, about 32 uA
     - four units of MN1 each, separate devices, for the PBIAS diode's four units
     - sch (design review's estimate, not simulated)
   * - MP1F, MP2F, MP2CF, MN1F, MN2F, MN2CF
     - as MP1, MP2, MP2C, MN1, MN2, MN2C
     - as those, m 8
     - fast copy of the core while FASTC
     - 8 units of each core device, one instance each
     - sch
   * - RDEGF1-8, RDEGNF1-8
     - as RDEG, RDEGN
     - as those
     - the fast copy's degeneration
     - 8 instances each: the kit's res_high_po_1p41 drops m when mult is set
     - sch
   * - MPCO
     - pfet_01v8
     - 1 / 0.35
     - copy off while FASTC is low
     - no reason recorded
     - sch
   * - MNCO
     - nfet_01v8
     - 1 / 0.15
     - copy off while FASTC is low
     - no reason recorded
     - sch
   * - MSUF
     - nfet_01v8
     - 4 / 0.5
     - the copy's start-up injector
     - no reason recorded
     - sch
   * - MSSF
     - nfet_01v8
     - 2 / 0.5
     - senses the running copy
     - no reason recorded
     - sch
   * - MSPF
     - pfet_01v8
     - 0.42 / 20
     - weak pull-up of SUGF while FASTC
     - no reason recorded
     - sch
   * - MSDF
     - nfet_01v8
     - 0.42 / 0.15
     - SUGF to VSS while FASTC is low
     - no reason recorded
     - sch
   * - MSCF
     - nfet_01v8
     - 8 / 0.15, nf 2
     - SUGF's clamp at FASTC's end, gate NCF
     - CSUF kicked SUGF 467-567 mV under VSS before; no figure for W
     - sch (R120)
   * - CSUF
     - cap_mim_m3_1
     - 8 x 8 um (130 fF)
     - FASTC's rise kicks the copy on
     - no reason recorded
     - sch
   * - MNCF
     - nfet_01v8_lvt
     - 2 / 0.15
     - joins the copy's line to NCORE while FASTC
     - lvt for a low on-resistance at 0.7 V
     - sch
   * - MNCFD
     - nfet_01v8_lvt
     - 1 / 0.15
     - charge dummy on FASTC_B
     - takes back MNCF's channel charge
     - sch
   * - MPGS
     - nfet_01v8
     - 4 / 0.15
     - FGN to NCORE while FAST
     - W=4 from 1: FGN carries about 580 um2 of fast-output gates; PBIAS came up sooner
     - sch (scratch wake runs)
   * - MPGO
     - nfet_01v8
     - 0.42 / 0.15
     - after FAST, RGO drains FGN
     - no reason recorded
     - sch
   * - RGO
     - res_high_po_0p35
     - 0.35 / 450 (500 kOhm)
     - FGN's fade after FAST
     - with the fast outputs' gates the current fades over about 100 ns
     - sch
   * - MPGD
     - nfet_01v8
     - 0.42 / 0.15
     - FGN to VSS asleep
     - no reason recorded
     - sch
   * - MIBF1-MIBF8
     - nfet_01v8
     - 4 / 1, m 8
     - IBF1-8, about 64 uA while FAST
     - 8 units of MIB, one draw: a fast current, not a matched one
     - sch
   * - MIBY1-MIBY8
     - nfet_01v8
     - 4 / 1, m 10
     - IBY1-8 into each cell's PY line, about 80 uA while FAST
     - 10 units of MIB
     - sch
   * - MP2H
     - nfet_01v8
     - 0.42 / 0.15
     - P2D to VSS asleep
     - minimum; P2D floated at a level set by the sleep's length (W7)
     - sch
   * - MP2FH
     - nfet_01v8
     - 0.42 / 0.15
     - P2DF to VSS while the copy is off
     - minimum; a fixed start for each wake (W7)
     - sch
   * - MN2H
     - nfet_01v8
     - 0.42 / 0.15
     - N2D to VSS asleep
     - minimum; MN2C's gate coupled N2D 178 mV under VSS at ss cold
     - sch (junctions bench)
   * - MN2FH
     - nfet_01v8
     - 0.42 / 0.15
     - N2DF to VSS while the copy is off
     - minimum; N2DF 171 mV under VSS 60 ns into a sleep at ss cold
     - sch

.. list-table:: stailgm_monitor, supply monitor (schematic only)
   :header-rows: 1
   :widths: 17 12 11 18 28 14

   * - device
     - type
     - W / L / fingers or mult
     - role
     - why this size
     - source of the figure
   * - RA1, RA2
     - res_high_po_0p35
     - 0.35 / 220
     - VA = VDD / 2
     - about 250 kOhm each, 3.6 uA at 1.8 V while EN; same width, so the ratio is one of lengths
     - sch
   * - RB1, RB2
     - res_high_po_0p35
     - 0.35 / 222.8, 0.35 / 213.5
     - VB = 0.487 VDD_LOGIC, from PB (MSB's drain) to VSS
     - OK falls under VDD = 0.971-0.973 VDD_LOGIC (make monitor): at 0.91 READY came 300 ns early on a 10 us ramp; at
       0.96 READY's error after it 1.03% FS; RB1 3.7 um shorter than with the switch at the foot, for MSB's 10 mV
     - sch (CI run of e9f6b32, ss cold; make monitor)
   * - MSA
     - nfet_01v8
     - 1 / 0.15
     - the VDD divider's switch at its foot, open asleep
     - about 1 kOhm on, 0.2% of the divider
     - sch
   * - MSB
     - pfet_01v8_hvt
     - 2 / 0.15
     - the VDD_LOGIC divider's switch at its top, gate ENB: VB rests at VSS asleep
     - 10 mV drop at 1.62 V (9.3-10.1 over the corners); hvt: a regular-VT W=2 leaked 80 nA into the divider asleep
       at ff hot, the hvt 0.05 nA
     - sch (scratch runs of the block alone)
   * - MPI, MNI
     - pfet_01v8, nfet_01v8
     - 0.42 / 0.15, 0.42 / 0.5
     - ENB for MSB
     - one gate load; MNI at L=0.5 for its leakage asleep, when ENB is high
     - sch
   * - CVB
     - cap_mim_m3_1
     - 4 x 4
     - VB's soft start (34 fF)
     - M2 takes little of the tail until D1 is down; OK's dip at a wake went with 3 x 3 over the corners (0.35 V
       at 1 x 1, 0.15 V at 2 x 2, at ss hot); a wake begun with VDD at 90% is held 21-35 ns after EN
     - sch (scratch runs of the block alone; make monitor)
   * - M1, M2
     - nfet_01v8
     - 4 / 1
     - comparator pair: M1 on VA feeds D1, M2 on VB the output
     - a few mV of offset (0.5% of the threshold)
     - sch
   * - MTL
     - nfet_01v8
     - 0.42 / 8
     - tail, gate EN
     - 1-3 uA over the corners
     - sch
   * - MP1, MP2 (monitor)
     - pfet_01v8
     - 2 / 1
     - mirror load
     - area for matching; D1 (about 40 fF) comes down from about 1.25 V asleep to 0.63 V at a wake, 9-17 ns on the
       whole tail while VB is low and about 20 ns at ss hot on half of it, which is why VB must lag
     - sch (scratch runs of the block alone)
   * - MPOK
     - pfet_01v8
     - 0.42 / 0.15
     - OK high asleep
     - minimum: VDD_OK is high from EN on
     - sch

Failures met and their fixes
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure (where seen)
     - cause
     - fix
   * - grid error 6.6% FS at tt: out(Y = 100 mV) / out(Y = 200 mV) = 0.58 (prototype)
     - the PMOS quad at Vov 0.12 V steers in weak inversion, faster than the square law that makes
       sqrt(I5) - sqrt(I6) linear in Y
     - source degeneration of each quad device (res_high_po, 2.5 kOhm): 0.75% FS at tt (bench)
   * - linearity 0.83% FS at tt with the quad fully steered (prototype)
     - IP = 76.5 uA < 2 IT = 78 uA (channel-length modulation of the quad tail): the steered-off cell
       kept about 1 uA and saturated inside the X sweep (design review R4)
     - quad tail W 300 -> 345 with its own diode, IP about 2.1 IT: 0.1% FS at tt (prototype)
   * - quad tail from PBIAS (W=100 L=1) kept 0.2 V of VSD at sf cold against a Vdsat of 0.14-0.16 V,
       and its current fell 6% (prototype)
     - 0.8 uA/um is too dense for the 0.2 V left under VDDA by the quad's source
     - W=345 at 0.25 uA/um (Vdsat 0.09 V), biased by its own diode from NBIAS
   * - ELTP pairs at W/L = 1.5 (L = 1 or 2): 0.7-0.74% FS deviation at tt; W = 5: 1.1% (prototype)
     - square-law compression of each pair, against an expansion from the short channel that grows with W
     - W=3 L=1, where the two cancel to first order: 0.1% FS at tt (prototype), 0.35% with the mirrors (bench)
   * - mirror loop: 18 deg phase margin at a 515 MHz crossover (prototype)
     - no dominant pole: IN is a high-impedance node with only the pair drains on it, and the second pole
       (follower output into the 0.7 pF of the mirror gates) sits near 500 MHz
     - 0.35 pF MIM from IN to VSS: 72 deg at tt, 71 deg at ss hot, worst of 18 loop and input cases (bench)
   * - feedthrough 3-sigma 4.5% FS at tt, 30 samples (bench)
     - the quad's degeneration resistors, res_high_po 0.35 um x 1.5 um, mismatch about 3%: 1 mV of Y offset
     - the same 2.5 kOhm as 1.41 um x 9.5 um: 1.9% FS 3-sigma (bench)
   * - linearity 69% FS at ff hot: one point of the X sweep read 0.6 uA (bench)
     - the mirror input IN sat at 1.55-1.63 V at ff hot, the input cascode in triode, and the DC sweep
       found a wrong solution at one step
     - follower MF W 10 -> 40 at 12 uA instead of 24 uA: IN 1.44-1.52 V at ff hot, 0.84-0.92 V at sf cold
   * - wake-up deck wrote one file named ``wakeup_.txt`` (bench)
     - ngspice vectors made with let live in one plot: a counter made before an analysis is gone after it
     - loops run on control variables (foreach) instead of vectors
   * - DC decks: the sequencer's nodesets were ignored ("nodeset on non-existent node") (bench)
     - the sequencer sits one level down, in stailgm_core (xdut.xcore.xseq)
     - nodeset paths corrected; every DC and AC deck voids its run unless READY is high after its
       operating point
   * - reference with all of its degeneration in n+ diffusion: full scale 0.9 uA at ff hot from one operating
       point (whole-macro harness)
     - n+ diffusion and the quad's poly degeneration go to different resistor corners: the quad's I R no longer
       tracks and the weak cell collapses
     - a quarter of the degeneration stays poly
   * - res_iso_pw as the reference's degeneration: terminal currents differ by 15% (reference alone)
     - the kit's pw2dn diode inside it has rs = 900e-12 Ohm
     - not used
   * - wake-up 304 ns at ss cold with the count at 8 edges: the output stayed at zero 50 ns after READY (bench)
     - the quad tail's gate (W=345 L=1, 2.9 pF) was biased by a local 8 uA diode, and slewed down from VDDA for
       300 ns; with no quad current both cells carry equal tails and the output is zero
     - quad tail W=108 on PBIAS, which the reference drives through its fast-settle path: 163 ns at ss cold (bench)
   * - DC decks at ff hot: READY low in the operating point, run voided (bench)
     - nodesets on the flops' output nets only: the READY flop's latches can sit either way with CLK low
     - seq/done_nodeset.py writes nodesets of the READY flop's master and slave latch nodes (as the kit layout
       names them), found in the cell netlist by its output net
   * - start-up deck unfinished after 30 minutes (bench)
     - the clock source, though at 0 V amplitude, put breakpoints every 10 ns into the 1 ms ramp (0.2 ns steps)
     - the clock starts after the ramps end: the 1 ms ramp takes seconds
   * - active-current row passed a dead macro (0 uA is under the 400 uA limit) (review of the benches)
     - the deck checked READY but not that the analog path was biased
     - the deck voids its run unless each column diode carries at least 10 uA; checked with EN held low. The
       feedthrough and bandwidth decks likewise void a run with no full-scale output or no gain
   * - headroom bench printed -370 mV of margin for every PMOS (bench)
     - signs of VDS and Vdsat for the pfet model
     - margins from magnitudes
   * - READY rose on the edge that opened the clamp: the output was still at 5% of full scale when READY
       rose (design review R23; wake bench record)
     - one flop drove the clamp, the end of the fast path and READY
     - a release flop on edge 8 for the clamp and FAST, READY registered two edges later: output error from
       READY on 0.05-0.09% FS at every corner (bench)
   * - the wake-up figure's band was centred on the record's last sample: a slow drift after release would
       read as settled (design review R24)
     - the on-state operating point only gated the figure (3%), it did not centre the band
     - band centred on the on-state operating point; a record that ends outside it gives no figure. The
       present design ends within 3e-5% of it at tt (bench)
   * - p+ drains of the quad (in its QS well) up to 0.20 V forward over QS for 8 ns, 17-25 ns after EN
       rises (junctions bench, ff hot; 0.16 V at ss cold)
     - the X inputs, driven at 1.1 V while asleep, hold the ELTP tails up through the pairs, and QS stays
       low until PBIAS falls and the quad's tail turns on
     - none: it passes in nanoseconds (row rail_junctions_switching, 300 mV); asleep the same junctions are
       reverse biased (row rail_junctions_asleep)
   * - core-alone bench: deviation 1.76-1.81% FS at tt, sf cold and ss hot with each drain into a bare pfet
       diode (drawn core, extracted)
     - a pfet diode holds DP and DN at VDD - 1.2 V: the pairs keep 0.31 V of VDS at tt and 0.09 V at sf cold,
       in triode
     - the drain loads made diodes through the mirrors' NMOS follower, as in the macro: DP, DN at 0.9-1.46 V,
       0.29-0.96% FS (benches/core.sp)
   * - core-alone bench: 1.30-1.32% FS at the cold corners with cell B's tails held off by an off nfet
     - in the macro the weak cell keeps 8-12% of the tail current at Y = +200 mV; a fully off cell B is a
       harsher case than the macro's
     - cell B's tails defined by 1 MOhm (about 0.5 uA), closer to the macro's weak cell
   * - Magic DRC via.5a, met2.5, via2.4a, licon.1 and mcon.1 in the core's first drawing
     - the generator's 0.23 um source and drain strips leave no metal past a via1; m2 stubs short of a via2;
       crossing tap bars left contact slivers at the ring's corners
     - m1 pads along the strip or the gate bus, longer m2 stubs, tap-bar contacts that stop 0.12 um short of
       the ends so crossing bars join as one contact
   * - model: ELTP law off by 2.4% of full scale at a 1 uA tail (model bench, tt)
     - each coefficient as a sum of it^0.5, it and it^1.5 cannot follow both the square law at the top and
       the exponential law at the bottom of 0.3-140 uA
     - powers it^0.5 to it^2.5: the law lies within 0.05 uA of every level (tt)
   * - model: full scale 3.6% above the transistors (model bench, tt)
     - the steering block held every tail at one level, while the weak cell's tail sits 0.12 V higher in the
       macro: the quad's output resistance gave the weak cell 0.35 uA less
     - the steering block loaded by the drawn core at X = +200 mV, its real next stage: 1.2-1.6% over the
       corners
   * - model bench with the planted cell-B fault: no figure (tail fit off by 1.8% at tt, then, with the
       steered-off points left out, by 1.4% for a cell A tail at ss cold; CI run)
     - a tail steered to nothing has a corner at zero current, and the quad's other side a corner at the same
       Y, which no polynomial follows
     - each tail as its 17 simulated values, 25 mV apart, interpolated linearly in the model: the fault reads
       47-56% FS grid error at every corner, and the model still tracks the transistors within 1.5%
   * - model: with the ELTP block's drains into the real mirrors, no law at ss cold (off by 2.3% at 1.4 uA)
       and full scale 3.8% low at ss hot (model bench)
     - in that block one cell carries the whole drain current, so at low tail currents the mirrors run far
       below the macro's 20-45 uA and move the drain level; in the macro both cells always feed them
     - the ELTP block's drains held by sources at the mirror input level of the macro's quiescent drain
       current; the steering block keeps the real mirrors as the core's load: 1.0-1.6% over the corners
   * - model: full scale 1.0-1.6% above the transistors at every corner (review R33)
     - the drains held at one level, where the macro's follow the output (84 mV apart at full scale) and the
       pairs' output conductance loses current into the mirror inputs (+0.5%); the mirror line fitted over
       5-90 uA, used over 20-45 uA (+0.55%)
     - the drains into the mirrors, each input topped up to the macro's drain current at full scale less the
       cell's own (the block then matches the macro's core output at full scale to 0.1%, tt); the mirror line
       over the steering block's drain currents (ratio within 0.01% of the macro's at ff hot). On the W=2 L=2
       pairs: -1.07 to +0.42% over the corners (held drains and 5-90 uA: -0.15 to +0.92%). What is left is
       the law: 0.2-0.4% FS at the full-scale tail (the top levels, past the macro's tails, bend the fit), and
       at ff hot the weak cell at 0.4-0.6 uA, below the lowest level fitted (about -0.7%)
   * - model bench with the planted cell-B fault, pairs L=2.75: no figure at sf cold (ELTP law off by 0.79% FS,
       guard 0.75%; 0.69% without the fault: CI-length run)
     - the sink gate levels went to 0.9 V, a pair tail of 67-99 uA against the 27-33 uA the steering gives; the
       five-power tail law bent to reach the top levels
     - levels 0.45-0.75 V (to 60-86 uA): the law's residual is 0.06-0.32% FS at the five corners and 0.07-0.37%
       with the fault, which reads 43-44% FS of grid error; the guard went down to 0.5%
   * - model bench on the three-stage core (six tails): no figure at ff hot (mirror block: 3 points in the
       drains' 41-49 uA) and, past that, the law's residual over its 0.5% guard at sf cold (0.57% FS) and ff
       hot (0.65%)
     - the drains span 8-11 uA, not about 20, so 5 mV gate steps leave too few mirror points; the full scale
       fell to 8-12 uA while the levels to 0.75 V still reached 50-72 uA, 2.6-4.1 times the steering's largest
       tail (17-25 uA)
     - mirror gate steps of 1 mV (18-30 points in the drains' range); levels 0.5-0.7 V, 25 mV apart (top 28-54
       uA, 1.5-2.7 times): residual 0.03-0.23% FS, model grid error 0.44-1.69% FS and full scale -0.14 to
       -0.03% against the transistors at the five corners (model bench); the fault reads 52.4% FS at tt
   * - the bias block's fast core as one instance a device (m = mult = 8): the wake at tt 690 ns and READY's
       error 98.9% FS, against 282.27 ns and 0.61% (bench)
     - the kit's width-named poly resistors (res_high_po_1p41) are a wrapper that passes mult to the inner
       res_high_po, and with both m and mult set ngspice carried one unit's current (m = 8 alone: 8 units; m =
       mult = 8: one), so the fast core's degeneration was 8 times too large: NCORE 0.636 V against 0.701 V while
       FAST (scratch run of the wake deck)
     - the degeneration resistors stay 8 instances; the MOSFETs (one level of subcircuit) read 8 units with m =
       mult = 8 (a scratch deck of each kind and size used): 282.269 ns and 0.6093% FS again at tt (bench)
   * - b_tail_fingers no longer caught: "no item of spec:multiply_typical went from pass to fail" (fault check,
       on a scratch configuration of that row and fault)
     - with the merged Y side given to signoff as the project's own extraction, signoff refuses one that does not
       match the schematic; the slip (six of each of cell B's sinks' fingers drawn onto VSS) made the row "gave no
       value", an error, not a failing figure
     - the planted slip is cell B's sinks entered at 24 of 28 fingers in both views (the schematic's MSB1-MSB3
       and the layout script's finger counts), which LVS cannot see and only the multiply grid can; a layout-only
       slip of the Y side is refused before any macro run, and fails the Y side's LVS (steer_replica_open). Caught:
       multiply_typical 41.93% FS at tt (the same scratch configuration)

Linearity over temperature: attempts (row linearity, limit 1% FS at every corner)
---------------------------------------------------------------------------------

The deviation is compressive when cold and expansive when hot: the beta-multiplier current follows
1/(mu_p R^2) and res_high_po does not track mu_p in this kit, so the lvt pairs' and the quad's overdrives grow
about 30% from 0 to 85 C. Cold, the pairs compress; hot, the quad no longer fully steers at 200 mV and the
steered-off cell's saturating output adds an expansion. Each knob moves cold and hot in opposite directions.
Figures are X-sweep deviations at Y = +200 mV, schematic (tt / ss cold / sf cold / ss hot / ff hot, % FS).

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - result
   * - 1: quad degeneration
     - 2.5 kOhm (local 8 uA tail bias, W=345)
     - 0.33 / 0.71 / 0.85 / 0.80 / 1.24
   * -
     - 1.6 kOhm; 1.6 kOhm with quad W=80
     - 0.32 / 1.36 / 1.56 / 0.38 / 0.92; 0.82 / 1.72 / 1.82 / 0.10 / 0.57
   * - 2: IP/IT ratio
     - tail W=380 on its local bias (more excess current)
     - 0.87 / 1.95 / 2.04 / 0.09 / (sweep glitch)
   * - 3: tail on PBIAS (fast path, for wake-up)
     - W=108; W=120
     - 0.75 / 0.43 / 0.43 / 1.06 / 1.48; 0.28 / 1.90 / 1.85 / 1.06 / 1.13

   * - 4: reference TC
     - degeneration 1/4 res_high_po, 3/4 res_generic_nd (+12.8% over 0..85 C against +4.6%): reference rise
       +17% instead of +25%; then tail W=108 / 112 / 115
     - 0.70 / 0.11 / 0.23 / 1.08 / 1.28; 0.41 / 0.47 / 0.62 / 0.89 / 1.14; 0.18 / 0.81 / 0.95 / 0.73 / 1.00

   * - 5: IP/IT ratio with wider pairs
     - tail W=118 with pairs W=3.2; tail W=120 with pairs W=3.4 (pairs wider to offset the cold compression)
     - ss cold / sf cold / ss hot / ff hot: 1.36 / 1.51 / 0.42 / 0.75; 1.79 / 1.94 / 0.16 / 0.53

With attempt 4 at W=115 the row missed at ff hot on the schematic core: 1.003% FS in the whole run (0.18 / 0.81 /
0.95 / 0.73 / 1.003). With the core drawn and extracted it is met at every corner in the CI run: 0.17 / 0.84 /
0.98 / 0.72 / 0.99% FS. The change comes from the layout's parasitics, not from a design change, and the
margin at sf cold and ff hot is 1-2% of the limit. Analysis points to a reference whose current falls with
temperature (constant overdrive) as the way to real margin, rather than another retune of the core:
res_iso_pw has the temperature coefficient for it, but in this kit its pw2dn diode model (rs = 900e-12) breaks
the terminal currents by 15%, and an all-diffusion degeneration loses tracking with the quad's poly resistor
over the resistor corners (the ff hot grid collapsed to 0.9 uA of full scale).

The core linear by itself: pair size and steering (design review R26-R30)
-------------------------------------------------------------------------

Superseded: see `The Y side linear by construction: three-stage core, strong-inversion quad, IP/IT held
(design review R43-R58)`_.

The core must hold 1% FS with the other cell off, at the strong cell's own tail current: 24-27 uA at the cold
corners, 31-33 uA at tt, 36-38 uA at 85 C (benches/core.sp, core_tail_strong_ua). One ELTP cell alone, scratch
sweeps (schematic, ideal tail sinks, drains at 0.95-1.45 V), deviation in % FS:

.. list-table::
   :header-rows: 1

   * - pairs (W/L um)
     - 26 uA, ss / fs / sf cold
     - 31 uA, tt
     - 36 uA, ff hot
     - tail node, cold (V)
   * - 3 / 1 (before)
     - 1.6-1.7
     - 1.1
     - 0.8
     - 0.30
   * - 3 / 1.5
     - 1.16 / 1.19 / 1.23
     - 0.82
     - 0.50
     - 0.29
   * - 3 / 1.75
     - 0.95 / 0.97 / 1.01
     - 0.67
     - 0.40
     - 0.28
   * - 3 / 2 (chosen)
     - 0.80 / 0.82 / 0.85
     - 0.56
     - 0.30
     - 0.27
   * - 2 / 2
     - 0.42 / 0.43 / 0.45 (28 uA)
     - 0.34 (30 uA)
     - 0.25 (30 uA)
     - 0.20

More overdrive costs tail-node headroom (0.20 V at W/L 1 leaves the W=50 L=4 sinks 40 mV) and Gm (full scale
17 uA at W/L 1 against 29 uA before). It also changes the Y law: out goes as sqrt(tail B) - sqrt(tail A), and a
weak cell that stays in strong inversion down to a small tail makes the law expansive near Y = +-200 mV. With W=3
L=1 the weak cell fell into weak inversion (Gm ~ I) and the grid error was 0.75% at tt.

The steered-off cell's leftover is IT - I_quad,on = (I_quad,off - E)/2 with E = IP - 2 IT. The quad's off side
still carries 18% of IP at Y = 200 mV cold and 27% hot: its overdrive follows the beta multiplier's 1/mu_p and
grows about 25% from 0 to 85 C at the same process. Cold, the leftover is cut off; hot, 2-6 uA remain and their
saturating output adds an expansive bow. A larger E cuts the hot leftover but makes the Y law expansive
(sqrt near zero tail) and, at 1.98 V, grows with the quad tail's VSD. Macro runs, schematic core, linearity /
grid error in % FS (tt, ss cold, sf cold, ss hot, ff hot, fs cold, fs hot):

.. list-table::
   :header-rows: 1

   * - attempt (pairs; MT W; RQ L)
     - linearity
     - grid error
   * - 1: 2/2; 115; 9.5
     - 1.11 / 0.80 / 0.79 / 1.04 / 0.90 / 0.52 / 0.72
     - 3.45 / 3.26 / 2.97 / 2.90 / 3.02 / 3.07 / 2.97
   * - 2: 2/2; 130; 9.5
     - 0.38 / 0.50 / 0.54 / 0.55 / 0.69 / 0.55 / 0.63
     - 5.49 / 1.28 / 1.20 / 6.07 / 6.56 / 1.50 / 6.57
   * - 3: 2/2; 118; 3
     - 0.33 / 0.44 / 0.47 / 0.30 / 0.05 / 0.47 / 0.09
     - 0.75 / 5.78 / 6.12 / 5.60 / 6.62 / 7.94 / 6.93
   * - 4: 3/2; 115; 9.5
     - 1.04 / 0.45 / 0.39 / 1.26 / 1.25 / 0.13 / 1.15
     - 2.34 / 1.64 / 1.50 / 2.19 / 2.63 / 1.45 / 2.67
   * - 5: 3/2; 125; 6
     - 0.53 / 0.76 / 0.83 / 0.23 / 0.11 / 0.84 / 0.17
     - 0.72 / 5.64 / 5.89 / 4.42 / 5.51 / 7.95 / 5.74
   * - 6: 3/1.5; 115; 9.5
     - 0.77 / 0.12 / 0.08 / 1.16 / 1.25 / 0.33 / 1.24
     - 1.53 / 1.07 / 0.90 / 1.52 / 2.00 / 0.78 / 2.16
   * - 7: 3/1.5; 117; 8
     - 0.29 / 0.64 / 0.74 / 0.91 / 1.07 / 1.03 / 1.09
     - 1.63 / 0.97 / 0.77 / 1.80 / 2.43 / 0.82 / 2.63
   * - 8: 3/2; 114; 6.5
     - 0.54 / 0.31 / 0.37 / 1.02 / 1.09 / 0.64 / 1.02
     - 2.34 / 1.30 / 1.11 / 2.42 / 3.04 / 0.94 / 3.14
   * - 9: 3/2; 116; 8
     - 0.67 / 0.13 / 0.19 / 1.09 / 1.14 / 0.50 / 1.06
     - 2.64 / 1.62 / 1.45 / 2.55 / 3.08 / 1.34 / 3.16
   * - 10: 3/2; 117; 6.5
     - 0.13 / 0.74 / 0.81 / 0.86 / 0.99 / 0.76 / 0.94 (core extracted: ff hot 1.03)
     - 2.91 / 1.26 / 1.08 / 2.95 / 3.63 / 0.84 / 3.75 (core extracted: tt 2.87, ff hot 3.61)
   * - 12: 3/2; 119; 6.5 (chosen; core extracted)
     - ss hot 0.73, ff hot 0.92, fs hot 0.89 (other corners in the README)
     - tt 3.20, ff hot 4.02
   * - 11: 3/1.75; 128; 8, NBIAS diode L=2 (sinks' current falls 6% hot against the diode's)
     - 0.68 / 0.81 / 0.54 / 0.96 / 0.58 / 0.56 / 0.79
     - 2.61 / 1.45 / 1.37 / 2.83 / 4.34 / 1.25 / 4.28
   * - 13: 3/2; 119; 0 (no degeneration), quad W=20 / 40 / 80 (scratch, core extracted)
     - 0.37-0.79 (two sweep glitches at W=20)
     - 5.9 / 18.7 / 29.0 at tt; cold 12.8-35.8: the square-law quad steers fully before 200 mV
   * - 14: 3/2; 110 / 128; 0
     - 0.21-0.89
     - 8.1 / 32.5 at tt, 1.1-38 elsewhere
   * - 15: 3/2; 119; 3 / 10
     - 0.15-0.79 / 0.09-1.18
     - 3.01 / 2.83 at tt; 9.1-11.2 cold (L=3); 3.0-3.1 hot (L=10, linearity 1.12-1.18 hot)
   * - 16: 3/2; 112 / 126; 6.5
     - 0.06-1.13 / 0.14-0.87
     - 1.93 / 0.89 at tt; 2.60-2.73 hot (MT 112, linearity 1.05-1.13 hot); 5.2-7.5 off tt (MT 126)

W/L 1.5 with L below 2 meets the grid but not the core alone (attempts 6, 7); L = 2 meets the core and the
linearity row but not the grid at tt and at 1.98 V hot (attempts 4, 8-10, 12). At 85 C no MT W met both rows:
MT 112 gave grid 2.6-2.7 and linearity 1.05-1.13, MT 119 grid 4.0-4.2 and linearity 0.86-0.88 (12, 16). Without
degeneration the square-law quad is worse still (13, 14). The full-steer voltage of the quad scales with its
overdrive, which the beta multiplier makes grow with 1/mu_p, about 25% from 0 to 85 C.

Two things were in the way of an excess that grows with temperature. A larger E raised the cut-off cell's tail
node until its quad device left saturation (the headroom bench: 6 mV at ss cold, -32 mV at fs cold with MT 123),
and raising IP also raised the quad's full-steer voltage. The fixes, schematic top level with the core extracted,
transient benches under signoff's simulator settings (scratch runs of the benches; linearity / grid error / worst
headroom, tt, ss cold, sf cold, ss hot, ff hot, fs cold, fs hot):

.. list-table::
   :header-rows: 1

   * - attempt
     - linearity (% FS)
     - grid error (% FS)
     - headroom (mV)
   * - 17: tail clamps (pfet_01v8_lvt W=1 L=1 from each tail node, gate at VSS), MT 119
     - 0.20 / 0.77 / 0.86 / 0.73 / 0.83 / 0.92 / 0.83
     - not run
     - 56-112
   * - 18: clamps, MT 125
     - 0.57 / 0.78 / 0.88 / 0.04 / 0.32 / 0.85 / 0.37
     - 1.49 / 3.54 / 3.66 / 4.12 / 4.32 / 5.33 / 4.55
     - 58-118
   * - 19: clamps, MT 131
     - 0.57 / 0.80 / 0.89 / 0.55 / 0.41 / 0.86 / 0.36
     - 2.33 / 7.35 / 7.36 / 3.15 / 4.32 / 9.13 / 4.71
     - 50-123
   * - 20: clamps, MT 119, NBIAS diode L=2 W=38 (IT/IP 0.453 cold, 0.405 hot)
     - 0.07 / 0.17 / 0.06 / 0.24 / 0.03 / 0.05 / 0.17
     - 2.99 / 1.40 / 1.26 / 3.69 / 4.13 / 0.98 / 4.40
     - 65-104
   * - 21: as 20, W=40 (IT/IP 0.436 cold, 0.386 hot; chosen)
     - 0.59 / 0.77 / 0.87 / 0.55 / 0.51 / 0.93 / 0.52
     - 0.92 / 0.72 / 1.26 / 1.78 / 1.25 / 1.51 / 2.39
     - 57-94
   * - 22: as 20, W=39 / 41 / 42
     - 0.38-0.78 / 0.43-0.91 / 0.41-0.94
     - 0.88-4.10 / 0.57-4.25 / 4.07-7.33
     - 61-99 / 53-89 / 48-85

The NBIAS diode at L=2 against the sinks' L=4 makes IT fall 11% against IP from 0 to 85 C, so the excess grows
with the quad's full-steer voltage while IP, and with it that voltage, stays where it was. Attempt 19 reaches the
same IT/IP at 85 C as 21 by a larger IP and misses the grid: lowering IT, not raising IP, is what holds the Y
law. At W=38 the cut-off cell keeps a leftover at every corner and its saturating output cancels the core's
compression (linearity 0.03-0.24% FS): a correction that rests on a small, mismatched current, not chosen. The
chosen point is narrow: IT/IP 2.5% off moves the grid error to 2.7-4.3% FS. The tail clamps make the excess
harmless to the quad's headroom; they conduct 0.2-1.9 uA at the cut-off cell's tail (0.63-0.77 V) and up to 7 nA
at the conducting cell's (ff hot). Where both cells conduct the weaker cell's clamps carry 9-940 nA at ff hot and
move the output by up to 4.5% FS at Y = 175 mV against no clamps (design review V4).

The 5 x 5 grid samples Y at 0, +-100 and +-200 mV. A Y sweep at X = +200 mV (benches/ylaw.sp) shows the law
between: deviation from its best-fit line 2.9-4.4% FS at the seven corners with attempt 21, and up to 6.2% from
the chord through full scale at Y = -180 mV (tt): the cell is cut off near 180 mV and the law saturates from there.
Scratch Y sweeps of other points (chord deviation, worst corner): the design before this revision (no clamps, MT
119, NBIAS diode L=4) 6.6%; attempt 20 5.6%; degeneration L=4 with W=38 4.1%; less degeneration (L=2.5, 0) 6-40%;
more (L=9) 4.0-5.3%. At 85 C every point tried stays above 3%: the Y law needs the quad's full-steer voltage
held against temperature, which this reference does not give. Row y_law is a stretch row, printed.


Headroom of the output mirrors at 1.98 V hot (design review R29)
-----------------------------------------------------------------

benches/headroom.sp at ff hot, old bias: MIN VSD 0.33 V (Vdsat 0.20), MCIN 0.17 V (Vdsat 0.22), the cascode 46 mV
into triode at X = 0 and 74 mV at the sweep's worst. The budget is VDDA - IN = VSG(MIN) - VGS(MF), 0.50 V, against
0.42 V of the two Vdsat: VCAS can move the split, not the sum. Cold, the split was the fault: one weak diode
(MCD W=2 L=2, VSG 1.47-1.48 V at every corner) gave MIN 16-22 mV over Vdsat. Worst margins in mV (mirror MIN /
cascode MCIN, over the X sweep; tt, ss cold, sf cold, ss hot, ff hot, fs cold, fs hot), scratch decks of the macro:

.. list-table::
   :header-rows: 1

   * - attempt
     - mirror MIN
     - cascode MCIN
   * - 0: before (MCIN W=16, MF W=40 body at VSS, VCAS from one diode)
     - 56 / 23 / 16 / 66 / 97 / 30 / 74
     - 82 / 184 / 291 / 8 / -76 / 97 / -181
   * - 1: all four mirror devices W=32
     - 110-117 cold, 184 ff hot
     - -150 ff hot (IN rose with G); reverted
   * - 2: VCAS from a replica leg (RB 30 um, MCD W=8 at the cascodes' density); MCIN W=32, MF W=80
     - 21 / 2 / 8 / 33 / 39 / 2 / 32
     - 192 / 272 / 365 / 124 / 77 / 190 / -17
   * - 3: as 2, MF body at its source (isolated p-well): VGS 80 mV lower, the sum 80 mV larger
     - 22 / 3 / 9 / 34 / 41 / 2 / 36
     - 296 / 346 / 435 / 215 / 214 / 275 / 123
   * - 4: as 3, RB 38 um, MCIN W=48 with MCD W=12 (chosen)
     - 85 / 57 / 61 / 100 / 114 / 57 / 109
     - 253 / 309 / 400 / 170 / 163 / 237 / 74

RB sets the split sharply: 36 um gave 45 mV to MIN at 1.62 V cold and 92 mV to the cascode at fs hot; 40 um gave
69 and 56. IB*RB grows 1.6 times from cold to hot, Vdsat 1.33 times: the resistor over-tracks, which a triode
replica of MIN would not; 38 um leaves both above 50 mV. The wider cascodes and MF moved the mirror loop's
phase margin at ff hot from 68.6 to 58.9 deg (the cascode's source node A is inside the loop); CC 13 x 13 ->
16 x 16 um (0.35 -> 0.5 pF) brought it to 65.6 deg.

Two devices were then still short of 50 mV, both at fs corners: the quad devices M6A/B that feed the
steered-off cell at fs cold (30 mV), whose tail node rose to 1.04 V because the quad gives it more than its sink
takes (E > 0), and the strong cell's sinks at fs hot (24 mV), which carry 50 uA there (39 uA at tt) at Vdsat
0.20 V. Attempt 5: every NBIAS device twice as wide (the diode, the four sinks W=50 -> 100, the followers' sinks,
the cascode bias sink and the ten fast-settle diodes), so their overdrive falls by 1.4: sinks 70 mV at fs hot, and
the quad at fs cold read 99 mV (the cause not separated). NBIAS carries twice the gate
(about 12 pF): wake-up at ss cold went from 162 to 197 ns. Attempt 6: the tail clamps of the steering section
above hold the cut-off tail at 0.63-0.77 V whatever the excess. Worst margins then 57-94 mV over the seven
corners (headroom bench, schematic top level, core extracted).

Pair devices of the steered-off cell read as in triode at cold corners (tail node 0.9-1.04 V, -45 mV): they
carry 1e-15 to 2e-12 A. The bench now leaves out a pair device under 10 nA.

DC sweeps that read the wrong state (bench failure)
---------------------------------------------------

With the new cascode bias, 4 of 8 mismatch samples of the linearity bench at sf cold read 75% FS: single points of
the X sweep where the output fell to zero. At those points FAST_B and CLAMP_B were low with READY high: the
sequencer's latches had flipped, so the fast-settle path drove NBIAS and the clamp shorted the outputs. Under
signoff's HSPICE compatibility mode every DC point is solved afresh by gmin stepping, which re-resolves the latches;
the old bias had hit no flip by chance. Fix: the DC benches with the sequencer (multiply, linearity, headroom,
feedthrough) are quasi-static transients: a ramp of 80 us or a staircase of 10 us holds, from the operating point
in the done state, with READY checked over the whole run. They read within 0.01% FS of a DC sweep (the linearity
at sf cold: 0.863 against 0.856; a 40 us ramp read 0.869), and take 20-40 s against 2-3 minutes. The multiply
staircase with 4 us holds read 0.06% FS more grid error: the steered-off cell's tail node floats on its sink's
output resistance, with a time constant near 1 us.

The operating point itself can land in the wrong state. One sf cold mismatch sample of the linearity bench read
READY high with FAST on and the clamp shut, and gave 0.68% FS on a full scale of 1.7 uA (15-20 uA for the
others). The release flop holds itself (its D is high once its Q is), so DC has an unreleased solution too, and
the nodesets on the flops' latch nodes did not hold it. seq/done_nodeset.py now sets the release flop's D and the
gates it drives (clamp open, FAST off) as well, and the DC-started benches stop with an error when FAST or the
clamp is on after the operating point. The sample then read 1.12% FS on 14.7 uA: a real miss of that design.

Bench run time
--------------

The macro's DC sweeps under signoff run 2-3 minutes each: ngspice's HSPICE compatibility mode (set by signoff)
turns every sweep point into a gmin-stepping solve; the same deck without it takes 15 s. More Newton steps
(itl2) did not help in that mode (itl2=2000 ran 4 times longer), so the benches keep the default. The macro's
DC sweeps are now quasi-static transients (section above), 20-40 s each; the core bench, with no sequencer,
keeps its DC sweeps.

Core linearity under mismatch (design review R42)
--------------------------------------------------

Superseded: see `Linearity under mismatch: longer pairs, the quad tail, the mirror devices (design review R42)`_.

core_linearity_mismatch at fs cold: 6 of 30 samples over 1% FS (0.70-1.11%), nominal 0.81%; at tt 0.51-0.76%.
Ten fs-cold samples re-run with one device family's mismatch parameter at zero (core bench, % FS):

.. list-table::
   :header-rows: 1

   * - sample
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - all mismatch
     - 0.86
     - 1.02
     - 0.77
     - 0.70
     - 0.92
     - 1.04
     - 0.91
   * - pairs' VT at zero (lvt)
     - 0.84
     - 0.84
     - 0.74
     - 0.69
     - 0.85
     - 0.90
     - 0.88
   * - averaging resistors at zero
     - 0.85
     - 1.02
     - 0.77
     - 0.70
     - 0.92
     - 1.04
     - 0.91
   * - sinks, mirrors and bias at zero (nfet, pfet, pfet lvt)
     - 0.83
     - 0.99
     - 0.84
     - 0.82
     - 0.88
     - 0.93
     - 0.84

The pairs (lvt A_VT 5.5 mV um, 2.2 mV sigma at W=3 L=2) carry the largest part, the tail currents the rest;
the resistors none. Attempt 2: pairs W=6 L=4 (same W/L, four times the area, layout redrawn by its script's two
variables, DRC and LVS clean, 1328 um2): 2 of 30 over (max 1.13%); but the macro then read linearity 0.96% at fs
cold and grid error 2.71% at fs hot, against 0.93% and 2.39%, so it was not taken. The row stood pending until
the longer pairs of the next section.

Linearity under mismatch: longer pairs, the quad tail, the mirror devices (design review R42)
-------------------------------------------------------------------------------------------------

Where the spread comes from. The core bench's part 1 gives the strong cell a tail current that spreads with
sigma 1.97 uA (7.5%) at fs cold over 30 seeds (21.7-30.2 uA), and a lower tail reads worse: the two worst
samples (1.20 and 1.03% FS) had the two lowest tails (21.8 and 21.7 uA). With the nfet family's mismatch at zero
the tail's sigma falls to 0.89 uA, with the pfet family's to 1.54 uA. A 1 mV gate offset on each bias device
moves the tail by (% per mV): the reference's NMOS mirror XMN1 -2.3, XMN2 +1.2, XMNP +1.1 (W=4 L=1), its PMOS
pair XMP1 +1.0, XMP2 -1.0, the PBIAS diode XMPD +1.0 (W=10 L=1), XMPN -1.4, the NBIAS diode MND -2.0, the sinks
+1.0, MT +0.4, the quad under 0.1. Times each device's sigma VT from the kit's matching constants, the
reference's small devices lead: XMN1 3.9%, XMN2 2.0%, XMNP 1.9%, XMP1 1.9%, XMPD 1.8%, XMPN 1.5%; MND 0.8%, the
sinks 0.2%. Upsizing those devices puts gate on the reference's nodes, which the fast-settle path does not
drive; it was not tried.

The core's own sensitivity falls with its overdrive, so the pairs were made longer at W=3. Scratch runs of the
benches (signoff sim; schematic top level, core extracted; core bench at fs cold nominal and its 30 seeds; the
macro's seven corners):

.. list-table::
   :header-rows: 1

   * - attempt
     - core, fs cold (% FS): nominal / worst of 30
     - linearity (% FS)
     - grid error (% FS)
     - headroom (mV)
   * - 0: pairs W=3 L=2, MT W=119 L=1 (before)
     - 0.80 / 1.20 (4 over)
     - 0.48-0.92 (CI)
     - 0.75-2.02 (CI)
     - 56 (CI)
   * - 1: pairs L=3
     - 0.52 / 0.86
     - 0.37-0.64
     - 0.92-3.96: ss hot 3.96, fs hot 3.83, ff hot 2.66
     - 37: the strong cell's sinks at fs hot
   * - 2: pairs L=2.5
     - 0.67 / 0.95
     - not run
     - not run
     - not run
   * - 3: L=3, NBIAS family 1.4 times wide (diode 7 um fingers against the sinks' 5; the cascode-bias and follower
       sinks scaled too)
     -
     - 0.30-0.61 (ss cold not read)
     - 0.55-5.12: cold 4.0-5.1 (IT/IP 3.6% lower)
     - 61
   * - 4: L=3, NBIAS family 1.5 times, 5 um fingers
     -
     - not run
     - 1.79-5.61
     - 48; wake-up 318 ns at ss cold, 10.6% FS off at READY
   * - 5: L=3, NBIAS family 1.75 times
     -
     - not run
     - not run
     - 52; wake-up 360 ns, 17% FS off at READY
   * - 6: L=3, sinks L=3 (diode W=55)
     -
     - not run
     - 5.7-11.9 (IT/IP 0.386 at tt)
     - 45
   * - 7: L=3, MT L=0.8 W=85
     -
     - not run
     - 0.79-4.31
     - 38
   * - 8: L=3, MT L=0.9 W=103
     -
     - not run
     - 0.82-3.34 (ss hot)
     - 38
   * - 9: L=2.75, MT L=0.9 W=103 (clean-clone CI run of commit 84d4976)
     - 0.59 / 0.79
     - 0.35-0.66
     - 0.97-2.84 (ss hot)
     - 53 (sinks, fs hot)
   * - 10: as 9, MT W=105
     -
     - not run
     - 0.53-2.65 (fs cold)
     - not run
   * - 11: as 9, MT W=104 (chosen)
     - 0.59 / 0.79
     - 0.34-0.66
     - 0.56-2.10 (ss hot)
     - 54 (sinks, fs hot)

More overdrive raises the pairs' VGS, and at X = +200 mV the strong cell's tail node falls: the sinks carry
47 uA at fs hot and their margin went from about 70 mV (L=2) to 37 mV (L=3). Wider sinks need the whole NBIAS family
wider to keep IT (a diode with other finger widths moved IT/IP by 3.6%, attempt 3), and 1.5 times the NBIAS gate
spoiled the wake-up (attempts 4, 5): the fast path presets NBIAS, but after it lets go the one NBIAS diode must
carry any error on the larger capacitance. L=2.75 keeps 53 mV. The longer pairs also need IT/IP to fall faster
with temperature: with MT at L=1 the grid error was 2.7-4.0% hot (attempt 1). IT/IP over temperature against
MT's and the diodes' lengths, operating points of the multiply bench (attempt 1's sizes): MT L=0.8 0.409 at 0 C to
0.348 at 85 C (ratio 1.175), L=1 0.439 to 0.388 (1.132), L=1.2 1.125; the NBIAS diode at L=1.5 1.131, L=2.5 1.095;
XMPN at L=0.8 or 1.2 1.09-1.13. MT at L=0.9 W=104 gives 0.435 at 0 C to 0.379 at 85 C and 1.98 V (0.396 at
1.62 V, where MT's shorter channel gives less IP): ss hot keeps the worst grid error, 2.10% FS; W=103 left it
2.84%, W=105 moved the worst to fs cold (2.65%), and the Y law between the grid's points bends 3.0-6.5% FS at
W=104 against 2.6-5.3% at W=103 (row y_law, a stretch row).

The macro's own spread. Linearity bench, tt, three of the eight seeds with one device family's mismatch at zero
(% FS; nominal 0.44):

.. list-table::
   :header-rows: 1

   * - sample
     - all
     - lvt pairs
     - nfet
     - pfet
     - pfet lvt (clamps)
     - resistors
   * - 5
     - 0.64
     - 0.71
     - 0.64
     - 0.47
     - 0.64
     - 0.64
   * - 1
     - 0.57
     - 0.52
     - 0.56
     - 0.49
     - 0.57
     - 0.57
   * - 2
     - 0.52
     - 0.50
     - 0.52
     - 0.45
     - 0.52
     - 0.52

The pfet family carries it. The kit's mismatch term goes as 1/sqrt(L W mult), and mult enters nothing else, so
one block's devices can be matched alone by a large mult on their instances: for sample 5 the output mirrors'
pfets alone take it to 0.46% (1: 0.48%), MIN and MOUT alone 0.46%, the cascodes, the reference, the steering and
the cascode bias 0.63-0.64%. A VT offset between a mirror's MIN and MOUT gives it a gain error that goes as
1/Vov, so it moves with the drain current over the X sweep. MIN and MOUT went from W=16 L=0.5 (8 um2) to W=24
L=0.75 (18 um2); W=32 L=1 put four times the gate on the loop's second pole and left 46 deg of phase margin, and
W=24 L=0.75 needed CC 21 x 21 um (0.86 pF; 16 x 16 left 55 deg, 19 x 19 62 deg). The X bandwidth at ss hot fell
from 77 to 50 MHz. Linearity under mismatch, 30 seeds (make linearity-mismatch): tt 0.43-0.67% FS, sf cold
0.46-0.97%, none over 1% (with W=16 L=0.5: tt 0.44-0.79%, sf cold 0.47-1.12%, 3 over).

Junctions going to sleep (project row rail_junctions_switching)
----------------------------------------------------------------

With the sinks at W=100 the tail nodes hold up when the sinks let go, while the quad's source QS falls with
VDDA: 338 mV of forward bias on the quad drains' p+ in their QS-tied wells at ff hot (259 mV at ss cold), against
300; with W=50 sinks it read 205 mV. Attempt 1: NMOS switches from the tails to VSS while asleep. QS then stayed
at about ``|VTp|`` + Y above the falling VDDA: 320 mV at ss cold and 398 mV at ff hot on the quad tail's drain;
reverted. Attempt 2: the quad's wells at VDDA instead of QS, so the tails' p+ sit in wells that fall with the
rail: 311 mV at ff hot, now on the PBIAS diode's drain DPD, which floats at its awake level when MPD and MPI turn
off (296 mV before this change). Attempt 3: as 2, with MDPD pulling DPD to VSS while asleep: 11 mV at ff hot,
25 mV at ss cold (junctions bench). The wells at VDDA take 47-65 mV from the quad's headroom at the cold corners
(73-149 mV left) and move the grid error by under 0.4% FS.
With the wells at VDDA, one of the eight tt mismatch samples of the linearity bench reads 1.05% FS (0.43-0.69% for
the others; 0.60-0.82% with the wells at QS), so row linearity_mismatch stands pending; which devices move that
sample is not yet separated.

The Y side linear by construction: three-stage core, strong-inversion quad, IP/IT held (design review R43-R58)
---------------------------------------------------------------------------------------------------------------

The margin revision cut the weak cell off with an excess E = IP - 2 IT tuned by MT's W: the X law held at Y = full
scale, but over the X-Y plane out - kXY reached 3.6-6.2% FS and the Y law's shape followed IP/IT, which moved with
corner and mismatch (R43-R45). The paper's identity (Ismail et al., sec. 4, eqs. 34-40) makes the product linear
in Y while both quad sides conduct in strong inversion with IP = n IT (n pairs a cell): each cell's tail is then
the other side's quad current, and sqrt(IB) - sqrt(IA) follows YP - YN. Both cells then conduct at Y = full scale,
and the X law at that point goes as x^2 / (32 Vov,A Vov,B) for a two-stage core (square law; expansive, the weak
cell compressing more), against x^2 / (32 Vov,B^2) compressive for one cell alone: the review's what-if read
1.06-1.13% FS of linearity at tt with such a quad. The three-stage ELTP (sec. 2.2.2) divides the pairs' input by 3:
x^2 / (72 Vov,A Vov,B), 1.5 times better than the two-stage core at the same cell current split three ways.

Attempts, each a scratch run of the macro (schematic core, sequencer cells extracted) with X ramped at the 17 Y
levels of the plane row in 9 us a level; "plane" is the worst ``|out - (kXY + aX + bY + c)|`` in % FS, "lin" the X
law at Y = +200 mV, rho = IP / (3 IT). All with the three-stage core (pairs W=3 L=2.75), six sinks W=70 (or 65)
L=4, no quad degeneration.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 30

   * - attempt
     - rho over corners
     - plane, % FS
     - lin, % FS
     - reading
   * - 1: quad W=19 L=2 (wells at VDDA), MT W=97 L=1 from the old reference (MND L=2, MPN W=30)
     - 0.96-1.11
     - 0.87 tt, 3.2-4.2 cold, 2.4-2.9 hot
     - 0.41-0.49
     - the Y law follows rho: cold compressive, hot expansive. rho moved because MT sat near triode at 1.62 V cold
       (0.13-0.17 V of VSD) and its L=1 and MND's L=2 differ from MPN's and the sinks'
   * - 2: as 1, quad W=12
     - 0.92-1.11
     - 0.82-2.45
     - 0.49-0.63
     - less steering, so less sensitive to rho, but MT's VSD fell below Vdsat (-39 mV at sf cold res low)
   * - 3: the reference's NBIAS leg a replica of MT, one quad half and one sink (MPN, MQR with its gate at VSS,
       MND L=4), quad W=19
     - 1.02-1.07
     - 0.77 tt, 2.4-3.5 cold, 1.5 hot
     - 0.33-0.51
     - rho now holds; the cold corners still steer too far (weak cell 0.3-0.7 uA at Y = 200 mV). MT -10 mV at sf
       cold res low
   * - 4: as 3, quad wells at QS
     - 1.04-1.06
     - 0.71-3.4
     - 0.32-0.51
     - 50-65 mV more for MT, not yet enough (18 mV at sf cold res low)
   * - 5: MT W=194 L=1 (PBIAS family x2), wells at QS; quad W=12, 15, 19 against rho 1.047 and 1.0
     - as set
     - W=12: 0.77-1.6 / 0.67-1.33; W=15: 0.81-1.66 / 0.69-2.28; W=19: 0.72-3.28 / 0.50-3.84
     - 0.40-0.61
     - cold wants the higher rho and the higher quad overdrive, hot the lower rho; MT 9-52 mV at sf cold res low
   * - 6: MT W=388 L=1 (PBIAS family x4), rho 1.03, quad W=15
     - 1.02-1.03
     - 0.66-1.87 (fs cold worst)
     - 0.35-0.56
     - MT 51 mV at sf cold res low; quad W=12 there read 0.87-1.24 but left MT 30 mV
   * - 7: as 6 with the PBIAS family at L=0.5 (MT W=194), NBIAS leg at IP/3 (chosen; bench figures in the README)
     - 1.034 by construction
     - see the README
     - see the README
     - MT W=388 L=1 took the wake to 491 ns at ss cold: its gate slowed PBIAS; at L=0.5 the family has the old
       gate area

The choice is attempt 7: the Y law is the square-law identity, with a 3.4% excess set by a device ratio (MND
W=72.4 against the sinks' W=70, both L=4) that no corner moves, and a quad whose full-steer voltage stays over 200
mV at 0 C (W=15: weak cell 1.4-1.9 uA at Y = 200 mV cold in attempt 6). What is left: the cold corners still
prefer a larger excess than the hot ones, and fs cold reads the largest plane error.

Cascode bias at the low resistor corner: with the new NBIAS leg, RB L=38 left MIN/MOUT 22 mV over Vdsat at sf cold
res low (40-44 mV at the cold corners); RB L=50 gives 74-169 mV with the cascodes 86-446 mV (headroom bench).

Wake-up with the six-tail bias (row wakeup, project row ready_settled):

.. list-table::
   :header-rows: 1
   :widths: 45 25 30

   * - attempt
     - wake, ns (tt / ss cold)
     - reading
   * - MT W=388 L=1, NBIAS leg IP/6 with its slices at twice that
     - 429 / 491; READY error 30% / 100%
     - PBIAS's gate grew 3.7 times and PY's 4 times: the bias was up only 150 ns after EN at ss cold
   * - PBIAS family at L=0.5, NBIAS leg IP/3 and slices of its own devices
     - 163 / 327; READY error 0.4% / 24%
     - VCAS rose with VDDA to 1.3 V before NBIAS gave the cascode bias its current, then slewed down for 100 ns:
       the mirrors woke after FAST had let go, and the weak cell's tail, a small difference of IT and IP, settled
       with NBIAS's 40 ns
   * - VCAS to VSS asleep
     - 163 / 321
     - MCD lifts VCAS near VDDA within 10 ns of the wake, before IB exists: no gain
   * - VCAS held at VSS through FAST as well
     - 243 / 258; READY error 3.3% / 3.5%
     - the cascodes' release at the end of FAST is a 3% step settling over 100 ns after the clamp opens; reverted
   * - VCAS to VSS asleep; clamp release and FAST's end on edge 12, READY on 14 (RELEASE_EDGE 8 -> 12)
     - 242 / 243; READY error 0.16% / 0.27%
     - chosen: the bias and mirrors are up about 170 ns after EN at ss cold, before the release at 240 ns. The
       stretch row (200 ns) is now missed at every corner, by the output and by READY

Sign-off run time with the six-tail design: the macro configuration's rows took 41 minutes at -j 4 (the wakeup
bench 10 minutes a corner with 1.5 us records, now 1.1 us; startup, model, junctions, powerup and the new plane
bench next), and the core bench about a minute a run: each point of its DC sweep falls back to gmin stepping
(nodesets of the bias and more Newton iterations did not help; a 40 us ramp in place of the sweep read 0.25%
against the sweep's 0.17% FS at ff hot, a 160 us ramp 0.19%, so the sweep stays). Its 65 runs are the core
configuration's load.

Larger ELTP pairs for the X offset (design review R66, R70, R78-R80)
---------------------------------------------------------------------

Y feedthrough (X = 0, Y swept) is the X side's input offset times the Y slope: 3 sigma 5.5-6.1% FS over 30 tt
seeds with the W=3 L=2.75 pairs. The pairs are now W=12 L=11, the same W/L at 16 times the area, so the overdrive
and the X law stay. One cell's X-referred offset, scratch deck (schematic cell, tt, ideal 20 uA tails, drains
held at 1.2 V, mismatch copies of the cell in one run, .option seed=21): sigma 4.46 mV at W=3 L=2.75 and 1.33
mV at W=12 L=11 over the same 100 draws (3.4 times less, not the 4 of the area alone); 1.39 mV over 60 copies
at seed 11. The feedthrough sees the mean of cell A's and cell B's offsets, sigma 1/sqrt(2) of one cell's: 3.15
mV before (the review's 3.3 mV), 0.94 mV now, under the 1.3 mV asked. Scaled from the review's 30-seed spread,
that puts the Y feedthrough's 3 sigma near 1.6-1.8% FS (an estimate: no Y-feedthrough bench was run here).
Bench figures with the new core (core extracted, other blocks schematic; the core rows from ``signoff run
signoff/stailgm_core.toml --only spec -j 2``, 26 minutes, the others from ``signoff sim`` at one corner):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - figure
     - W=12 L=11
     - W=3 L=2.75 (README, CI run of be69f69)
   * - core_linearity, tt / ss cold / sf cold / fs cold / ff hot (% FS)
     - 0.27 / 0.41 / 0.47 / 0.42 / 0.16
     - 0.29 / 0.42 / 0.51 / 0.45 / 0.17
   * - core_linearity_mismatch, 30 seeds, tt / fs cold (% FS)
     - 0.23-0.36 / 0.34-0.57
     - 0.26-0.49 / 0.39-0.77
   * - linearity, tt (% FS); full scale (uA)
     - 0.55; 10.2
     - 0.55; 10.6
   * - bandwidth, tt / ss hot (MHz)
     - 65.0 / 51.3
     - 73 / 57
   * - headroom, fs hot: worst (cascode) / sinks (mV)
     - 90 / 93
     - 79 (worst)
   * - headroom, sf cold res low: worst (mirror) / pairs (mV)
     - 74 / 90
     - 74 (worst)
   * - core area (um2)
     - 5549 (84.3 x 65.4 um)
     - 966.9

The schematic's string is now drawn as the layout: four res_high_po_0p69 L=15 segments a resistor, each with its
heads in the model (R80). Scratch op at tt, 0.1 V across one resistor: 31.1 kOhm for the four segments, 29.9 kOhm
for the one L=60 body that the schematic had. LVS (netgen, through signoff) compares 26 devices a side: 12 pair
nfets, 3 resistors (each one's four segments merged in series) and 11 port stubs; the 7 shorted dummy nfets and
the 2 dummy strips drop out on both sides (R78). signoff's "33 devices" counts the schematic's instances.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure (where seen)
     - cause
     - fix
   * - ``make layout`` stopped: "pair_l 11.0: XP's via1 at -5.63 falls off its gate pad" (the script's own
       check, the pair size changed alone)
     - the gate drops sat on a fixed 0.74 um slot grid laid out for the 3.6 um pitch
     - drops placed in device pitches, in pairs mirrored about the centre; the buses redrawn (below)
   * - DRC LU.2, 18 errors: row 1's n-diffusion over 15 um from a p-tap (Magic, first W=12 drawing)
     - rows of 12 um diffusion; row 1 sat between channel 1 and row 2, about 19 um from the ring
     - a tap bar between rows 1 and 2, 0.4 um from each diffusion: every row now has a tap 0.4 um past its
       end-cap side; 0.65 um taller
   * - extracted XP-X2 coupling 4.27 fF against XN-X1 0.92 (first W=12 drawing, buses already XP X1 X2 XN
       between shields)
     - row 0's XP pads faced row 1's X1 and X2 pads across channel 1 (0.33 um), and XP's drops ran down row 1
       beside X1's and X2's gates; channel 2 has one pad row
     - a VSS shield (m1 and li) between the pad rows outside X1's risers, channel 1 0.6 um wider, XP's drops
       out to 3 p over row 1's end dummies, XN's pads straight to their bus (no m1 line under X2's bar):
       1.71 against 0.84 fF
   * - four drops on X1 and XN to give every bus pair the same number of crossings: XP-X2 still 1.71 fF,
       X1 61.9 against X2 57.8 fF; its first try put an X1 drop 0.3 um from X2's tap (met3.2, 4 Magic errors)
     - the crossings were not the cause; the extra drops only loaded X1
     - reverted to two drops a net

Extracted wiring capacitance of the string's nets (fF, every capacitor on the net summed; Magic, from
``signoff extract`` and scratch extractions of each attempt):

.. list-table::
   :header-rows: 1

   * - drawing
     - XP
     - X1
     - X2
     - XN
     - XP-X1 / XN-X2
     - XP-X2 / XN-X1
   * - W=3 L=2.75 (R79)
     - 10.84
     - 13.02
     - 15.04
     - 7.21
     -
     - 2.28 / 0.24
   * - W=12: mirrored string path and bus order, shields
     - 37.43
     - 56.85
     - 56.59
     - 34.70
     - 8.01 / 7.29
     - 4.27 / 0.92
   * - + channel-1 shield (m1), channel 0.6 um wider, XN pads to the bus
     - 36.54
     -
     -
     - 30.30
     - 6.39 / 5.42
     - 2.70 / 0.84
   * - + XP's drops at 3 p
     - 42.79
     -
     -
     - 30.83
     - 6.51 / 6.84
     - 1.98 / 0.84
   * - + li under the shield (chosen)
     - 43.19
     - 58.47
     - 57.00
     - 30.83
     - 6.25 / 6.84
     - 1.71 / 0.84

XP and XN are driven from 1 kOhm, where 12 fF is a 12 ps pole; X1 and X2, fed through the string, now differ by
2.6% (13% before). Per-pair input share (the magnitude of 3 v(pair) / (v(XP) - v(XN)), scratch AC deck at tt, X from 1 kOhm a
side, tails 20 / 2.45 uA, drains held): extracted 1.004 / 0.995 / 1.003 at 1 MHz, 1.108 / 0.806 / 1.105 at
10 MHz, 1.161 / 0.675 / 1.165 at 100 MHz; the schematic 1.148 / 0.704 / 1.148 at 100 MHz. The outer pairs now
match within 0.3% (R79 read 1.093 / 0.831 / 1.126), and the midpoint common mode is 0.02% of the input at 100 MHz
(0.63% before). The middle pair's share falls with frequency in the schematic too: 16 times the gate
capacitance on X1 and X2 against the string's 31 kOhm. No row reads it; the bandwidth row holds (65 MHz at tt, 51
at ss hot).

CI run time: nodesets, step grids and faults on short benches (design review R83)
---------------------------------------------------------------------------------

Bench runs under ``signoff sim`` (schematic blocks, core extracted, one corner each) on a machine shared with
other jobs, so the seconds are rough; step and fallback counts are exact. Before and after are the same bench at
the same corner.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - failure (where seen)
     - cause
     - fix
   * - core bench: 83 of its 84 DC points fell back to gmin stepping at tt (31-84 over the five corners), 70 s
     - in HSPICE mode each point is solved from scratch, and the output mirror's follower loop (MF driving
       MIN's gate line) does not converge from there
     - nodesets on each mirror's input (VDD - 0.75 V) and gate line (VDD - 1.18 V); at tt, ss cold and ff hot
       they sit 0.71-0.78 and 1.09-1.25 V under VDD. No point falls back, 9-10 s at every corner; core_dev_pct_fs
       0.29224 -> 0.29214 (tt), 0.42174 -> 0.42174 (ss cold), 0.50752 (sf cold), 0.44520 (fs cold), 0.17325 ->
       0.17325 (ff hot)
   * - model bench: the steering block's sweep fell back at 16 of 17 points, the mirror block's at 233 of 451,
       the ELTP block's at 289 of 306, the macro's full-scale point and the bias wake's awake point too; 177 s at tt
     - the same loop in the block decks
     - model/decks/drains_nodeset.spice (steering, ELTP, bias wake), mirror.sp its own, the macro decks'
       benches/mirror_nodeset.spice: no fallback at tt, ss cold, ff hot; 37 s at tt. fs_error_pct -0.11994 ->
       -0.11979, error_pct_fs 0.42998 -> 0.43003 (tt); the sequencer bench's model card the same to 6 digits
   * - a third nodeset, on the input cascode's source (MIN's drain, VDD - 0.34 V), left 26 points of the mirror
       block's sweep at ss cold on gmin stepping
     - that node moves from 1.21 to 1.45 V over the sweep's 0.1-164 uA of input current
     - nodesets on the input and the gate line only: no fallback
   * - macro benches: the awake operating point fell back once in multiply, plane, thd, active, bandwidth,
       supply, powerup, startup and wakeup (and again at the transient's own start), stability at 35 of its 45
     - the same loop, in the macro
     - benches/mirror_nodeset.spice in each bench with an awake operating point, stability's own one level
       down: figures the same to the printed digits (multiply 0.5195, plane 0.71872, thd -53.312 dBc, stability
       65.153 deg, active 289.54 uA, powerup's five figures)
   * - the zero-supply operating points at the start of the startup and powerup ramps still fall back
     - the macro is unbiased there with X and Y at their common modes; it falls back with no nodeset at all
     - left: one point each, a small share of those benches
   * - junctions bench with one step cap: fwd_switching_mv 176.15 at 1 ns and 176.00 at 2 ns (176.54 at 2 ns with
       trtol=1) against 176.92 at 0.2 ns, tt
     - the peak is 2.4 ns wide, 35 ns after EN, on the difference of two nodes; a cap coarse enough to save time
       samples it low
     - 2 ns cap with a breakpoint grid (a PULSE source with a pulse count, on a node of its own) over the wake
       and the return to sleep. A 1 ns grid read 176.92 mV at tt (7334 steps against 18118) but 122.34 against
       122.47 at ss cold; the 0.5 ns grid (steps of about 0.2 ns at most) reads 176.98 (tt), 122.46 (ss cold),
       210.79 against 210.78 (ff hot), in 9281-9299 steps against 17876-18118
   * - wakeup with a 2 ns cap alone: clamped peak 18.507% FS against 18.46 (1 ns: 18.488)
     - the same sampling of the clamp's transient
     - the grid over 295-615 ns (every EN phase to its READY) with a 2 ns cap: t_wake 242.41 -> 242.42 ns,
       ready_error 0.15701 -> 0.15702%, clamped peak 18.46 -> 18.44% FS at tt (243.26 ns, 0.27300 -> 0.27304%,
       51.96 -> 51.95% FS at ss cold); 3695-3764 steps a phase against 6962-7058
   * - power-down bench with a 2 ns cap: idd_na 0.222 -> 0.426 at tt, all of it in VDD_LOGIC (0.120 -> 0.324 nA)
     - the clock buffer's charge per edge, averaged over 1 us, depends on the steps through each edge
     - reverted: the bench keeps its 0.5 ns cap. The active bench's 2 ns cap moves its VDD_LOGIC part the same
       way, by 0.02 nA of idd_ua's 289.54 uA (unchanged to the printed digits): kept
   * - plane bench with a 1 us step cap (five of its 0.2 us samples): plane_pct_fs 0.71872 -> 0.74522 at tt,
       539 steps against 1729
     - the quasi-static staircase is not static at that step: each Y step and the ramp's turn settle over the
       2 us hold
     - reverted: the ramp benches (plane, linearity, Y law, headroom) keep their caps
   * - the noise bench still falls back at the operating points of its .noise runs and at the resistor check's
       point (4, from 7), each after an operating point that converged from the nodesets
     - not found; the bench runs once, at tt, in 24 s
     - left

The planted faults now fail short benches. b_tail_fingers reran the model bench at five corners (about 14
minutes a corner in the CI run); it now fails multiply_typical at tt alone: 51.80% FS against 2 in 34 s (the
patch applied to a copy, signoff sim of the multiply bench). startup_gate_vdda reran the start-up bench's three
transients at five corners; it now fails the project row startup_injector_on (benches/injector.sp, the injector's
current at the on-state operating point over the reference current): 78.4-82.5% at the five corners, 29 s for
all five, against under 1e-4% on the design. The startup_injector row and its bench stay as they were.

The Y side per part: its own replica, a low-VT quad, the common modes (design review R59-R90)
---------------------------------------------------------------------------------------------

The Y-side revision held the plane at the listed corners, but not per part at the cold end (R59): IP/(3 IT) spread
with sigma 3.0-3.4% over seeds, MT (W=194 L=0.5) against its 32 um2 replica MPN in the reference (R60), and the
small-X Y law compressed 1.3-1.9% at 0 C with the resistors high, where the beta multiplier's current, and so the
quad's overdrive, is least (R59, R67; the review's what-if 3: compressive under about 185-195 mV of overdrive).

Scratch runs, each one bench at one corner (``signoff sim`` of the macro, schematic blocks, the core extracted
before its redraw unless noted). "law" is the steer bench's figure (small-X slope at 17 Y levels against its line,
% of the slope at +200 mV); corners are named process_vdd_temp_res (1.62 V as 162, res h or l).

.. list-table::
   :header-rows: 1
   :widths: 36 32 32

   * - attempt
     - figures
     - reading
   * - MT against MPN alone, a scratch deck of 30 instance pairs from one PBIAS diode, VSD 0.6 V, tt: 12 + 4
       fingers at L=0.5 (8.08 um), L=1, 2, 3 and 4
     - sigma of I(MT)/(3 I(MPN)): 3.5% (L=0.5), 1.26% (L=1), 0.87% (L=2), 0.71% (L=3), 0.59% (L=4); 0.72% at
       sf 0 C for L=3; W at a given L moves it little (0.84% for 8 um fingers at L=2)
     - at a given current the VT term goes as 1/L, not with area at a given overdrive: L sets the match. L=3
       (0.71%) leaves room under 1% for the sinks' part; L=4 doubles the gate again for 0.1%
   * - 1: replica moved into the Y side as a third-scale copy of the whole quad: MPN (4 of MT's 12+4 fingers, L=3)
       into two replica halves on YP and YN in a QSR well, into MND (29 of the sinks' 28 fingers); quad halves
       pfet_01v8_lvt W=20 L=4; PBIAS family L=3 (MPD W=9); X 1.10 V, Y 0.15 V common mode
     - law 0.03-0.61% at all five processes at 1.62 V 0 C both resistor corners (ff 0 C res high worst), 0.93% at
       ff 1.98 V 85 C res high; plane 0.70% tt, 0.75% fs cold; linearity 0.33-0.60%; full scale 7.8 uA at tt
       (10.6 before); wake 242.75 ns at ss cold (unchanged); ratio sigma 0.44% at tt over 10 seeds (schematic Y side; 0.81% with the drawn block in the CI run)
     - the low-VT quad leaves MT 0.5-0.8 V of VSD, so MT can sit at L=3. But at ff hot the quad's on-side half
       was 100 mV into triode at Y = +200 mV (QS 0.85 V over tails at 0.51 V) and the replica halves 120-200 mV
       (their drains at NBIAS, 0.62 V), and the ff hot law bent with it
   * - 2: as 1, Y common mode 0.30, 0.35, 0.45 V (X 1.10 V), operating points at X = Y = 0 and +200 mV
     - quad on-side half at ff 1.98 V 85 C: -100 / +36 / +84 / +182 mV over Vdsat at 0.15 / 0.30 / 0.35 / 0.45 V;
       MT at sf 1.62 V 0 C res low: +277 / +128 / +79 / -14 mV
     - the window for the quad against MT is about 0.33-0.38 V at X = 1.10 V: the quad's drains are the core's tails
   * - 3: X common mode 1.00 V with Y 0.30 V
     - quad on-side half 76-117 mV at ff hot; MT 129 mV at sf cold res low; tail sinks 171-305 mV at X = Y = 0,
       68 mV at ss 1.62 V 0 C res low at full scale (headroom bench); law at ff 1.98 V 85 C res high 0.93 -> 0.25%
     - lowering the tails 0.1 V gives the quad its VSD, the sinks had 100 mV to spare, the pairs gain VDS. Chosen
   * - 4: cascode bias RB L=50, 42, 37, 39 with the new common modes (headroom bench, sf 1.62 V 0 C res low)
     - cascode-bias sink MCB (now in the bench, R63) 2 / 38 / 71 mV; mirror devices MIN, MOUT 108 / 78 / 51 mV;
       L=39 between
     - MCB and the mirror devices share one budget at 1.62 V with slow PMOS cold, about 120 mV over the two
       Vdsat: L=39 gives each about 60 mV. After the common modes moved to X 1.03 V, Y 0.34 V, L=40.5 (CI run:
       MIN 58 mV, MCB 65 mV at sf cold res low)
   * - 5: the CI trial of X 1.00 V, Y 0.30 V (commit 7e973e7)
     - headroom 37.9 mV at fs hot and 44.8 mV at ss hot res low (the tail sinks), 49.1 mV at sf cold res low (MIN)
     - the tails sat too low at the hot corners with the fast NMOS. X 1.03 V and Y 0.34 V (the quad regains the
       30 mV it loses to X through Y) with RB L=40.5: 64, 72 and 58 mV in the CI run; chosen

Wake-up with the drawn Y side and the W=12 L=11 core (row wakeup, project rows ready_settled, powerup_output_error),
wakeup bench at ss cold and sf cold, Y side and core extracted unless noted:

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - attempt
     - wake ns / READY error % FS (ss cold, sf cold)
     - reading
   * - release on edge 12, string 4 x res_high_po_0p69 (31 kOhm a resistor); CI trial of commit 7e973e7
     - 500 / 62, 516 / 73
     - the output rose for 100 ns after the release. Scratch runs: the old W=3 core with everything else new
       315 ns / 2.2%; the new core with the old common modes 511 ns / 81%: the core did it. X1 and X2 carry four
       W=12 L=11 gates each (about 3 pF) behind 31 kOhm, a 60 ns pole, and the wake's tail step couples into them
   * - the string in res_high_po_2p85, four L=15 segments (7.36 kOhm a resistor; drawn in the same strip map,
       DRC and LVS pass, area unchanged)
     - 353 / 2.5, 368 / 12.9 (--schematic, 0p69 against 2p85: 438 / 60 and 305 / 2.0 at ss cold)
     - X1 and X2 now settle; the mirror inputs and their cascode line VCAS still reach their levels only about
       270 ns after EN at sf cold (VCAS slews down from VDDA on the cascode-bias sink's 7 uA once NBIAS is up)
   * - release and the end of FAST on edge 14, READY on 16 (RELEASE_EDGE 12 -> 14)
     - 325 / 1.33, 352 / 1.24
     - the mirrors are up before the release. What is left is a +1.0-1.4% FS overshoot decaying over about 70 ns
       after the release: NBIAS, held by the fast path's slices 0.25 mV under the drawn NBIAS diode's level, settles
       on MND alone (about 16 pF on 0.35 mS); IT moves 0.5% with it while IP does not, and the weak cell's tail,
       IP/3 - IT of the strong side's share, moves about 5%. READY cannot come later than edge 16 (the two
       attempts below test the hand-over); the row stays pending with this figure
   * - as the last, with the slices' level shifts MQRF W=55 (from W=30) so that MPNF sits at MPN's VSD (during FAST
       at ss cold QSRF read 1.2552 V against QSR 1.1794 V: MPNF 61 mV short of MPN's VSD, NBIAS 0.25 mV low)
     - 317 / 1.13, 348 / 1.11
     - a fifth of the error; the rest is not the slices' VSD. Not taken: it was run at these two corners only, and
       it trims a level shift to a corner where the row still misses
   * - FAST ending two edges before the release (a flop of its own in the sequencer, FAST_LEAD = 2; the Icarus bench,
       the model-based sequencer bench and both fault patches passed with it)
     - 353 / 1.94, 367 / 1.69; powerup_output_error 1.98% at ss cold
     - worse: at edge 12 the bias lines are still being slewed, and without the slices they finish on their own
       diodes, more slowly. The hand-over is not the whole error; the bias's own settling after 230-270 ns is.
       Reverted

The drawn Y side's NBIAS sat about 9 mV (ss 0 C) and 5.5 mV (ff 85 C) over the schematic's: each drawn sink and
MND finger is a device of its own, and the kit model gives 29 separate 2.5 um fingers more VGS than one W=72.5
nf=29 device at the same current (ratio unchanged: sinks and diode move alike). The reference's fast-path slices,
copies of the schematic's MND and MPN, then held NBIAS 5-9 mV off its final level until FAST ended, and READY's error
read 2.3% FS at ss cold. The slices' copies are now separate fingers too (MNNF W=2.5 mult=29, MPNF W=7 mult=4), as
the drawn devices are; the 0.25 mV left is the last attempt above.

The wake's last percent: the cascode line held while NBIAS comes up (design review R74)
---------------------------------------------------------------------------------------

A scratch copy of the wakeup bench (one EN phase, EN at 300 ns, ss cold; Y side and core extracted, other
blocks schematic) wrote the bias lines against their on-state levels. At READY (edge 16, 311 ns after EN) the
output was 1.0% FS high with NBIAS 0.11 mV low, VCAS 0.9 mV high and the mirror inputs DP, DN 0.4 and 0.8 mV
off: VCAS, not NBIAS alone, was still moving. It rises to VDDA at the wake (MCD pulls it up before NBIAS gives
MCB its current), is brought down through the cascodes' gates on MCB's 7 uA from about 150 ns, reaches its
level only at the release and overshoots; the mirrors follow it. Attempts, the first four on that scratch
deck (READY error over the record from READY on, one phase), the last three on the wakeup bench (four phases):

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - attempt
     - READY error % FS, ss cold (sf cold)
     - reading
   * - as the CI run (for reference on the scratch deck)
     - 1.14
     - NBIAS -0.11 mV and VCAS +0.9 mV at READY
   * - VCAS held at VSS while FAST is high (a FAST-gated pull-down beside MVSL)
     - 2.18
     - the mirrors settle by 240 ns, but VCAS then rises 170 mV after the release with a 20-40 ns tail, and
       couples 1 mV into NBIAS through MCB: the step the cascode bias's notes already recorded. Not taken
   * - the replica leg three times wider (two more thirds of MPN, of the replica halves and of MND, added as
       schematic devices beside the drawn block)
     - 1.23
     - NBIAS now settles with about 15 ns after the hand-over (-0.01 mV at READY), but the larger PBIAS load
       slows the early wake and the mirrors are later: the residue moves to DP, DN. Not taken
   * - VCAS held near VSS by a pull-down whose gate fades after SLEEP falls (MVFD, RFD, CFD), time constant
       about 40 / 80 / 150 ns
     - 0.59 / 0.57 / 0.46
     - VCAS no longer goes to VDDA: it is let go while NBIAS finishes and reaches its level before the release;
       the mirrors settle by about 260 ns (ss cold, one phase). The longest time constant tried is taken: measured afterwards on the cell alone
       (scratch deck), FGV's time constant is 147-174 ns over ff hot res low to ss cold res high, and it
       reaches 0.5 V 157-205 ns and 0.3 V 215-294 ns after SLEEP falls, so at ss cold MVFD still pulls weakly
       on VCAS at the release. The wider replica on top of
       the 40 ns fade changed nothing (0.585)
   * - the fade at 150 ns (147-174 ns measured on the cell), wakeup bench (taken; RFD res_high_po_0p35 L=270, CFD 16 x 16 um)
     - 0.53 (0.28); tt 0.18, ss hot 0.078, ff hot 0.15; wake 290 ns (283)
     - powerup_output_error 0.72% at ss cold (from 0.89), 0.15% at ff hot. Corners no configuration runs
       (wakeup bench, scratch configuration): ss 1.62 V 0 C res low 0.15%, ff 1.62 V 0 C res low 0.47%, sf
       1.62 V 0 C res low 0.087%, fs 1.62 V 0 C res high 0.83% (the least margin: NBIAS's hand-over and a
       2 mV VCAS step at the release, decaying over about 55 ns)
   * - as the last, with each output mirror's compensation capacitor CC from IN to VDDA instead of VSS (the
       PSRR bench had found the supply path there: CC holds IN and the gate line while VDDA moves)
     - 0.19 (0.13); fs 1.62 V 0 C res high 0.50%
     - PSRR peak 6.1 -> 0.83% FS at tt and 7.25 -> 1.07% at ss cold, stability 69.9-72.8 deg (ff 1.62 V 0 C res low the least); but at the
       wake VDDA's 1.5 V step lifts IN by 0.6 V through CC, the pairs pass it to the tails while MT is still
       off, and the quad's drains sit 356 mV over their QS well at ss cold (297.9 mV at ff hot; row
       rail_junctions_switching, limit 300), and the power-up's asleep junctions 74.5 mV (limit 100; -4.2 mV
       before).
       Reverted: the supply path is a finding for the bias and mirror redesign, with this trade recorded
   * - with the fade, FAST ending one edge before the release (the reverted FAST_LEAD flop, at 1; scratch
       worktree)
     - 0.70; fs 1.62 V 0 C res high 0.91%
     - worse at both: the slices still hold NBIAS better than MND alone does until the clamp opens. Not taken

The hand-over of NBIAS from the fast path's slices stays: 0.1-0.2 mV at the release, settling on MND with
about 45 ns. Per part it is much larger. ``make ready-mismatch`` (the wakeup bench, six fixed-seed samples at ss
cold, the design as taken):

.. list-table::
   :header-rows: 1

   * - sample
     - nominal
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
   * - wake-up, ns (row wakeup, limit 500)
     - 290
     - 450
     - 390
     - 441
     - 504
     - 557
     - 467
   * - READY error, % FS (row ready_settled, limit 1)
     - 0.53
     - 1.92
     - 3.12
     - 1.65
     - 5.70
     - 10.60
     - 2.46

Both rows are met by the nominal part only. In sample 5 the output is 5% low at the release and 10.5% low 70 ns
later, then recovers with about 70 ns. The cause is inferred, not probed per part (the wakeup bench writes only
EN, READY and the output): the slices copy the fast path's own copy of the reference core and are separate
devices from MND and MPN, so per part they hold NBIAS off where MND puts it; on the nominal part the output moves
about 10% FS a millivolt of NBIAS at the release (scratch deck), so sample 5's 10% is about 1 mV. After FAST ends
NBIAS, then VCAS (which follows NBIAS through MCB and RB, several times its move by gm_MCB (RB + 1/gm_MCD), an
estimate) and the mirrors settle in series. No ordering of the edges fixes that inside 16 cycles: a fast path that charges NBIAS
but leaves its level to MND alone (the column's plan sends the bias as a current to a local diode, with a local
fast path that ends within one time constant) is the fix, and it belongs to the bias redesign. Open in
signoff/pending (wake_per_part).

READY at clocks over the stated maximum (``make ready-max-clock``, nominal): at ss cold 1.25% FS at 55.6 MHz and
2.28% at 62.5 MHz (READY at 290 and 256 ns), at sf cold 0.65% and 1.47%: 50 MHz, the specification's clock, is
the maximum. The recipe first stopped on the ss cold row's miss; it now keeps a miss as a result, and the sf cold
half was run after.

CI run time with this revision's rows (PSRR, THD at 100 kHz, the offset after a trim, power-down at every pin, the
weak-tail core row): clean-clone runs of .ci/run took 31.2 and 32.3 minutes with the macro configuration at -j 6
(its rows 29.4 and 30.5 minutes, the critical path; the one-core chains ended after 20-24 minutes) and 30.9
minutes at -j 8, where the stailgm_fs chain, slowed by the shared cores, ends last. The -j 8 setting is kept.


The split and the column: the bias sent as currents, each cell's own fast path
------------------------------------------------------------------------------

The macro was split into the shared bias block (stailgm_bias), the cell (stailgm_cell with its local bias,
stailgm_localbias) and the sequencer, so that the column can put eight cells on one bias (design review C1-C18 in
doc/design_review.rst). The bias block sends each cell a current IB; the cell makes PBIAS from it in its own diode
MPD and NBIAS from PBIAS through its drawn replica leg (MPN, the replica halves, MND), so a bias line's gate load
stays inside its cell and IP/(3 IT) is still a ratio of devices drawn together.

The wake of a cell's local bias. Both lines start from their sleep levels (PBIAS at VDD, NBIAS at VSS) and slew in
series: NBIAS only gets current once PBIAS is down far enough for MPN to conduct. Attempts, first on a scratch copy
of the wakeup bench (build/scratch/wk2.sp: one EN phase at 305 ns, X = Y = +200 mV, the bias lines written; ss 1.62
V 0 C res high unless stated; "at READY" is the output against the on-state full scale at 620 ns, READY 315 ns
after EN), then on the wakeup bench itself (four EN phases, row ready_settled) and the power-up bench (row
powerup_output_error):

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - attempt
     - result
   * - first cut: PBIAS slices (4 units of MPD on IBF, 4 IB, their gate line FGN carrying 8 cells x 4 units of
       W=8 L=2), NBIAS slices (4 copies of MPN with their gates on the PBIAS slices' line, into 4 copies of MND)
       on VDDA; IB and the core's NMOS at W=8 L=2
     - the slices' current port was left unconnected inside the local bias, so IBF took no current (fixed). Then
       PBIAS reached its level 155 ns after EN and NBIAS 255 ns: the two slew in series and the NBIAS slices'
       gates (336 um2) load PBIAS
   * - 8 PBIAS slices with 4 or 8 NBIAS slices
     - slower: FGN's gate load (8 cells x the slices' units x 16 um2) slows the fast outputs, and 8 NBIAS
       slices load PBIAS more
   * - an eight-unit fast copy of the core and a wider FGN switch (W=4), 4 and 4 slices
     - PBIAS at 95 ns, NBIAS at 195 ns after EN; 0.948 FS at READY
   * - as the last with FAST ending four edges before the release (the sequencer's fast-end flop, FAST_LEAD = 4,
       restored from the reverted change of the last revision)
     - NBIAS still slewing (0.61 of 0.665 V) when FAST ended; 0.957 at READY. Reverted
   * - short slices (L = 1: MPDF W=3, MPNF W=9.5, MNNF W=18, 8 each; IBF units W=4 L=1)
     - both lines up 115 ns after EN, but off their levels while FAST: PBIAS +68 mV, NBIAS -13 mV (DC, FAST held,
       build/scratch/fastop.sp): the kit's short devices do not scale with W/L
   * - as the last with the widths set on that DC deck (MNNF W=32: NBIAS within 1.1 mV of its drawn level at ss
       cold, tt and ff hot), IB doubled for a faster PBIAS, the PBIAS slices let go by an RC fade (about 110 ns)
       before FAST ends, the NBIAS slices' gates on PBIAS
     - 1.031 at READY at tt, 0.929 at ss cold: when FAST ends, the step of the slices' 200 uA through the header
       moves PBIAS and NBIAS, which then settle on their own diodes with about 80 ns. Not taken
   * - the slices' topology of the reference before the split, moved into the cell: PBIAS slices 8 units of MPD
       on VDDA (IBF, 8 IB); NBIAS slices 10 copies of MPN and MND on VDD, their gate line PY a diode line of 10
       units of MPD on VDD (IBY, 10 IB), so their 250 uA stays off the header; FAST to the release
     - scratch deck: 0.994 at READY at tt, 1.0085 at ss cold. Wakeup bench: ready_settled 0.996% at ss cold,
       0.597 tt, 0.464 sf cold, 0.410 ss hot, 0.677 ff hot; wake-up 282-291 ns; powerup_output_error 1.66% at ss
       cold (miss), 0.68% at ff hot
   * - the fast outputs' gate line from the fast copy's NCF instead of NCORE, 3 PBIAS slices
     - NCORE flat through the hand-over on the scratch deck, but the wakeup bench read 1.67% and the power-up
       2.75% at ss cold. Not taken
   * - 12 PBIAS slices
     - 1.10% at ss cold. Not taken
   * - the cascode line's fade shortened (RFD L 270 -> 180, 120)
     - no change on the scratch deck: VCAS rises after the release either way. Not taken
   * - a 1 pF MIM on NBIAS again, as the reference had it before the split (taken)
     - ready_settled 0.846% at ss cold and 0.610% at tt; powerup_output_error 1.37% at ss cold, still a miss
   * - the NBIAS slices' level (MNNF W 2.5 -> 2.47 on the DC deck)
     - at W=2.5 the slices' DC level is already within 0.09-0.19 mV of the drawn one at five corners (W=2.47
       +0.4 to +0.7 mV). The residue at READY is dynamic: NBIAS is 0.3-0.4 mV low when FAST ends, pulled by the
       mirrors' turn-on through VDDA, and then settles on MND alone with about 60 ns. Not changed
   * - FAST ending before the release, so NBIAS settles on MND while the clamp still holds the output: FAST to
       edge 10 or 12 of the count, the clamp's release on 14 and READY on 16 unchanged (a scratch copy of the
       sequencer's netlist, kit gates)
     - much worse: powerup_output_error 7.35% (edge 10) and 8.87% (edge 12) at ss cold, ready_settled 4.87 and
       6.85%, wake-up 387-389 ns. The slices hold NBIAS closer than MND alone does in 80 ns. Not taken
   * - FAST ending after the release: one edge (15) or at READY (16), the clamp's release on 14 (the same scratch
       copy)
     - edge 15: powerup_output_error 1.06% at ss cold (from 1.39), ready_settled 0.675% (from 0.865), wake-up
       294.4 ns; edge 16: 1.16% and 0.815%. Taken at edge 15: the sequencer's FAST_LAG = 1 (rtl/stailgm_wake.sv),
       FAST ends on the READY-lag flop. The power-up row is still a miss
   * - with FAST to edge 15, the power-up's residue: the output overshoots to +1.06% FS 13 ns after READY while
       VCAS, the mirrors' cascode line, rises from 171.6 to 177.7 mV over 40 ns (NBIAS flat within 0.05 mV, PBIAS
       1.6 mV low, settling over 600 ns); the cascode line's fade shortened again (RFD L 270 -> 180, 120)
     - 1.070 and 1.077% at ss cold, ready_settled 0.677 and 0.679%: the fade is not what moves VCAS. Not taken
   * - the clamp's release an edge earlier (edge 13), READY still on edge 16 (two READY-lag flops), FAST ending on
       edge 15 or 14 (a scratch copy of the sequencer's RTL and netlist; the wakeup and power-up benches at ss cold)
     - FAST on 15: powerup_output_error 1.061%, ready_settled 0.675%, as with the release on 14; FAST on 14: 1.388
       and 0.870%, as FAST on the release read. The residue follows FAST's end, not the release. Not taken
   * - a diagnostic, not a design: the cascode bias's MCB and the mirrors' follower sinks MFS on a copy of NBIAS
       from an ideal buffer (a scratch cell netlist), so their drains' swings cannot reach NBIAS
     - worse: the wake's phase 1 reads 1.61% after READY (0.63% as drawn), the power-up 2.25%. Their drain coupling
       is not the residue's cause
   * - a dummy on NCORE for the fast-gate switch MPGS (W=2, gate FAST_B), which has none: FAST's fall steps NCORE
       by -1.13 mV, which then recovers over about 60 ns
     - NCORE flat through FAST's end, but the error larger: the wake's phase 1 0.76% (from 0.63), the power-up
       1.32% (from 1.06). NCORE's step lowers IB while NBIAS is still low, and the two errors partly cancel. Not
       taken; the cancellation is a weakness of the hand-over (below)
   * - the on-state operating point's sensitivities at ss cold: 2 nA into a node, the output's change over the
       node's (a scratch deck)
     - out against NBIAS -3.09% FS per mV, NCORE +0.11, PBIAS -0.05, VCAS +0.01. The output is the difference of
       the quad's IP and the tails' IT, so a small NBIAS error is a large output error: the 0.3-0.5 mV that NBIAS
       still lacks at READY (flat there, as the row above read, but short of its level) is the residue. It decays
       on the drawn leg's time constant, about 60 ns: MND 19.9 uA, gm 352 uS, about 21 pF of sink gates on NBIAS.
       VCAS's rise is a symptom: it settles with about 14 ns
   * - the replica leg doubled (MPN, MRA, MRB and MND at twice their width and fingers) on the Y side's schematic
       view (--schematic; the drawn array was not redrawn), against the same view as drawn
     - powerup_output_error 2.60 -> 1.65% and the wake's phase 1 2.93 -> 2.23% after READY at ss cold, at 24 uA
       more a cell at tt (MPN's current). The schematic view reads larger errors than the extracted one: the
       slices' level is set against the extracted replica. Not taken: the drawn Y side's common-centroid array
       (seven rows of 28 sink fingers with MND) has to be redrawn for it
   * - the header twice as wide (hvt W=200 nf=20), so that the cells' current steps move VDDA half as far
     - VDDA 6 mV higher, NBIAS as short at READY (-0.32 mV), the error larger: the wake's phase 1 0.88% (from
       0.63), the power-up 1.32% (from 1.06). Not taken
   * - the power-up's asleep state against the wake's: every node just before EN after the ramp, against the
       asleep operating point (a scratch deck, ss cold)
     - VDDA 0.86 V after the ramp against 0.09 V at the operating point, and with it the mirrors' inner nodes
       (0.59 against 0.09 V), their gate lines (0.47 against 0.07 V), the bias block's fast-copy drain P2D (1.40
       against 0.81 V) and the slices' QF (0.11 against 0.55 V). Traced over the wake, the power-up leaves NBIAS
       0.175 mV lower than the wake does when FAST ends: the 0.4% FS between the two rows. Over the ramp SLEEP
       stays near 0 V until the supplies pass about 0.8 V (the sleep driver's PMOS is not on yet), VDDA reaching
       0.19 V by then; VDDA then rises on to 0.97 V with SLEEP at VDD and the header carrying 1e-16 A (every
       device current saved): PBIAS, held at VDD asleep by MPU and MPUH, rises with the supply and drags VDDA
       with it through the gate capacitance of the PMOS devices whose gate it is (MT, MPN, MPD, their wells and
       sources on VDDA), and only leakage takes VDDA down again
   * - a pull-down on VDDA while asleep (nfet W=1 L=0.5, or W=0.42 L=8, gate SLEEP; scratch cell netlist)
     - powerup_output_error 0.536% at ss cold, but the asleep junctions 95 mV at ss cold and 105 mV at ff hot
       (limit 100): the tails sit above the quad's well QS once VDDA is at 0. Not taken
   * - an NMOS diode clamp on VDDA, switched by SLEEP (diode nfet W=1 L=0.5, switch W=1 L=0.5)
     - VDDA asleep 0.59 V (ss cold) and 0.47 V (ff hot); powerup_output_error 0.83% at ss cold, the asleep
       junctions 0 mV. Lower is better, as long as VDDA stays over the tails
   * - the clamp's diode lvt and wider (nfet_01v8_lvt W=4 L=0.5), the switch as before (scratch cell netlist)
     - VDDA asleep 0.42 V (ss cold) and 0.29 V (ff hot); powerup_output_error 0.593% at ss cold (from 1.06) and
       0.691% at ff hot, the asleep junctions 0.013 and 0.002 mV
   * - that clamp as a leaf cell beside the header in each cell, on the junctions bench (a wake and a return to
       sleep), ss cold and ff hot; then its switch long (W=0.42 L=8)
     - rail_junctions_switching 223 and 277 mV (limit 300; 6.6 and 78.6 mV without the clamp), 164 and 258 mV with
       the long switch, and the asleep junctions 16.4 mV at ss cold: at the return to sleep the clamp takes VDDA
       down under p+ nodes of its wells that the column's diodes and the cell's own charge hold up. A clamp strong
       enough to bring VDDA down in the 2 us before EN does this at every sleep; a weaker one leaves the power-up
       as it was. Not taken. The cause to remove is PBIAS's coupling onto VDDA over the ramp (above)
   * - a decoupling capacitor on VDDA, about three times the gate capacitance that PBIAS couples onto it (MT, MPN
       and MPD: about 3 pF): a kit MIM of 70 x 70 um (10 pF) from VDDA to VSS in each cell (taken)
     - scratch cell netlist at ss cold: VDDA 0.32 V asleep after the ramp (from 0.86), powerup_output_error 0.543%
       (from 1.06), the asleep junctions 0 mV; the wake from the asleep operating point unchanged (phase 1 0.631%
       after READY, 0.632 without). In the clean-clone CI run of c110da9: powerup_output_error 0.543% at ss cold
       and 0.691% at ff hot (31% margin); rail_junctions_switching 213 mV at ss cold (from 6.6; limit 300, 29%
       margin) and 76.9 mV at ff hot (from 78.6). The node, from a scratch copy of the junctions deck at ss cold that
       writes every junction it judges: IB, the PBIAS diode MPD's p+ drain, 213.3 mV over VDDA at 301.4 ns, 1.4 ns
       into the wake (VDDA 0.42 V, IB 0.63 V): SLEEP_B turns MPI on, which joins IB to PBIAS, still near VDD from
       sleep, before the header has charged the 10 pF; every other junction stays under 20 mV. Not changed: MPI
       enabled once VDDA is up, or a header sized for the capacitor, would each move the wake

The wake is met at the nominal corners, but with less margin than before the split (ready_settled 0.53% at ss cold
then); the power-up's output error is met since VDDA has its decoupling capacitor (above). The slow part is MND's
own time constant after the hand-over, about 60 ns at ss cold, against 20 ns from FAST's end to READY: a fast path
can only bring NBIAS close, and what it leaves decays on the drawn diode. FAST now ends an edge after the release,
so the slices hold NBIAS through the mirrors' turn-on and the hand-over has 20 ns to decay before READY. The
sensitivity run puts a number on it: with -3.1% FS per mV of NBIAS at ss cold, READY's 1% band allows about 0.3 mV
of NBIAS error, and the slices' level differs from MND's by their mismatch, which the per-part record reads as
errors up to 8.2%. The hand-over as built also leans on a cancellation (NCORE's step, above). The fix for the wake
per part is a drawn replica leg wide enough that its own time constant meets the budget (three times MND's current:
about 25 ns with its own gates added, 48 uA more a cell at tt, the active row's margin 30 -> 18%), with the Y
side's array redrawn; it is not done.

The bias block's core (design review R69, R71, R72). Attempts, each on the macro's benches at tt unless stated (the
bias block is a schematic); IB against VDD from a scratch deck of the bias block alone into a copy of a cell's
PBIAS diode, 1.6-2.0 V:

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - attempt
     - result
   * - the core as split (uncascoded)
     - IB 25.1%/V at tt (21.8-27.0 over ss cold, ff hot, ss hot); full scale 1.95%/V (row supply_sensitivity)
   * - cascodes on MN1, MN2 and MP2 (lvt W=4 L=0.5)
     - IB 16%/V, but MN1 and MN2 in triode at ss 0 C (VDS 0.105 V against Vdsat 0.113). Not taken
   * - lvt cascodes W=32 L=0.5, and MP1 cascoded from NCORE
     - IB 13%/V (8.1%/V with MP1's cascode, which only worked with MP1 0.28 V from triode); the wake's READY
       error 1.38% at ss cold. Not taken
   * - a 500 kOhm resistor between the core and NCORE, bypassed while FAST (noise)
     - IB's noise 22.8 -> 17.1 nA rms (scratch), the macro's SNR 47.07 -> 47.42 dB only; the switches' step on
       NCORE when FAST falls (-1.4 mV) decays slowly: READY error 4.8%. Not taken
   * - the PMOS cascode on MP2 alone
     - the wake unchanged, IB 22.7%/V. Not taken
   * - taken: an NMOS cascode on MN2 (MN2C, lvt W=16 L=0.35 nf=4, gate NCORE) and a PMOS cascode on MP2 (MP2C,
       lvt W=10 L=0.35, gate PCORE), in the core and in each unit of the fast copy, the degeneration 8% lower for
       the same IB
     - IB 13.7%/V at tt (12.3-14.8 over the three corners); full scale 1.60%/V; the offset after a trim over
       supply alone 0.05-0.20% FS (4 samples; 0.05-0.79% before); PSRR at 1 MHz 0.098 -> 0.058% FS, the 70 MHz
       peak unchanged (the cell's path, not the bias's: with the bias block on a quiet supply the peak stays);
       SNR unchanged (47.1 dB): after the split the bias block carries 11% of the output noise power, the
       output mirrors about 44%. MN2 keeps 40 mV over Vdsat at ss 1.62 V 0 C. The wake: ready_settled 0.865%
       at ss cold (with the NBIAS MIM), powerup_output_error 1.39%
   * - not done
     - the rest of IB's supply dependence is the outputs' own drain effect (their drains follow VDDA through MPD):
       a cascoded output, or a longer L on the outputs and MN1 together, is the next step

The column's benches. A DC point of the whole column (about 1000 devices and eight follower loops) takes about 35 s
from the nodesets in signoff's HSPICE mode, and the first point of a DC ramp at X = -200 mV fell back to gmin
stepping after about 9 minutes, so the linearity and dot-product benches are quasi-static transients, as the macro's
wake benches are: linearity ramps all eight X inputs together over 40 us from X = 0 (an operating point at X = -200
mV fell back to gmin stepping at sf cold), read every 5 mV; the dot product is a staircase from X = 0, Y = +200 mV
(at X = Y = 0 the ss cold operating point fell back to gmin stepping and came out with FAST and CLAMP on, which the
bench's latch check caught), each vector held 0.4 us after a 0.1 us edge. With 1 us holds the figure read within
0.0015% of the column's full scale of 3 us holds; the 0.4 us holds were set for CI's time. The cross-talk between
neighbours is carried by the buses, not the 5 fF route couplings: cells that are not route-coupled move as much as
the neighbour (tt). The wake bench runs one EN phase, the macro's phase 2 (EN 4.75 ns before a rising CLK edge, so
the release comes soonest); at ss cold on the first cut the column's phases read within 14 ns of one another. The
stability bench builds its own column with cells 1 and 8 open (benches/column_open.spice, checked against
stailgm_column_cells by tests/test_column_open.py) and runs one point, every cell at X = Y = +200 mV, where the P
and N loops carry the largest and smallest mirror currents; each point costs about 6 minutes. The start-up bench
runs on a reduced deck (benches/column_bias_legs.spice: the sequencer, buffers, bias block and each cell's header,
local bias and Y side as its schematic, no core) and meters each Y side's supply pin, which carries MT and its
replica MPN (3:1 by fingers, one gate).

The column's operating points at ss cold (bench failure). The clean-clone CI run of bd73591 voided column_linearity,
column_bandwidth, column_wakeup, column_stability and column_dot at ss cold: READY low and FAST or the clamp on in
the operating point. The bias core's nodesets had been dropped from benches/column_mirror_nodeset.spice (at sf cold
and ss hot they sent column_linearity's operating point into gmin stepping); without them Newton missed at ss cold
instead, and dynamic gmin stepping, which shunts every node with up to 1 mS, flipped the sequencer's latches out of
their done state. Attempts on a scratch copy of the column's operating point (every X = 0, Y = +200 mV, EN high, CLK
low; five corners):

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - attempt
     - result
   * - the bias core's nodesets back (NCORE, N2D, PCORE, P2D), or NCORE alone, or the N or the P pair alone
     - ss cold converges; sf cold or ss hot falls back to gmin stepping (the latches held there, by chance)
   * - itl1 = 1000; reltol 1e-3; KLU; rshunt 1e12
     - ss cold still misses (reltol, KLU, rshunt 1e12) or iterates for minutes (itl1); rshunt 1e14 converged at
       all five, a chance result that the 1e12 run showed it was
   * - nodesets on the fast paths' off-state nodes (the bias block's P2DF, each cell's IBF line and QF), set by
       leakage alone: 0.8-1.25 V, 1.0-1.3 V and 0.35-0.58 V over the corners
     - the closed column: ss cold, sf cold and tt converge, ss hot misses; the stability bench's open column:
       all five converge (taken there, where one run solves nine operating points)
   * - gminsteps = 0, srcsteps = 0 in the column fixture: a missed Newton goes to ngspice's transient op (a
       transient from the nodesets, supplies on, until it settles) instead of gmin or source stepping
     - taken: the latches stay done at every corner. ss cold: column_linearity 0.538% FS, column_bandwidth 37.36
       MHz, column_wakeup 318.3 ns, column_dot 0.462%, column_stability 74.25 deg (this last before its nodesets:
       every one of its nine operating points took the transient op, 24 minutes)

The transient op at ss cold reads NCORE 0.719758 V against 0.719758 V from a converged Newton with NCORE's nodeset,
so it is the same operating point.

CI run time with the column. Clean-clone runs of .ci/run: 85 minutes for bd73591 (the column at -j 4 beside the
macro at -j 8 and two one-core chains, 14 runs at once), 69 minutes for 1b4ea09 (the macro at -j 6, the column at
-j 4, stailgm_fs then stailgm_steer at -j 2, stailgm_res then stailgm_core at -j 1: 13 runs), 74 minutes for
62126b3 (the same, with two scratch runs beside it for its first 40 minutes). The column's configuration is the
critical path (68.6 minutes in the second). The runs' times in the second summed to about 35,800 s (the column
15,650, the macro 14,290), about 75 minutes of eight cores: 30 minutes needs the work about halved, not a better
order. The column is about 3,500 device instances, each cell's extracted Y side 269 unit fingers of them; on
column_active at tt (ngspice's rusage) its DC point took 29 s in 53 iterations and its transient 255 s for 1464
points, 58 ms an iteration. Its runs hold 2.5-2.9 GB each (the kit's per-instance model cards), a macro run 0.6 GB;
with 23 GB and no swap, scratch runs with more column runs at once were killed by the kernel's out-of-memory
handler, so the column stays at -j 4. Changes in this revision, each checked on its bench at the corners named:
reltol 1e-3 in the transient benches read against 1% bands (wakeup, power-up, start-up, junctions, the column's
wake and start-up; the macro's wake at ss cold 12.3 -> 8.5 minutes, t_wake 294.85 -> 294.83 ns, READY's error
0.8651 -> 0.8667% FS; junctions at ff hot 78.618 -> 78.612 mV; the power-up at ss cold 1.388 -> 1.387%); not in the
DC benches, where on the plane (sampled every 10 mV) it moved sf cold 0.570 -> 0.598% FS. Not taken: sampling the
plane every 10 mV instead of 5 (it read 0.02% FS lower at tt and sf cold, a weaker check); KLU (the column's
linearity transient stopped on "timestep too small" at tt); moving the macro's wake 260 ns earlier in its record
(8% less time).

The column's wake phase (bench failure). column_wakeup ran EN phase 2 as the macro's worst, reasoning that its
release on edge 14 comes soonest after EN and leaves the least time to settle. With FAST ending an edge after the
release the output is in its band soon after the release, so the latest release is the worst: the record ``make
column-wake-phases`` (four phases at five corners) read phase 3 the worst at every corner (311.8 ns at ss cold
against phase 2's 285.6), as the macro's wake bench reads it at tt (282.27 ns against 267.23; ss cold's phases 3 and
4 within 0.01 ns). The bench now runs phase 3.

The column's power-down operating point (bench failure). With the fixture's transient op in place of gmin and
source stepping, column_powerdown's asleep operating point at ff hot came from the transient op, which left
leakage-set nodes settling: 44.0 nA, and 2.4 nA between the bench's two 1 us windows, against 14.4 nA and 0.002 nA
from gmin stepping. Asleep, EN low resets the sequencer and no latch state is at stake, so the bench takes
ngspice's gmin and source stepping back: 14.39 nA, 0.002 nA between windows.

CI run time: one instance for each group of parallel devices
-------------------------------------------------------------

ngspice's cost went with the device instances, not the circuit: each of the kit's MOSFETs is a subcircuit with
its own model card, and one transient iteration cost about 16 us an instance (58 ms for the column's 3,500). Of
those, 2,152 were the eight Y sides' unit fingers (269 a cell, the drawn common-centroid array as Magic extracts
it) and 432 the bias block's and local biases' slices (8 or 10 copies a device, each its own instance). Both are
groups of devices in parallel, on the same four nets, of one size.

- The Y side: layout/extract.tcl runs Magic's flat extraction of the drawn cell (wire capacitance, no resistance,
  as signoff's own: the same 1821.7 fF between the same nets), and layout/merge_fingers.py writes each group of
  fingers with the same model, size, gate, bulk and drain-source pair as one instance with m = mult = fingers and
  the mean of their junction areas and perimeters (tests/test_merge_fingers.py). The macro's and the column's
  configurations take that netlist as the project's own extraction (``extracted``), which signoff matches against
  the schematic before each run; stailgm_steer's own configuration still extracts and simulates every finger.
- The bias block's fast core and each local bias's PBIAS and NBIAS slices: one instance a device in the
  schematics, mult = 8 or 10 times the unit's. The degeneration resistors of the fast core stay 8 instances (the
  failure above).
- Mismatch: the kit draws one sample an instance and scales its sigma as 1/sqrt(W L mult), so a merged group has
  the sigma of its fingers' mean, as before; the sample rows draw other numbers than before, from the same
  distribution. Scratch Monte Carlo at tt, 48 seeds each: 28 separate sink fingers against one instance with m =
  mult = 28, current sigma 0.40 against 0.39%; the whole drawn Y side, every finger against the merged netlist side
  by side (PBIAS forced to 0.75 V, the tails at 0.8-0.9 V), NBIAS sigma 0.56 against 0.50 mV, the TA1/TB1 sink
  ratio 14.1 against 13.9% (a sigma from 48 seeds is known to about 10%).

The same figures, nominal: column_active at tt 266.287 uA before and after (2130.3 uA the column); the macro's
wake at tt 282.269 ns and READY's error 0.6093% FS before and after; column_wakeup at tt 282.972 ns (283.0 in the
last CI run); multiply_typical 0.42444% FS, headroom's worst 76.839 mV, y_law's 0.56321% FS, plane_corners'
1.0179% FS, steer_law_corners' 0.49371% and ratio's 1.06 at the five corners, as in the last CI run (the fault
check's scratch run). Run times under ``signoff sim`` at tt, one run alone: column_active 389 -> 175 s (the Y side)
-> 142 s (and the slices); the macro's wakeup 387 -> 275 -> 203 s; column_wakeup 93 s. A column run holds about
0.75 GB (column_wakeup at tt, its peak), against 2.5-2.9 GB, so memory no longer sets the column's share of CI.

The clean-clone CI run of 6267b64: 26.0 minutes (79 for c110da9; 28.8 for a second run, of 637e93e, whose runs
each took about 13% longer), all six configurations SIGNOFF PASS, at 12 runs at once (the macro at -j 5, the column at -j 3, two chains of the smaller configurations at -j 2); the column's
configuration is the critical path, 25 minutes from its first run, the macro's 23. The runs' wall times summed to
13,020 s against about 35,800: the macro 6,090 (its wake 1,530 over five corners, the plane 800 over 25 runs), the
column 4,400 (the dot product's mismatch samples 890, the dot product 800, start-up 680, the wake 610, bandwidth
420, stability 380, power-down 280), stailgm_fs 1,150, stailgm_res 610, stailgm_core 600, stailgm_steer 175. The
column's MOSFET instances are 826 (about 3,200 before), the macro's 414. The nominal figures read as in c110da9's
run to four digits, but for power-down (5.959 -> 5.955 nA at ff hot; the settling between its windows 0.0037 ->
0.0009 nA at ss cold), the switching junctions (213.2 -> 213.3 mV) and the column's dot product (0.4729 -> 0.4719%
FS at sf cold, its largest move); the mismatch rows drew new numbers (linearity_mismatch
0.525-0.684% FS against 0.477-0.738, plane_mismatch 0.739-0.999 against 0.611-1.10; README).

Not taken: ngspice's device bypass (option bypass=1) cut the macro's wake deck by 10% (49 -> 44 s for one phase)
and moved NBIAS by 0.4 mV at the end of the record, about 1% FS at -3.1% FS a mV (scratch run at tt).

The wake per part: what sets it (record and scratch runs)
---------------------------------------------------------

``make ready-mismatch`` on the circuits of 6267b64 (six samples at ss cold, 3.8 minutes): wake-up 383.6-588.8 ns
(three over 500) and READY's error 1.88-5.02% FS (all six over 1%); the nominal part 294.4 ns and 0.68%. Scratch
runs of the record's sample 5 (its own deck, EN phase 3, the nodes below saved; FAST ends at 612 ns, READY at 632
ns, the release at 592 ns):

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - run
     - NCORE during FAST -> end (mV)
     - PBIAS 650 ns -> end (mV)
     - error at READY (% FS)
     - last out of the 1% band (from EN)
   * - nominal
     - 719.7 -> 719.8
     - 285.3 -> 286.6
     - 0.67
     - 294 ns
   * - sample 5
     - 717.3 -> 710.0
     - 292.8 -> 304.8
     - 3.45
     - 585 ns
   * - sample 5, the bias core's and its fast copy's devices without mismatch (mult = 1e9)
     - 719.7 -> 719.8
     - 284.1 -> 285.3
     - 2.11
     - 355 ns

Two causes, then. The bias block's fast copy of its core (8 units of each core device, joined to NCORE while FAST)
holds NCORE at the copy's level, which under mismatch is not the core's: 7.3 mV apart in sample 5. When FAST ends
NCORE settles to the core's level (about 36 ns), IB with it, then PBIAS on its diode MPD (about 100 ns) and NBIAS
after it; while IP and IT settle at their different rates the output leaves its band, which sets the late wake-up
(585 ns against 355 ns without the bias core's mismatch). The cells' own PBIAS and NBIAS slices leave 2.1% at READY,
20 ns after FAST ends, which is gone by 700 ns. The earlier note that the cells' slices alone set the wake per part
(from the nominal part's sensitivity) had the second cause only.

Fix, not made: release the bias block's fast copy some edges before the cells' FAST ends, so that NCORE and IB are
at the core's level while the cells' slices still carry PBIAS and NBIAS (five edges, 100 ns, would take NCORE's
error to about 6% if its 36 ns from sample 5 holds: an estimate, not run), and register READY more edges after FAST. Both are sequencer changes (a fourth output and a longer
count) with the nominal wake, ready_settled and the model's wake to be run again.

The wake per part: the fast paths per part, and the bias block's fast copy released early
------------------------------------------------------------------------------------------

The cells' slices now start at EN (the sequencer's FAST = awake and not fast_end, plan review R2-W1), and the bias
block takes two lines: FASTC for its fast copy (on, and joined to NCORE, from EN to FASTC_END) and FAST for its
fast outputs' gate line FGN (joined to NCORE from EN to FAST_END, then faded), so the copy lets go of NCORE edges
before the cells' slices end while IBF and IBY follow the core's own level (R95). Asleep holds added: P2D (MP2H,
SLEEP) and P2DF (MP2FH, FASTC_B) in the bias block; NX (MNXH) and QF (MQFH) of the NBIAS slices (W7). Runs: the
wake bench at EN phase 3 alone (bench wakeup_phase3, or a scratch copy of it that also writes NCORE, IB, PBIAS,
NBIAS and VCAS), ss 1.62 V 0 C, six fixed-seed samples, schematic blocks with the Y side extracted:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - attempt (edges FASTC_END / FAST_END / release / READY)
     - wake-up, samples 1-6 (ns)
     - READY's error, samples 1-6 (% FS)
   * - FAST from EN, the bias block as before (15 / 15 / 14 / 16)
     - 525.0, 610.3, 332.9, 483.9, 581.8, 594.2 (nominal 294.2)
     - 2.21, 6.41, 1.55, 1.10, 5.89, 4.06 (nominal 0.65)
   * - A: the NBIAS slices fed from PBIAS (MPNF on VDDA, its gate line PY joined to PBIAS while FAST by MPYS W=2,
       MPYF and the IBY outputs removed), the copy on FASTC (6 / 11 / 13 / 16)
     - 418.5, 358.7, 422.3, 356.8, 385.7, 373.9
     - 16.88, 8.61, 14.70, 13.00, 22.60, 12.50
   * - D: as A with 16 PBIAS slice units (MIBF and MPDF mult 8 -> 16)
     - 370.1, 372.5, 445.3, 376.9, 447.2, 412.5
     - 11.53, 7.27, 11.77, 8.18, 18.55, 8.72
   * - F (taken): the slices as before (NBIAS slices on IBY), the copy on FASTC, FGN on NCORE while FAST
       (6 / 15 / 14 / 16)
     - 282.7, 538.0, 388.4, 283.7, 502.3, 452.6
     - 0.53, 3.48, 1.43, 0.35, 2.53, 1.03

A and D (design failure): NCORE settles well (within 0.1 mV of the core's level at READY in every sample), but the
PBIAS-fed NBIAS slices only conduct once PBIAS is within about 50 mV of its level, and PBIAS, held at VDD asleep,
slews 1.35 V on 9 (D: 17) IB into its loads plus the slices' 840 um2 of MPNF gate: PBIAS 0.61 V at 60 ns after EN,
0.29 V (final 0.27) at 160 ns; NBIAS starts at 130 ns and is still 6-30 mV low at FAST's end. VCAS's fade is over
by then, and VCAS overshoots to 0.67 V (final 0.18) as NBIAS rises: 250-450 mV over its level at FAST's end, READY
7-23% off. Not taken. With PBIAS held at VSS asleep (the cell's asleep holds, built apart) PBIAS comes up through
its diodes from below, and the PBIAS-fed slices are the next attempt on that circuit; they were not run here.

F against the first row: the copy's error on NCORE (up to 9 mV) no longer sets the slices' levels for the whole of
FAST, and READY's error falls to 0.35-3.48% (from 1.10-6.41), the wake-up to 283-538 ns (from 333-610; two of six over 500). What is left,
per sample: FGN's gate load (eight cells' IBF and IBY outputs, about 580 um2) on NCORE after FASTC, so NCORE is still
0.8-2.5 mV off when FAST ends (R95's slow settle), and the slices' levels set by the IBF and IBY mirrors (PBIAS 2-11
mV, NBIAS 0.4-3.6 mV off at FAST's end); after FAST PBIAS settles on MPD over about 100 ns and NBIAS follows. The
rows still miss (wake_per_part stays pending).

The nominal part on F's circuit at ss cold (wakeup bench, four phases): wake-up 284.9 ns, ready_settled 0.599% FS
(294.4 ns and 0.68% before); at tt 282.3 ns and 0.699% (282.3 ns and 0.609%); sf cold 282.7 ns and 0.759%, ss hot 282.7 ns and 0.758%, ff hot
282.0 ns and 0.687%. seq_bench at tt: 0 failures.

What sets the wake, node by node (R96), from the runs of F at ss cold: the time after EN at which each line enters
and stays in a band about its on-state level (1% of the level; NBIAS also 0.3 mV, READY's budget), and its offset at
FAST's end (edge 15, about 300 ns):

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - line
     - nominal (1%)
     - nominal, at FAST's end
     - sample 2 (1%)
     - sample 2, at FAST's end
   * - NCORE
     - 68 ns
     - +0.34 mV
     - 127 ns
     - +2.04 mV
   * - IB
     - 305 ns
     - -3.63 mV
     - 387 ns
     - -10.06 mV
   * - PBIAS
     - 312 ns
     - -3.66 mV
     - 393 ns
     - -10.74 mV
   * - NBIAS
     - 176 ns (0.3 mV: 257 ns)
     - +0.25 mV
     - 249 ns (0.3 mV: 500 ns)
     - +3.57 mV
   * - VCAS
     - 381 ns
     - -6.90 mV
     - 533 ns
     - -34.32 mV

The 200 ns stretch (wakeup_stretch) needs every line in its band by about 190 ns after EN (the release and READY
before edge 10): NCORE is there by 60-150 ns, but NBIAS's slices take about 180 ns to bring it up from VSS, PBIAS's
drawn diode about 100 ns per time constant after the slices, and MND about 60 ns: a stretch wake needs fast paths
whose own level is the drawn leg's per part (so that no settling on the drawn diodes is left after them) and an NBIAS
slew about twice as fast (twice the slices' current, or the sinks' 21 pF of gate on NBIAS reduced), with the count
shortened to ten edges.

The asleep state (rewake bench; schematic, scratch copies of the build)
-----------------------------------------------------------------------

A wake after a short sleep read 33.8-40% FS at READY at ss cold (design review R93). The build holds every node of
the switched rail on SLEEP (xschem/stailgm_sleep.sch), puts the output stage's wells on VDD and holds VCAS at VDD.
Attempts, each the rewake bench at ss cold (schematic, nominal part; READY's error after 60 ns / 200 ns / 1 us /
5 us asleep):

- VDDA's switch over its diode (MVSW drain at VDDA, MVDI under it), the mirror gates held at VSS: 36.7 / 32.7 /
  16.9 / 4.2%. The switch's source sat at the diode's VGS, so its own VGS was about 1 V with body effect: VDDA was
  still 1.17 V after 60 ns and 0.60 V after 5 us. Fixed: the switch under the diode.
- The switch under the diode, mirror gates at VSS: 31.6 / 13.8 / 4.9 / 3.9% (an lvt diode 27.0 / 7.6 / 3.9 / 3.1%).
  VDDA now falls to 0.95 V at 60 ns and 0.59 V at 5 us; READY's error follows VDDA's level at the wake. The
  mechanism is the review's what-if 4: with the mirror gates at VSS and VDDA's step at the wake small, the mirrors
  start fully on and recharge the tails through the pairs, which then sit near VDDA with the quad carrying the
  sinks' current (TA1 1.60 V 150 ns into the second wake against 0.30 V at the first).
- VDDA switched to VSS, no diode: 0.41 / 0.41 / 0.40 / 0.39%, but QS and QSR stay 0.51-0.70 V over VDDA's well
  asleep (MT's drain junction forward; the quad and MT cut off near ``|VTp|`` over VSS). Not taken: the asleep junction
  row (100 mV) and the PNP it feeds.
- Taken: the switch under the diode, and the mirror gates held at VDDA through an NMOS pass on SLEEP (MGPH, MGNH:
  it holds at any VDDA level, and no n+ goes under VSS, which a PMOS hold with its gate at 0 V did, W3): 0.44 /
  0.47 / 0.54 / 0.52%, the EN drop mid-wake 0.46%, the wake-up 286-298 ns. QS and QSR sit -40..+23 mV from VDDA
  asleep (an lvt diode: 65-78 mV). At tt every re-wake reads 0.61% (the first wake 0.61%).

VCAS asleep is at VDD (MVSH), so the fade device MVFD, whose gate FGV is high asleep, would draw MVSH's current:
MVFE, on SLEEP_B, switches its source off asleep. MFGU resets FGV to SLEEP within a few ns of SLEEP's rise (W6),
so the fade starts from one level after any sleep (FGV 1.62 V 1 ns before every wake at ss cold).

The mirror wells on VDD: MIN and MOUT see VSB = the header's drop (VDD - VDDA), the cascodes and MCD that much more
than before; MCD carries the same shift as the cascodes, so VCAS tracks it.

Open: at sf cold (fast NMOS, slow PMOS) the nfet diode sets VDDA low enough that MT, gate at 0 V, no longer
holds QS to it: QS and QSR 139-157 mV over VDDA from 200 ns to 5 us asleep (rewake, sf cold; 0.52-0.57% at
READY), over the asleep junction row's 100 mV. A PMOS diode (pfet_01v8 W=9 L=3, as MPD, so its level tracks MT's
threshold) keeps QS 130-200 mV under VDDA at sf and ss cold, and reads 0.42-0.60% at sf cold and 0.69% at ff hot,
but discharges VDDA too slowly (1.16 V 60 ns into a sleep at ss cold): 3.14% after 60 ns, 0.32-0.39% after the
longer sleeps. Next: a PMOS diode sized to reach its level within 60 ns (wider or shorter), judged at ss and sf
cold. The junction rows also take the bias block's N2D, N2DF (to 178 mV under VSS 60 ns into a sleep, 116 mV at
5 us, ss cold) and SUGF (156 mV), which that block does not hold yet (junctions bench, first cut of the asleep
state, ss cold: fwd_asleep_mv 177.7, fwd_switching_mv 505.3).

The re-wake's planted fault mirror_hold_vss (the mirror gate holds' sources on VSS): rewake_short_ready 31.6% at
ss cold in a patched copy (limit 1).

The header's inrush and the logic supply (design review R97, R98, R115-R118; plan review W1, R2-W3, R2-W4)
-----------------------------------------------------------------------------------------------------------

Each cell now has two headers (xschem/stailgm_header.sch): a trickle header MT on from EN and the 100 um main
header MH from PWR, both gates from VDD-level kit gates (stailgm_header_drive in spice/stailgm_cell.spice) with a
"logic absent" inverter on VDD whose input is VDD_LOGIC, which holds both off while VDD_LOGIC is down. The bias
block's four wake lines go through the same kind of gate (stailgm_wake_gate). Attempts, on a scratch copy of the
wakeup bench (EN phase 2 only; figures of that phase unless "four phases"), schematic:

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - attempt
     - result
   * - MT W=2 L=0.15, VDDA's MIM kept at 10 pF, MH on at edge 8 (PWR_EDGE = 8, as the plan)
     - VDDA only 1.27 V at edge 8 at ss cold (78%; the trickle also carries the PBIAS slices' current): MH's
       turn-on into 0.35 V x 10 pF reads inrush 2.46 mA at ss cold, 2.33 mA at ff hot; and ready_settled 25.6% at
       ss cold, since FAST starts at PWR in this sequencer and the slices get 7 edges instead of 11. Not taken
   * - MT W=3, MIM 4 pF, MH's gate through 40 um of res_high_po (a soft turn-on over about 10 ns)
     - the header's own peaks under 1.15 mA; the largest 1 ns mean is now the cell's own turn-on (below).
       PWR_EDGE 8: READY's error 25% at ss cold; 5: 2.9%; 4: 1.29% (0.71% on the shipped circuits)
   * - MT W=3, MIM 2 pF, PWR_EDGE 4; then MT W=5
     - 1.15%, then 0.94% (four phases 1.083%) at ss cold: PBIAS, held at VDD asleep by MPU and MPUH, whose hold
       lets go about 30 ns after VDDA rises (RHG), is lifted over VDD (to 1.78-1.82 V at ss cold) by VDDA's rise after
       the hold lets go, and only IB takes it down again until FAST: the slower VDDA comes up, the later PBIAS and
       NBIAS settle
   * - MT W=5, MIM 1 pF (four phases)
     - ready_settled 1.019% at ss cold (missed), 0.718% at ss hot
   * - MT W=7, MIM 1 pF, PWR_EDGE 4 (taken)
     - four phases: ready_settled 0.959% at ss cold (0.796% on the shipped circuits, the same bench), inrush_peak
       1.04 mA at ss cold (6.05 mA shipped)

PWR_EDGE stays at 4, not the plan's 8: with 1 pF the trickle header charges VDDA within about 20 ns of EN at ss
cold, before edge 4 (60 ns at the earliest), and in this sequencer FAST starts at PWR, so a later PWR shortens the
slices' time. The plan's edge 8 came from the review's 10 pF trickle; it belongs with the slices from EN.

What sets the inrush now. At ff hot the largest 1 ns mean (1.54 mA, MT W=5) is not the header's: it comes about 80
ns after FAST starts, when NBIAS reaches its level and the core and the output mirrors turn on behind the clamp
(VDDA dips 30 mV through the main header); the header's own peaks are the trickle at EN (1.08 mA with the bias
block's start, W=5) and MH's turn-on (0.63 mA). The 1.4 mA target at ff hot needs that turn-on slowed in the cell,
not the header. Not done.

Depends on the other halves of the plan: PBIAS's pull-ups (MPU, MPUH) are still in the local bias here, and they
set the trickle's size (the PBIAS lift above); with PBIAS on its diodes from EN and the slices from EN, the trickle
carries the cell's whole current before PWR, and VDDA's level at edge 4 and the wake rows must be run again. The
power-up bench's reason for the 10 pF (PBIAS coupling onto a floating VDDA with EN low) goes with VDDA's NMOS
switch; until then the power-up rows are to be read on this branch with 1 pF.

The supply monitor (xschem/stailgm_monitor.sch): VDD / 2 against 0.455 VDD_LOGIC on an NMOS pair, all on EN; asleep
MPOK holds its output high, so a wake starts at once and a low VDD pulls VDD_OK down within nanoseconds. Its
threshold read 91.7% of VDD_LOGIC at tt, 92.2% at ss cold, 91.3% at ff hot (a 10 us VDD ramp into the block
alone); it draws 10.4 uA awake at tt (6.5 uA from VDD_LOGIC, 3.9 uA from VDD; 7.9 uA ss cold, 13.0 uA ff hot) and
0.17 nA asleep at tt.

The supply ramp at ss cold (bench failure, supply_ramp, not fixed). VDD ramped 0 to 1.62 V over 10 us with
VDD_LOGIC and EN high: the monitor lets the sequencer go at 9.19 us (VDD 1.49 V, 92%), READY rises at 9.51 us with
VDD at 1.54 V, and the output is still at zero then (0.16% of full scale at 9.50 us, 93.9% at 9.60 us, within 1%
from about 9.8 us): 99.79% FS against the row's 1%. At tt the same ramp reads 0.49% (READY at 9.47 us, VDD 1.70 V).
The cause is the threshold, not the monitor: under about 1.55 V at ss cold the cell's output does not come up in
the wake's time. A threshold at about 97% of VDD_LOGIC would serve, but with VDD_LOGIC 0.1 V over VDD (the plan's
stated tolerance) it would hold READY low with both supplies in range (R2-W4): the supply order must then be
stated tighter (VDD within about 3% of VDD_LOGIC awake) or the monitor given a reference of its own.

The column's inrush and the power-up with 1 pF (bench failures, not fixed here). column_wakeup at ff hot (MT W=7,
1 pF): column_inrush_peak 10.44 mA against 10 (72.7 mA before). Per 20 ns: 5.1 mA at EN (eight trickle headers and
the bias block), 2.3-5.3 mA to 140 ns, then 8.4-10.4 mA at 140-200 ns on 6.6 mA of slice current: the cells' turn-on
behind the clamp (the macro's 1.51 mA, above), eight at once. The header is no longer the largest term; the fix is
in the cell's turn-on or the slices' current. The power-up at ss cold reads 1.38% FS (powerup_output_error, limit 1;
VDDA 0.87 V asleep after the ramp): with 1 pF instead of 10 the old coupling of PBIAS onto a floating VDDA is back;
it goes with VDDA's NMOS switch to VSS asleep and PBIAS's pull-ups removed.

Figures for the datasheet (scratch copies of the benches named, schematic, on this branch: MT W=7, 1 pF, PWR_EDGE 4):

- EN glitch (R117; the wakeup deck, a 5 ns EN pulse over the CLK edge at 310 ns, asleep, tt, 20 us record): the
  trickle header turns on for the pulse and takes VDDA to 1.00 V; the main header does not (PWR stays at 0 V) and
  READY stays low. VDD's current: 0.21 nA before, 181 nA at 1 us, 63 nA at 3 us, 8.1 nA at 19-20 us, VDDA 0.68 V at
  20 us (it floats asleep until VDDA's NMOS switch is in). The trickle header wakes on any EN pulse that passes its
  gates (about a nanosecond); the main header needs EN high through edge 4, 60-80 ns at 50 MHz.
- Clock stopped 1 us mid-wake (R116; the wakeup deck, CLK held high 390.5-1390.5 ns, EN phase 2, tt): FAST stays
  on, 787.5 uA from VDD over the stall (780.7 uA before the headers changed); READY stays low and rises at 1611 ns,
  0.59% FS after it.
- Input current asleep (R118; the powerdown deck with X = +200 mV, ff 1.98 V 85 C): 9.24 uA into XP and out of XN
  (through the cell's X string, not to VSS); Y, EN, CLK, OUTP, OUTN, READY each under 0.02 nA; VDD + VDD_LOGIC 8.08 nA
  (2.46 + 5.62), the supply monitor and wake gates included.


The asleep state's second round (junctions bench and rewake; schematic; scratch copies, then the build)
-------------------------------------------------------------------------------------------------------

The junctions bench had not run since its per-node echo was added: ``$&fwd[0]`` is no variable in an echo, so
every node's line failed (all five corners, first run of this round). Fixed: the value through a vector.

Run on the first round's build (sf cold): QS and QSR 157 mV over VDDA 5 us into a sleep (70 mV at 60 ns); the
bias block's SUG 549 mV and SUGF 495 mV under VSS for under a nanosecond (ff hot 673 and 567), N2D and N2DF 170
and 238 mV under VSS, still 61 and 58 mV at 5 us.

- N2D, N2DF: NCORE (NCF) pulled down at a sleep couples MN2C's source under VSS and nothing holds it. Fixed: MN2H
  (SLEEP) and MN2FH (FASTC_B), minimum NMOS to VSS: 24 and 104 mV largest over the record, under 1 uV asleep.
- SUG: SLEEP_B's fall kicks it through CSU (130 fF) faster than MSD (W=0.42) pulls it back. SLEEP's driver is one
  gate ahead of SLEEP_B's, so a hold beside MSD is on as the kick comes: MSDW (W=4) leaves 109-142 mV.
- SUGF: attempt 1, a W=4 hold on FASTC_B beside MSDF: 452 mV (sf cold), no better: FASTC (nor2b) falls a gate
  before FASTC_B (or2b) rises. Attempt 2, taken: MSCF (W=8 L=0.15), gate NCF, which is still up when FASTC falls:
  152-206 mV. With the copy running it only adds to MSSF's pull-down.
- VDDA's holder (QS at sf cold): attempt 1, a PMOS diode W=84 L=3 (MT's fingers and length) with a W=3 switch:
  QS 100-169 mV under VDDA, but VDDA 1.15 V 60 ns into a sleep at sf cold, and the mirrors' A and B nodes, kicked
  up by VCAS's rise to VDD, then sit 94-119 mV over their VDD wells (MIN can drain them only to VDDA plus a
  threshold). Attempt 2, taken: W=168 L=1 (24 fingers of 7 um): VDDA 1.08 V at 60 ns and 0.83 V at 5 us (sf cold),
  1.05 / 0.80 V at ss cold; QS 111-142 mV under VDDA at sf cold, A and B 53-67 mV over VDD at 60 ns at ss cold.
  With VDDA over 0.9 V early in a sleep the NMOS passes on the mirror gates hold GP and GN only to SLEEP less a
  threshold, so each got a minimum PMOS half on SLEEP_B (MGPP, MGNP).
  rewake at ss cold (scratch copy of the build): READY 0.79 / 0.66 / 0.66 / 0.66%, the EN drop 0.69%, wake-up
  299-316 ns, against 0.88 / 0.70 / 0.70 / 0.70%, 0.77% and 285-319 ns on the first round's build (same bench).

The build (junctions bench, schematic): asleep / switching 31.1 / 275.6 mV at tt, 94.1 / 197.5 at ss cold, 41.9 /
192.3 at sf cold, 100.24 / 205.4 at ss hot, 16.5 / 226.3 at ff hot; the switching figure is SUGF or MVFD's source
FDS (182-226 mV under VSS at the wake) at every corner but tt. rewake at sf cold: READY 0.75% worst, wake-up
284-297 ns. The off cell (column_off_cell, ff hot): 1.08 nA from VDD, 0.0037 nA from each bus. powerdown at ff
hot: 14.3 nA (README 5.96 nA, before the first round's VDD wells and VCAS hold; not run on that build).

Open: at ss hot the asleep row reads 100.24 mV (limit 100): NX, the NBIAS slices' MQRF source, is 100 mV over
its QF well 60 ns into a sleep; NX's and QF's holds are the local bias slices' (signoff/pending).

The output while clamped (clamped_peak_pct, ss cold, junctions and rewake records): the clamp is shut throughout
(CLAMP_CELL at VDD_LOGIC, CLAMP_B_CELL at 0 from EN to the release) and holds OUTP to OUTN within 4 mV. The peak
is the mirrors' loops slewing when NBIAS comes up 120-160 ns into the wake: the mirror gates, held at VDDA
asleep, fall to 17 mV 200-220 ns after EN, both mirrors turn fully on, the buses rise to 0.76 V (the diodes'
gm is then high and the clamp's NMOS has 0.86 V of gate drive), so 4 mV between the buses reads 3.5 uA, 41% of
full scale at 240 ns (first wake 66%, after 60 ns asleep 163%). Not a clamp fault; not fixed in this round: a
wake that brings the mirror gates down with NBIAS rather than after it is the next step.

The wake per part on the asleep state: PBIAS on its own nine-unit diode (not taken)
-----------------------------------------------------------------------------------

The asleep state (PBIAS and IBF held at VSS by NMOS on SLEEP, VDDA held near one threshold) was merged under
attempt F. Runs: the wake bench at EN phase 3 (bench wakeup_phase3, or a scratch copy of it that also writes the
bias lines, with the same figures: checked on the merged circuit), ss 1.62 V 0 C, six fixed-seed samples,
schematic blocks with the Y side extracted, edges 6 / 15 / 14 / 16 (FASTC_END / FAST_END / release / READY).
Each attempt adds or removes devices, so a sample number draws another part in each row: the rows compare as sets.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - attempt
     - wake-up, samples 1-6 (ns)
     - READY's error, samples 1-6 (% FS)
   * - F on the asleep state (the merge, no change)
     - 282.9, 541.1, 404.0, 355.7, 513.3, 370.9
     - 0.64, 3.66, 1.44, 2.15, 3.04, 2.23
   * - G: A again on the asleep state (NBIAS slices MPNF on VDDA, their gate line joined to PBIAS while FAST by
       MPYS W=2 L=0.15, MPYF and the bias block's IBY outputs removed)
     - 386.6, 501.7, 308.5, 409.5, 501.1, 424.9
     - 2.44, 6.60, 0.93, 2.54, 6.18, 5.52
   * - H: PBIAS on its own diode of nine MPD units at nine units of IB (MPD mult 9, MIB1-8 mult 9, MPI W=9);
       the PBIAS slices (MPDF, MPXS, MPXD) and the IBF outputs (MIBF1-8) removed; NBIAS slices as F
     - 283.4, 483.2, 283.3, 283.3, 477.1, 524.3
     - 0.90, 2.50, 0.66, 0.63, 2.75, 2.15
   * - H': H with MPGSD, a dummy (W=2 L=0.15, half of MPGS) on FAST_B at NCORE
     - 283.1, 504.4, 284.0, 382.6, 473.1, 512.2
     - 0.37, 1.62, 0.78, 2.04, 2.68, 2.03
   * - J: H with FGN on the copy's own line NCF (the copy on FAST, joined to NCORE only while FASTC)
     - 460.4, 497.0, 402.6, 413.8, 489.2, 517.2
     - 12.82, 11.13, 3.32, 4.05, 13.66, 14.16

G (design failure): PBIAS held at VSS asleep does not come up on its diodes from below. VDDA rises in 5-10 ns at
EN while PBIAS is released, and the PMOS gates on PBIAS (MT, MPN, MPD, the slices, now also MPNF's 840 um2) couple
it up with VDDA: PBIAS 1.39 V at 10 ns after EN with VDDA 1.62 V (VSG 0.23 V, every PMOS on it off), against 0.27 V
on. It then slews down on 9 IB as in A: VSG 131 mV short at 100 ns, 11 mV at 180 ns; the NBIAS slices start only
at about 130 ns, NBIAS is in its band at 211-223 ns and VCAS overshoots to 440 mV over its level. At FAST's end
NBIAS tracks PBIAS (about 0.5 mV per mV of VSG) but PBIAS's slices sit 4-22 mV off their level, and after FAST
PBIAS settles on MPD (about 40 ns per time constant) with NBIAS lagging it on MND. Not taken.

What sets the PBIAS slices' level (a scratch operating point of the bias block and the cell with FAST held high
against FAST low, six seeds, ss cold, on G's circuit): VSG during FAST 0.2-9.5 mV under its level (mean 3.8 mV),
NBIAS 0.4-4.4 mV under its, VDDA 11-16 mV lower (the slices' current through the header). The VSG offset is the
ratio of IBF to IB: IB is one W=4 L=1 unit (kit slope 3.4 mV um, 1.7 mV sigma of VT), so larger IBF units alone
cannot remove it. H makes PBIAS's own diode strong instead: nine units of MPD at nine units of IB keep the current
density (MT and MPN unchanged), PBIAS's time constant falls to about 6 ns and no slice is left on PBIAS. On H
PBIAS is in its band about 60 ns after EN (F: 80 ns) and NBIAS about 160 ns (F: 180 ns). The cost is eight more
units of IB a cell awake (61.6 uA at tt, below).

H's nominal part at ss cold (wakeup bench, four phases) read 1.195% FS from READY on (F: 0.599%): MPGS's channel
charge kicks NCORE about 1 mV when FAST ends, and PBIAS, which the old slices' 40 ns settling filtered, now
follows it within a few ns while NBIAS lags on MND. MPGSD takes that charge back: 0.820% (H'), and NCORE moves
smoothly through FAST's end (0.61 mV over its level at 300 ns, 0.45 mV at READY).

The nominal rows on H' (schematic blocks, Y side extracted): wakeup and ready_settled (wakeup bench, four phases)
283.5 ns and 0.820% at ss cold (F: 284.9 ns, 0.599%), 282.5 ns and 0.169% at tt (0.699%), 283.0 ns and 0.323% at
sf cold (0.759%), 283.5 ns and 0.553% at ss hot (0.758%), 282.1 ns and 0.178% at ff hot (0.687%);
powerup_output_error 0.691% at ss cold and 0.168% at ff hot; column_wakeup 283.8 ns at ss cold (READY's error
0.236%); active_current 341.5 uA at tt (279.9 uA before: the eight more units of IB, 61.6 uA). The edges did not
change (6 / 15 / 14 / 16, PWR_EDGE 4), so seq_bench was not run again.

What H leaves: in the three samples that miss (2, 5, 6) NCORE is 7.5-10.4 mV over its level when FASTC ends
(edge 6) and still 1.7-2.7 mV at FAST's end: after the copy lets go, NCORE settles on MN1 at about 130 ns per
time constant with the IB and IBY gates on it (288 um2 of MIB and 320 um2 of MIBY through FGN, and CNF), and
PBIAS, then NBIAS on MND, follow it after FAST; those parts' outputs drift 2.2-2.8% after READY. In the other
three NCORE is within 1.2 mV at FASTC's end and READY's error is 0.63-0.90%. H' misses in four of its six parts (other parts than H's: MPGSD moves the draws); they were not traced node by node.

J (design failure): with FGN on NCF NCORE settles faster (0.3-0.8 mV at FAST's end), but the NBIAS slices'
current then follows the copy's level, which under mismatch is not the core's: NBIAS 1.4-6.8 mV off at FAST's
end and READY 3.3-14.2% off. Not taken.

Next, not made: NCORE has to be at the core's level well before FAST ends, with the slices' gates still on it. The
copy's offset against the core comes from the core's single-unit devices (MN1, MP1, MP2 and the degeneration);
NCORE's settling after the copy is set by MN1's gm, the core's loop gain and the 6 pF on NCORE. Either fewer units
on NCORE while it settles (IBY from fewer, longer units) or the copy released earlier (FASTC_END 4) with the
NBIAS slices' end moved earlier so that their IBY offset decays on MND for more edges.

H' is not taken into the design: it still misses in four of six parts, and it spends eight more units of IB a cell
(active_current 341.5 uA at tt, 15% margin against 400 uA where F has 30%; the column's eight cells 490 uA more),
while the nominal part's READY error at ss cold rises from 0.599 to 0.820% FS. The design keeps F; H' is the best
per-part figure recorded (signoff/pending). The next attempt is the one above, with NCORE settled before FAST's end.

The wake per part, third round: G with a four-unit PBIAS diode, the copy released at edge 4, the NBIAS slices on PBIAS from PWR (not taken)
-------------------------------------------------------------------------------------------------------------------------------------------

Runs: bench wakeup_phase3 at ss 1.62 V 0 C, six fixed-seed samples (``signoff sim ... --samples 6``), schematic
blocks with the Y side extracted, on the new headers (VDDA up over 10-20 ns from EN), each attempt in a scratch
copy of the build with its netlists edited and a bench copy that also writes NCORE, PBIAS, NBIAS, VDDA and VCAS
(the figures are the bench's own). Edges FASTC_END / FAST_END / release / READY; PWR_EDGE 4 throughout. As in the
last round a sample number draws another part in each row where devices change.

Some on-state operating points leave the sequencer out of its done state (READY low after dynamic gmin stepping,
the deck's "READY is low in the on-state operating point"), one or two samples in six, on F as well (sample 6):
the row is then not measured. For those samples (marked ``*``) the full scale is taken from the transient's end
(1.1 us, 780 ns after READY; 0.003% from the operating point's where both exist) and the post run on it. This is
a scratch figure; the bench is unchanged and the failure is open (the rows cannot pass while it stands).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - attempt (edges)
     - wake-up, samples 1-6 (ns)
     - READY's error, samples 1-6 (% FS)
   * - F on today's state (6 / 15 / 14 / 16)
     - 489.4, 319.8, 439.6, 417.8, 294.5, 310.6*
     - 2.75, 0.99, 1.11, 2.47, 0.45, 0.99*
   * - K: G (MPNF on VDDA, its gate line PY joined to PBIAS while FAST by MPYS W=2, MPYF and IBY removed) with
       PBIAS on a four-unit diode at four units of IB (MPD and MIB1-8 mult 4, MPI W=4), the PBIAS slices and IBF
       removed (6 / 15 / 14 / 16)
     - 398.6*, 444.6, 452.5, 435.6, 420.0, 416.7
     - 26.55*, 22.45, 8.91, 12.71, 15.77, 21.84
   * - F4: F with the copy released at edge 4 (4 / 15 / 14 / 16)
     - 462.6, 501.6, 472.2, 422.8, 465.2, 519.1
     - 2.80, 3.59, 3.13, 4.41, 2.23, 4.54
   * - L: H with four units (MPD, MIB1-8 mult 4, MPI W=4, no PBIAS slices), MPGSD, NBIAS slices as F
       (4 / 15 / 14 / 16)
     - 339.9, 392.2, 292.7, 389.0, 377.5, 405.7
     - 1.36, 2.98, 0.95, 4.79, 4.34, 1.02
   * - C: F with the bias core doubled (MP1, MP2, MP2C, MN1, MN2, MN2C mult 2, RDEG and RDEGN two in parallel)
       (4 / 15 / 14 / 16)
     - 287.2*, 487.4, 291.8, 426.7, 437.5, 332.1
     - 0.73*, 3.75, 0.90, 1.84, 1.54, 1.25
   * - M: L with the NBIAS slices on VDDA, their gate line PY on IBY through MPYF (on VDDA) until PWR (MPYP W=4,
       PWR_B), then on PBIAS until FAST ends (MPYS, MPYT W=4 in series, FAST and PWR); MIBY1-8 on the copy's
       line NCF, so IBY stops with the copy (4 / 15 / 14 / 16)
     - 321.0, 376.7, 361.6*, 389.8*, 316.9, 315.8
     - 0.98, 2.08, 1.36*, 3.03*, 0.59, 0.43
   * - N: M without FGN's devices (MPGS, MPGO, RGO, MPGD, MPGSD) and the IBF outputs (4 / 15 / 14 / 16;
       commits 80cc1c8, 34c69b4, whose schematics netlist to
       the scratch copy's devices; reverted)
     - 314.7, 314.3, 322.8, 374.0, 302.1*, 302.0
     - 0.37, 0.43, 1.07, 2.20, 0.68*, 0.79
   * - N, FAST's end at edge 12 (4 / 12 / 14 / 16)
     - 319.2, 338.1, 326.6, 330.9, 283.6, 283.6
     - 0.95, 1.42, 1.10, 1.27, 0.16, 0.28
   * - N, FAST's end at 12 and the release at 13 (4 / 12 / 13 / 16)
     - 343.8, 339.4*, 350.9, 299.3, 358.1, 326.3*
     - 1.09, 1.42*, 1.86, 0.57, 2.27, 1.11*
   * - N with the slices' current faded after FAST (MPYO W=0.42 L=1, from W=1 L=0.35) (4 / 15 / 14 / 16)
     - 283.1, 282.9, 340.6, 373.1, 301.9, 284.2
     - 0.44, 0.43, 1.07, 2.17, 0.44, 0.49

K (design failure): VDDA's slower rise does not save G. PBIAS, released at VSS with about 1300 um2 of PMOS gate on
it (MT, MPN, MPD and MPNF's 840 um2), is coupled up with VDDA to about 1.37 V (VSG 0.24 V, every PMOS on it off) 20
ns after EN and slews down on four IB: still 120 mV short at 140 ns. The PBIAS-fed slices conduct only from about
150 ns, NBIAS is in its band at about 260 ns and VCAS overshoots 530 mV over its level: 9-27% at READY. Three
units would slew slower still, so they were not run.

F4 (design failure): released at edge 4 the copy leaves NCORE no nearer the core's level (it is itself still
settling: NCORE 25 mV over at 60 ns, 9 mV at 100 ns) and NCORE settles on the core at about 110 ns per time
constant with FGN's 580 um2 on it; the PBIAS slices (up to 10 mV off) and the NBIAS slices (up to 3.5 mV) are
unchanged, so every sample misses.

What sets NCORE's settling (runs L and C): after the copy lets go NCORE settles on MN1 through the core's loop,
about 100 ns per time constant with about 5 pF on it (CNF 1 pF, the IB outputs, IBY's 320 um2 through FGN). On
L PBIAS is in its band about 100 ns after EN (four units slew it from the coupled level in time), but NCORE is
still 0.5-0.9 mV off at READY and PBIAS follows it (about 2 mV of PBIAS per mV of NCORE; sample 4: NCORE 0.92
mV and PBIAS 2.1 mV off at READY, 4.79% FS). Doubling the core (C) halves that time constant (NCORE within 0.1 mV at FAST's end)
at about 16 uA more in the bias block (its two 8 uA branches; not run), and leaves the slices' offsets (sample 2: NBIAS 2.5 mV off at READY). Taking
IBY off NCORE does the same at no current: in M and N IBY hangs on the copy's line NCF and stops with it at
edge 4, NCORE then carries only CNF, the core and the IB outputs and is within 0.1 mV of its level by 300 ns in
every sample. From PWR the slices' gate line sits on PBIAS itself, so their level is the cell's own (NBIAS 0.3-0.8
mV under MND's level during FAST: the ten-copy leg's own matching and MQRF's level shift). N removes FGN, which
then drives nothing, and with it MPGS's charge step on NCORE at FAST's end (M's sample 2: NCORE 0.07 mV off at 300 ns
and 0.37 mV at READY, PBIAS following it within a few ns on its four-unit diode; N: 0.02 mV).

N per part is F's best rival: every wake-up within 500 ns (302-374 ns against F's 295-489) and four of six
samples within 1% (0.37-2.20% against 0.45-2.75%); the two that miss (1.07 and 2.20%) are NBIAS 0.4 mV under its
level at READY, decaying on MND one edge after FAST. Its cost is three more units of IB a cell: active_current
313.9 uA at tt against F's 290.8 uA on the same state (23.1 uA, 21.5% margin against 400 uA).

N's nominal part fails ready_settled at ss cold (wakeup bench, four phases, on the build of 80cc1c8 and
34c69b4): wake-up 319.5 ns and READY's error 1.064% FS (F on today's state: 290.7 ns, 0.505%); at tt 311.8 ns,
0.700%; inrush_peak 0.894 mA at ss cold, 1.365 mA at tt. Cause (a scratch copy writing the mirror gates GP, GN,
the core's drains DP, DN, TA1, QS, QSR, EN phase 3): the NBIAS slices' 250 uA now comes through the header,
so VDDA sits 10 mV under its level during FAST and steps up within about 15 ns when FAST ends (edge 15); the
mirror gates and DP, DN follow it (-11.9 mV at 300 ns, -5.0 mV at READY, -0.5 mV at 340 ns after EN), and the
output with them: 2.24% at 310 ns, 0.91% at READY, 0.81% at 340 ns. On F (slices on VDD) the same nodes sit 2.9
mV low from 280 to 340 ns and READY reads 0.22%. Ending FAST at edge 12 moves the step before the release
but reads worse (1.31% on phase 3, against N's 0.88%: after the release at edge 14 the output starts 1.9% off
and settles at about 50 ns per time constant with the bias lines already in their bands; not traced further).

The fade (last row) does not help the nominal part: with MPYO weak VDDA stays low for longer after FAST and
READY's error at ss cold reads 1.25% (wakeup bench, four phases; its on-state operating point also fell out of
the done state, so the full scale is the transient's end, as above). The error follows VDDA's level, not only its
step: during FAST, with the clamp released, the output is already 1.1-1.4% off with VDDA 10 mV low. The NBIAS
slices' current has to stay off the header, as on F.

Next, not made: keep N's NCORE (IBY on the copy's line) and PBIAS (four-unit diode), and feed the NBIAS slices'
250 uA from VDD again with a gate line whose level PBIAS sets (a VDD-referred copy of PBIAS that makes up the
header's drop, 10-30 mV, between them), so that VDDA does not move at FAST's end. The on-state operating point
that leaves the done state is the rows' first blocker whichever circuit is kept.

Kept: F. N beats it per part by a clear margin on the wake-up and a small one on READY's error, within 25 uA a
cell, but turns a met nominal row (ready_settled at ss cold, 0.505%) into a miss (1.064%). The edges are F's
(6 / 15 / 14 / 16, PWR_EDGE 4) and signoff/pending is unchanged. F's nominal rows on today's state (wakeup bench):
wake-up 290.7 ns and ready_settled 0.505% FS at ss cold, 282.4 ns and 0.685% at tt; inrush_peak 0.885 mA at ss
cold (1.319 mA at tt); active_current 290.8 uA at tt (schematic, the build of a8d1a3d).


The column's inrush: the mirror gates limited while clamped, the trickle header's gate slowed (schematic)
---------------------------------------------------------------------------------------------------------

column_inrush_peak read 10.91 mA at ff hot (column_wakeup, a scratch copy of 7305ac6 with cell 1's nodes saved;
limit 10). Two peaks of the 1 ns mean, not one: 10.08 mA 1.8 ns after EN, the eight trickle headers at their
saturation current (hvt W=7, about 1.2 mA each at ff 1.98 V 85 C, VDDA's 1 pF charged in about 1.5 ns; the 5.1 mA
in the earlier note was a 20 ns mean), and 10.91 mA 120 ns after EN, the cells' turn-on behind the clamp on FAST's
6.47 mA plateau.

The turn-on (the macro's wakeup deck, phase 3, cell nodes and the mirror devices' currents saved). The input node
DP carries about 7 pF (the 1.25 pF MIM and, with the X pairs in triode, the tails and the pairs' channels): it
starts each wake near 0 V and must reach G + VGS(MF), 0.87 V at ss cold and 1.24 V at ff hot. As NBIAS comes up
the core holds DP low, MF is cut off, and MFS pulls the gate line G down at its full current (13.8 uA into about
0.5 pF at ff hot) until DP catches up: G fell to 0.63 V at ff hot (MIN and MOUT 155 uA against 43.4 uA on-state)
and to 0.020 V at ss cold (107 against 30.8 uA). The four devices' excess is the 0.5 mA a cell; MOUT's half goes
into the bus's diodes behind the clamp (clamped_peak_pct 50% at ff hot, 67% at ss cold). On-state MIN against MFS
is 3.14-3.20 at tt, ss cold and ff hot (X = Y = +200 mV): both come from NBIAS.

Fix: a limiter on each gate line while the clamp is shut (xschem/stailgm_sleep.sch: MGLP, MGLN, diodes from VDDA
onto GP and GN through switches MGLSP, MGLSN on CLAMP_B, wells at VDD; the cell's xsleep takes CLAMP_B_CELL and
VDD). With MF cut off MFS's current goes into the diode instead of taking G to VSS, so the mirror draws at most a
multiple of MFS's current, which comes up with NBIAS as the core's does. After the release the switches are off and
the loop runs on MF alone, as before. The header: RTG into CTG slows TG's fall to about 7 ns, so MT's current ramps
while VDDA charges and never reaches its saturation current. Attempts, scratch copies of the build (wakeup deck one
EN phase, the rewake deck to its second wake, column_wakeup):

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - attempt
     - result
   * - svt diode W=4.8 (5 x MFS), TG as before
     - the macro at ff hot: turn-on 1.14 mA (1.64 before), clamped 15.3%; the column at ff hot: turn-on 7.42 mA, but
       10.03 mA at EN (the headers), so the row still 10.02. ss cold: READY 5.60% FS, wake-up 344 ns: 1.7 times the
       on-state current charges DP too slowly once NBIAS is up (175 ns after EN at ss cold), DP 0.55 V at the clamp's
       release against 0.87. Not taken
   * - svt diode W=3 (8 x), RTG and CTG on TG
     - the column at ff hot 8.22 mA (4.23 at EN); the macro's phase 3 at ss cold 0.30%, but all four phases 1.71%
       (phase 2, the soonest release: DP still short at the release) and rewake at ss cold 1.12%. Not taken
   * - as above with a pull-down on each gate line from EN (res_high_po L=220, about 200 kOhm, through NMOS on CLAMP
       and SLEEP_B), so the mirror charges DP before NBIAS is up
     - ss cold phase 2 0.66% (W=3 or W=4); the column at ff hot 8.11 mA (W=4.8); but the wake after 60 ns asleep at ss
       cold 5.38% (W=4.8), 7.47% (W=3), 2.5% (W=3, 440 um): after a short sleep the mirrors' early current leaves the
       tails at 0.85 V (0.48 V settled) when the sinks come up, and they settle past READY. Not taken
   * - hvt diode W=6
     - the limit moves with the corner: the mirror peaks at 83.6 uA at ff hot (1.9 times its on-state) and 75.4 uA at
       ss cold (2.4 times), since an hvt diode's overdrive falls faster than MIN's where thresholds are high. ss cold:
       all four phases 0.76%, rewake 0.92% (after 60 ns asleep); the column at ff hot 7.95 mA. But sf cold (slow PMOS,
       fast NMOS: the on-state mirror current is the lowest, NBIAS up about 150 ns after EN) 2.77% (phase 2: MIN held
       at 64.5 uA, 2.1 times, DP 0.71 V at the release against 0.78). W=5: 1.87%; W=4: 0.97% (phase 2). Not taken
   * - hvt diode W=3.5 (taken)
     - sf cold phase 2 0.67%; the macro's turn-on at ff hot 1.26 mA; figures of the build below

The build (hvt W=3.5, RTG and CTG; schematic blocks, the drawn core and Y side extracted; signoff sim, 479e9a2):
column_inrush_peak 7.20 mA at tt, 6.04 ss cold, 5.72 sf cold, 6.89 ss hot, 8.76 ff hot (10.91 before; at ff hot the
header's EN peak 4.2 mA, the turn-on at about 140 ns the largest); column_wakeup 306.5 ns at ss cold, 296.9 ns at ff
hot (READY 0.63% and 0.66%). The macro: wakeup 291.4 / 300.1 / 305.1 / 290.2 ns and ready_settled 0.68 / 0.42 / 0.60 /
0.68% at tt / ss cold / sf cold / ff hot (282.3 / 294.4 / 282.7 / 281.9 ns recorded): the limited turn-on ends about
10-20 ns later; inrush_peak 0.97 / 0.80 / 0.74 / 1.31 mA. rewake: worst 0.95% at ss cold (after 60 ns asleep; 320.4
ns), 0.78% at sf cold, 0.66% at tt, 0.67% at ff hot. The clamped peak: 20.6% at ff hot (50% before), 25.7% at tt,
13.0% at sf cold, but 70.7% at ss cold (67% before): there the limit is 2.4 times or more, about what the gate line
pulled to VSS reached, so the limiter hardly acts where the inrush is small.

Against 7305ac6 before this change (the same benches, scratch copy): rewake at ss cold after 60 ns asleep 0.94% and
320.1 ns there (0.95% and 320.4 ns here: that margin is the asleep state's, not the limiter's); powerdown at ff hot
15.22 nA there, 15.24 nA here. The awake rows do not see the limiters (their switches are off once the clamp lets go):
linearity 0.5508 / 0.5414% FS at tt / ss cold (0.5508 / 0.5413 recorded at 6267b64), multiply 0.4264 / 0.5114 / 0.3256%
at tt / ss cold / ff hot (0.4244 / 0.5098 / 0.3274), bandwidth 45.74 / 37.90 MHz (45.6 / 37.78), stability 72.82 /
74.02 deg at tt / ss cold (73.17 / 74.38: each limiter adds an hvt gate and a drain, about 25 fF, on the gate line's
0.5 pF), active 290.8 uA at tt (279.9: the supply monitor's 10.4 uA, added after 6267b64), column_active 267.7 uA a
cell (266.3: the monitor's share); column_powerdown 33.54 nA at ff hot against 33.39 nA on 7305ac6 (14.39 recorded: the
asleep state's holds and VDD wells, the monitor and the wake gates since, 15.20 nA of it from VDD_LOGIC).

Not reached: the aim of 7 mA at ff hot. What is left is DP's charge (about 0.9-1.2 V on 7 pF a side, and MOUT's copy
of it into the bus) within the wake's time, on FAST's 6.47 mA. A lower limit leaves DP short at ss cold, and a
pull-down from EN costs the short-sleep wake (above). Next step if the margin is wanted: the slices' plateau, or
DP's own swing at the wake (a smaller MIM, which the loop's phase margin sets).

Found on the way (scratch copies of 7305ac6, before any change here):

- The macro's wakeup deck at ss hot stops: its on-state operating point misses Newton, dynamic gmin stepping follows
  and leaves the sequencer out of its done state ("READY is low in the on-state operating point"), so wakeup,
  ready_settled and inrush_peak get no figure at ss hot. The same on the build with the limiters, with and without
  the header's RC, and with a nodeset on the limiters' inner nodes. Not fixed here: the column's fixture takes
  gminsteps=0 srcsteps=0 for this reason (the transient op keeps the latches); the macro's fixture does not.
- rail_junctions_switching at ss cold: 316.88 mV (limit 300), SUG, the bias block's start-up gate, under VSS at a
  sleep (junctions bench; 316.88 mV on the build too, so not from this change); sf cold 308.2 mV on the first
  build of this round. The earlier note's 197.5 mV at ss cold was read before the merges.
- rail_junctions_asleep at ss hot reads 94.13 mV (NX 94.1 mV over QF 60 ns into a sleep), not 100.24: met, with 6%
  margin. A hold on NX stronger than QF's fixes it for good: MNXH W=2 (from 0.42) in a scratch copy puts NX 1.5 mV
  under QF at 60 ns (asleep figure 2.83 mV, now PBIAS's), switching figure unchanged (247.2 mV, SUG).

CI run time and DC operating points after the wake revision
-----------------------------------------------------------

The revision adds the re-wake bench (five corners, an 11 us record), the junction bench at five corners with 6 us
records, the wake with mismatch (six samples at ss cold, one EN phase), the logic-off and supply-ramp benches, the
column's re-wake, off-cell and mismatch runs and two planted faults. Clean-clone runs of `.ci/run` on 8 cores:
39.2 minutes for e9f6b32 (with three other workers' simulations on the machine), 28.5 minutes for bba1361 (the
machine otherwise idle but for two scratch runs).

Two operating-point failures met on the way, both the same mechanism: in HSPICE mode (each DC point solved from
scratch) Newton missed, and dynamic gmin stepping converged to a state with every event flop of the sequencer
reset (READY low, FAST on), which the benches refuse. First the supply monitor's nodes (a DC run of the plane at fs
cold with mismatch, 3 of 10 samples), then the asleep state's nodes that float awake (VDDA's holder diode's drain
VDH and the mirror gate limiters' switch nodes: one feedthrough sample of 30 at tt). Fix: nodesets at their awake
levels (seq/done_nodeset.py for the monitor, benches/mirror_nodeset.spice and column_mirror_nodeset.spice for the
cell); in a copy of the failing sample's deck each set let Newton converge without stepping.
The wake per part, fourth round: what sets READY's error node by node at ss cold, and a candidate (not taken)
-------------------------------------------------------------------------------------------------------------

Runs: bench wakeup_phase3 (EN phase 3) at ss 1.62 V 0 C, the six fixed seeds of the row (``signoff sim ... --samples
6``), schematic blocks with the Y side extracted; each attempt a scratch copy of the build with its netlists edited
and a bench copy that also writes NCORE, PBIAS, NBIAS, VDDA, VCAS, the mirror gates, DP, DN, the tails TA1 and TB1 and
the limiters' inner nodes (the figures are the row's own; the node errors are against the record's end, 780 ns after
READY). Edges FASTC_END / FAST_END / release / READY, PWR_EDGE 4 throughout. Adding devices draws other parts under a
sample number, so a sample is compared only within a row.

What sets the error (R96), on F, the design of 3377de8 (its CI figures reproduced: 305.6-513.1 ns, 0.97-3.12% FS):

- the lines settle as a chain, NCORE into IB into PBIAS (2 mV per mV of NCORE) into NBIAS (0.45 mV per mV of PBIAS);
  the output moves 2.8% FS per mV of NBIAS on F and 5.1% on the first candidate without CNF in the on-state
  operating point (a 2 nA step into NBIAS in a copy of the deck, sample 4 only), and during the wake's settling
  about 13% per mV (the transient's output error over NBIAS's, the same sample, with its starved tail below in it), so NBIAS has to be within about
  0.1 mV at READY;
- NCORE is still 0.5-1.1 mV off at READY: FGN (the slices' gate line, 580 um2 of outputs) sits on it to FAST's end;
- PBIAS sits on its one-unit diode (gm 55 uS at ss cold from the operating point; about 2.1 pF, an estimate from the
  gates' areas: about 38 ns a time constant) and is 2-6 mV off at FAST's end, 20 ns before READY;
- NBIAS's own time constant on MND is about 35 ns (MND's gm 0.39 mS and the gates' cgg from the operating point of
  sample 4: the sinks 8.8 pF, MND 1.5, MFS 1.3, MCB 0.5; with CNB's 1.0 pF and the wiring about 14 pF), so nothing
  released at edge 15 can settle by edge 16;
- with the lines settled (attempt H below) one part in six still missed by 4%: its tail TA1 (the tails the quad
  feeds most at Y = +200 mV) ends at 0.761 V against 0.50-0.57 V in the others, its X devices nearly off, and
  creeps up at about 0.4 mV/ns for 400 ns after READY. The quad's share of that tail is within a few per cent of its
  sink's current in that part: at X = Y = full scale the tail is starved.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - attempt (edges)
     - wake-up, 6 samples (ns)
     - READY's error (% FS)
   * - F, 3377de8 (6 / 15 / 14 / 16)
     - 305.6-513.1
     - 0.97-3.12
   * - P1: the copy on FAST (runs from the request to FAST's end), its join to NCORE on FASTC; IBF and IBY on the
       copy's line NCF; FGN's devices removed (6 / 10 / 14 / 16)
     - 390.0-518.4
     - 2.22-12.8
   * - P1 with PBIAS on four units (MPD and MIB mult 4, MPI W=4) (6 / 10 / 14 / 16)
     - 349.6-482.3
     - 1.61-10.6
   * - the same, the copy's join ending at edge 4 (4 / 10 / 14 / 16)
     - 292.5-367.0
     - 0.20-2.70
   * - the same without CNF (4 / 10 / 14 / 16)
     - 292.9-401.1
     - 0.70-6.37
   * - H: the last with an NBIAS helper leg (MPNH, a copy of MPN, into MNDH, a copy of MND)
     - 305.6-440.2
     - 0.31-4.01
   * - the last but one with the sinks' share trimmed 8% (MPNX W=4.5 into NBIAS), no helper
     - 292.8-366.9
     - 0.36-3.48
   * - H with the 8% trim (MPNX W=4.5)
     - 293.3-310.9
     - 0.019-0.65
   * - H with the trim, PBIAS on two units (MPD, MIB mult 2, MPI W=2)
     - 293.2-322.4
     - 0.14-1.03
   * - the same, half a helper (MPNH mult 2, MNDH mult 14, MPNX W=3.4)
     - 294.0-339.9
     - 0.20-1.84
   * - H with the trim, PBIAS on one unit
     - 294.2-371.6
     - 0.12-2.57
   * - H with the trim, two units, FAST's end at edge 9 (4 / 9 / 14 / 16)
     - 291.8-305.4
     - 0.062-0.38
   * - the same on one unit (4 / 9 / 14 / 16)
     - 304.4-343.3
     - 0.39-1.49
   * - the same on two units, the release at edge 13 (4 / 9 / 13 / 16)
     - 283.4-315.0
     - 0.10-0.79
   * - the candidate: two units, helper, 8% trim, CNF kept (4 / 9 / 14 / 16)
     - 292.6-304.2
     - 0.079-0.64
   * - the candidate without the trim
     - 312.1-480.9
     - 0.46-5.02

At sf 1.62 V 0 C and ff 1.98 V 85 C, four samples each (the make ready-mismatch corners, run here with ``signoff sim
--corner sf_cold,ff_hot --samples 4``): the candidate reads 292.6-315.1 ns and 0.091-0.72% FS at sf cold,
289.3-294.7 ns and 0.046-0.10% at ff hot. Without CNF (otherwise the same) sf cold read 0.042-1.15% (one part over 1%),
with the release at edge 13 0.16-0.87%, with a 12% trim 0.11-1.09%: CNF is kept, as the noise row wants it anyway.

Design failures on the way: P1 (the slices released at edge 10 with PBIAS's one-unit diode: PBIAS 19 mV under its
level when its slices let go, and 38 ns a time constant left it 2 mV off at READY, VCAS 17-27 mV off with it); without
CNF the copy's offset decays faster but the sf cold part reads worse; H without the trim fixes the lines but not the
starved tail; half a helper or one unit of PBIAS leaves NBIAS 0.2-0.5 mV off at READY.

The candidate, built on a branch of its own (wake-round4: commit ed2d428, the schematics and the sequencer's edges;
not in this design):

- NCORE: the copy's join to NCORE ends at edge 4 (FASTC_END 4), once NCORE is up; the copy runs on to FAST's end on
  its own line NCF, and the fast outputs IBF and IBY hang on NCF, not on NCORE. From edge 4 NCORE carries the core,
  CNF and the IB outputs only and settles on MN1 in about 30 ns a time constant: 0.00-0.3 mV at READY.
- PBIAS: MPD and each IB output are two units (16 uA at tt a cell): the diode's time constant halves.
- NBIAS: a second diode leg, always on awake (MPNH, MPN's copy as drawn, into MNDH, MND's copy as drawn: the same
  density, so the level is the drawn leg's), doubles the line's gm; its time constant is about 20 ns at ss cold.
- The sinks' share: MPNX (W=4.5 L=3, 8% of MPN and MPNH) into NBIAS's two legs, so the sinks carry 8% over the
  replica ratio and the starved tails keep a few uA in their X devices at full scale (TA1 at 0.445-0.504 V in all
  14 samples of the candidate, six at ss cold and four each at sf cold and ff hot, from up to 0.761 V).
- FAST_END 9: the slices and the copy let go seven edges before READY; the release stays at 14 and READY at 16.
- The sequencer's new edges synthesise to four more kit cells (a21oi_1, and3_1, nor2_1, o21a_1), listed extracted.

Its full run (``signoff run signoff/stailgm.toml`` on ed2d428, schematic blocks with the core and Y side extracted,
924 s of rows): every wake row is met with margin: wakeup 289.5-319.3 ns, ready_settled 0.011-0.46% FS,
wakeup_mismatch 292.6-304.2 ns, ready_mismatch 0.079-0.64%, rewake_ready 0.011-0.41% (the 60 ns sleep at ss cold
included: 1.04% here), rewake_short_ready 0.15%, inrush_peak 0.84-1.34 mA, rail_junctions_asleep 77.1 mV at worst (96.1
here), rail_junctions_switching 222.2 mV (242 here), powerdown_current 15.16 nA. But the trim moves the static law,
and these fail:

- headroom 43.2 mV at sf cold (limit 50; 75.3 here): the sinks' 8% pulls the tails down under the quad;
- steer_law_corners 1.18% of the slope at Y = +200 mV at sf cold (limit 1);
- ratio_mismatch_tt 0.953-0.988 (limit 1.0266-1.09) and the stretch ratio 0.966 at sf cold: the full scale against
  the Y law's product moves with the sinks' share;
- model_agreement 4.53% at ss hot (limit 3): the Verilog-A model's parameters are the old law's;
- sequencer_bench: its bias-block check expects the fast outputs on the old FAST line ("bias block, FAST on: output
  ends at 18.3 uA, outside the 1% band about 19.8 uA");
- operating points that leave the sequencer out of its done state in HSPICE mode (feedthrough 2 of 30 samples,
  plane_mismatch 1 of 10, ratio_mismatch_sf_cold 1 of 10, offset_trim 1 of 30): the new nodes (NCF's loads, the
  helper's NHD, the trim's drain) have no nodesets yet;
- the planted faults on sequencer_bench cannot be judged while it fails.

So the starved tail, not the bias lines' settling, is what the per-part wake rows finally need, and its cure is a
margin between the quad's share at Y = full scale and its sink's current: a property of the Y side's drawn ratio
(MT against MPN and the sinks against MND), which the headroom, the steer law and the ratio rows also depend on, and
which the drawn cell's revision resizes (R99: the quad's overdrive, MCB and RB). The bias-line part of the candidate
(the copy's join to edge 4 on its own line, FAST to edge 9, two units of PBIAS, the helper leg) changes no static
ratio and could be taken alone, but without the trim it still misses (0.46-5.02% at ss cold, one sample's tail
starved) and it costs about 37 uA a cell. This design keeps F; signoff/pending names this round.

The candidate's cost is current: active_current reads 353.0 uA at tt (schematic, the run above; 290.9 uA at 3377de8),
against 400 uA: 12% margin, from 27%. The shares: PBIAS's second unit and IB's about 9 uA, the helper leg
about 28 uA, the trim and the sinks' 8% about 16 uA (estimates from the devices' currents), about 9 uA not traced. Where it could come back
from (not done): the supply monitor's 10.4 uA, the followers' sinks MFS (2 x 13 uA at tt), or a smaller quad current
for the same full scale, which the drawn Y side sets.

The wake per part, fifth round: the quad's overdrive against the steer law and the headroom (not taken)
---------------------------------------------------------------------------------------------------------

Runs: bench wakeup_phase3 (EN phase 3, ``signoff sim ... --samples N``), schematic blocks with the core and Y side
extracted, on a branch of its own (wake-round5, f0769fb; not in this design). The base of every attempt is the
fourth round's candidate without its 8% trim (MPNX and MNXX removed): the copy on NCF ending at edge 4, FAST at edge
9, PBIAS on two units, the NBIAS helper leg. Its ss cold figures reproduced the fourth round's: 312.1-480.9 ns,
0.46-5.02% FS. The fourth round found one part in six with a tail starved at X = Y = full scale (the quad's share of
that tail within a few per cent of its sink's current); the trim cured it by moving the sinks' share, so the static
law moved. Here the same margin is sought from the quad's steering instead: a larger overdrive should steer less of the
tail at Y = +200 mV, and IP/(3 IT), which the locked ratio rows hold near 1.056, is left alone.

First, the quad halves (and the replica halves and dummies with them) resized in the extracted netlist and the
schematic netlist alike, the same instances, so the same draws (ss cold, six samples):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - quad half (W/L)
     - wake-up (ns)
     - READY's error (% FS)
   * - W=20 L=4 (5), the base
     - 312.1-480.9
     - 0.46-5.02
   * - W=15 L=4 (3.75)
     - 304.7-354.2
     - 0.11-2.14
   * - W=20 L=5 (4)
     - 307.7-374.6
     - 0.14-2.89
   * - W=20 L=6 (3.33)
     - 303.6-335.2
     - 0.11-1.58
   * - W=20 L=7 (2.86)
     - 292.6-317.0
     - 0.22-0.76
   * - W=20 L=8 (2.5)
     - 291.5-309.4
     - 0.18-0.92
   * - W=15 L=6 (2.5)
     - 292.8-306.3
     - 0.11-0.62
   * - W=15 L=8 (1.875)
     - 292.2-327.8
     - 0.63-1.09

Then drawn: layout/stailgm_steer.tcl with the quad as four fingers of 3.75 x 6 um a half (13,340 um2, from
13,780; every centroid on its group's centre, rms spreads 20.8-26.8 um), the schematic the same, Magic DRC clean (the
KLayout deck and LVS not run on it), extracted and merged as before (other instance names, so other draws). Each row below is its own build:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - quad half (drawn)
     - ss cold: READY's error (% FS)
     - sf cold: READY's error (% FS)
     - the static rows (one corner each)
   * - W=15 L=6 (2.5)
     - 0.17-0.61 (6 samples; 292.1-303.9 ns)
     - 0.15-2.78 (4; 1 over); ff hot 0.047-0.38 (4)
     - headroom 44.9 mV at sf cold (MPN; limit 50, 75.3 at 3377de8); steer_law 1.18% at ss cold (limit 1; 0.11)
   * - W=15 L=5 (3.0)
     - 0.084-0.76 (5)
     - 0.22-2.75 (5; 2 over)
     - headroom 75.6 mV; steer_law 1.35%
   * - W=20 L=7 (2.86)
     - 0.25-0.94 (5)
     - 0.30-5.77 (5; 2 over)
     - headroom 63.6 mV; steer_law 1.32%
   * - W=12 L=4 (3.0)
     - not run
     - not run
     - headroom 75.9 mV; steer_law 1.30%

What it shows:

- At ss cold the overdrive does what the trim did: at W/L 2.5 to 3 every sample run meets READY within 1% (0.94% at
  worst, W/L 2.86; 0.61% at W/L 2.5) with no change to the ratio. The tails' voltages were not recorded on these
  builds, so that the tail the quad feeds most no longer starves is inferred from the fourth round, not measured.
- It breaks two static rows. The steer law at ss cold (the small-X slope against its line in Y) reads 1.18-1.35% of
  the slope at every W/L tried of 3 or under (four builds), at L=4 as at L=5-7, against 0.11% at W/L 5: it follows
  the overdrive, not the channel length. The headroom at sf cold falls to 44.9 mV at W/L 2.5: the quad's source rises with its VSG, and MT and its
  replica MPN (Vdsat 0.24 V) lose the difference.
- sf cold still misses in one or two parts of four or five at every size: 2.75-5.77% FS. That miss has another
  cause. Node by node (sf cold, the drawn W=15 L=6, its sample 3 against sample 1; and the FAST-at-8,
  release-at-13 build's sample 1, the same at 3.05%): at READY the output is still settling from the clamp's
  release, -13.1% FS 20 ns before READY, -3.1% at READY, -0.6% 20 ns after. The drains DP and DN come up about 20 ns
  later than in the parts that meet the row, and are still 60-70 mV under their level at the release. They start up
  only once NBIAS is at its level (about 160 ns after EN) and the mirror gates have come down (GP 0.55 V over its
  level at 140 ns, 0.10 V at 180 ns; the other build's sample 1). The tails overshoot by 50-80 mV as the drains
  arrive. VCAS moves with them (the other build's sample 1): -43 mV 20 ns before READY, -15 mV at READY.
- Attempts on the sf cold miss, each a build of its own with other draws: the release at edge 13 (0.24-1.49%, 1 of
  4 over), FAST's end at edge 8 (0.31-0.95% at sf cold, 0.42-0.84% at ss cold, 4 samples each), FAST at 8 with the
  release at 13 (0.13-3.05%, 2 of 6 over), FAST at 8 with the release at 12 (0.14-2.32%, 2 of 6 over), the cascode
  bias at twice and three times its current (MCB, MCD and RB scaled; the same draws: the worst part 2.78% to 2.12%
  and 1.99%, the best from 0.15% to 0.32% and 0.42%). None holds every part.
- The model's wake follows the copy's new window. With FAST held on, the fourth round's bias block settles to the
  fast paths' own level. The model's bias now settles towards that level while FAST, a parameter fast_level
  characterised by the same deck (0.999 at tt on the branch). Its input is FAST, not FASTC. On that branch
  sequencer_bench reads 0 failures at tt.

The design (F, 3377de8's circuit) is kept. Its own record at the corners CI does not run, from ``make ready-mismatch``
on 45a9f0a (4 samples each): sf cold 359.2-514.2 ns (1 over 500) and 1.12-3.19% FS (4 of 4 over); ff hot 290.9-467.8
ns and 0.92-2.25% (3 of 4 over).

What the wake per part still needs, from these five rounds:

- a Y side whose quad steers with margin at full scale and still keeps the steer law at ss cold, and MT and MPN with
  the headroom for the larger overdrive (wider tail devices at the same current, so also a wider PBIAS family);
- drains that are at their level by the release at sf cold: they now wait for NBIAS and the mirror gates;
- the current: the bias-line part costs about 37 uA a cell (active current about 328 uA at tt, an estimate from the
  fourth round's shares).

The first is the drawn cell's revision of the Y side (R99: the quad's overdrive, MCB and RB).

The 60 ns re-wake at ss cold: the nodes not back at their asleep level (found; mended by the next section)
-----------------------------------------------------------------------------------------------------------

Superseded in part: the next section ("The asleep state's third round") adds the reset of QS and QSR inside the
drawn Y side and takes VDDA to 0 V, and the row is met. The table below is the design before it.

Run: bench rewake_short at ss 1.62 V 0 C (a first wake, 60 ns asleep, a full wake; the circuits of 7c2af63), a copy
of the bench that writes every node (``write`` of the whole transient), read at 309 ns (the asleep operating point,
just before the first EN) and at 1069 ns (59 ns into the sleep, just before the second EN). READY's error of the
second wake: 1.039% FS (the row's 1.04%). Every node that differs by more than 25 mV, the sequencer's and the logic's
left out:

.. list-table::
   :header-rows: 1

   * - node
     - asleep operating point (V)
     - 59 ns into the sleep (V)
   * - VDDA (and every well and source on it)
     - 0.490
     - 0.926
   * - QS, QSR (the quad's and the replica's sources, inside the drawn Y side)
     - 0.179
     - 0.880, 0.875
   * - the mirrors' cascode nodes A, B
     - 1.099
     - 1.476-1.488
   * - OUTP, OUTN and the column load's diodes
     - 0.103
     - 0.478
   * - GP, GN
     - 0.490
     - 0.711, 0.709
   * - the X taps X1, X2 (the averaging string's midpoints)
     - 1.061, 0.999
     - 0.913, 0.855
   * - NX
     - 0.000
     - 0.091
   * - DP, DN; the six tails
     - 0.000
     - 0.045; 0.027-0.032

What holds them: QS and QSR drain only through the quad and the replica into the held tails, and those stop
conducting once QS is a PMOS threshold over Y (about 0.88 V at Y's common mode of 0.34 V); from there QS follows its
leakage for microseconds. VDDA follows its holder diode MVDI, whose current near its threshold is subthreshold, and
it cannot be pulled lower sooner without forward-biasing QS's and QSR's p+ drains in MT's and MPN's well (the
reason the holder stops at a PMOS threshold). The output nodes and the load's diodes have no path but their own
subthreshold current once the clamp shuts. The X taps are pulled about 150 mV down by the X devices' channel charge
when the tails fall at SLEEP, and recover through the 1 kOhm source and the averaging string at about 40 ns a time
constant (they are also kicked 130 mV up by the wake itself, 130 ns after EN, and are back within 0.8 mV at READY in
both wakes).

Which of these moves READY's error from 0.42% (the first wake) to 1.04% was not separated. QS is the one that no
hold outside the drawn Y side can reach: a reset of QS and QSR needs a device inside the Y side (its drawing) or a
port for them; the output nodes and the load are the bench's column, not the cell. The fourth round's candidate
(design notes, the wake per part) reads 0.41% on this wake with the same asleep state: its bias lines settle in
half the time, so the same starting error has decayed by READY. Not mended here; rewake_ready, rewake_short_ready
and the fault on it stay pending.

The asleep state's third round: QS and QSR reset inside the drawn Y side, VDDA to 0 V (rewake bench)
----------------------------------------------------------------------------------------------------

The 60 ns re-wake at ss cold read 1.04% FS because QS and QSR, the quad's and the replica's sources and wells, were
still at 0.88 V 60 ns into the sleep, and no hold outside the drawn Y side could reach them (previous section).
The Y side now has a SLEEP pin and two resets of its own (xschem/stailgm_steer.sch, layout/stailgm_steer.tcl):
MQSH (nfet_01v8 W=1 L=0.5) from QS and MQRH (W=0.42 L=4) from QSR to VSS. With QS no longer held through MT, VDDA
no longer has to stop a threshold over VSS: MVDI goes and MVSW takes VDDA to VSS (xschem/stailgm_sleep.sch), so every
node of the rail has one asleep level. Runs: benches rewake, rewake_short and junctions (``signoff sim``, schematic
blocks with the core and the Y side extracted), first on scratch copies with the netlists edited, then on the
build. Rewake figures are READY's error of each wake (% FS): the sleeps of 60 ns, 200 ns, 1 us and 5 us, then the
EN drop.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - attempt
     - ss cold
     - sf cold
     - junctions, switching (mV, limit 300)
   * - the design before (MVDI, no resets)
     - 1.04, 0.30-0.38 (CI run of f345ac8)
     - 0.65, 0.50, 0.51, 0.53, 0.86
     - 220.8 (CI run)
   * - P: the two resets (W=1 L=0.5 each), MVDI kept
     - 0.50, 0.35, 0.38, 0.39, 0.32
     - 0.58, 0.86, 0.68, 0.49, 2.05
     - not run
   * - Q: P with VDDA on MVSW (W=3 L=0.15) alone
     - 0.50, 0.41, 0.40, 0.40, 0.36
     - 0.64, 0.60, 0.59, 0.59, 0.60
     - 572 at ss cold: QS over VDDA; PBIAS 288
   * - Q with MVSW W=0.42 L=1
     - not run
     - not run
     - 447 at ss cold: NBIAS over QSR
   * - Q with MVSW W=0.42 L=0.5, the resets W=2 L=0.15
     - not run
     - not run
     - 575 at ss cold
   * - MVSW W=0.42 L=1 without MQRH
     - not run
     - not run
     - 682; asleep 512 (QSR over VDDA at 0 V)
   * - taken: MVSW W=0.42 L=1, MQSH W=1 L=0.5, MQRH W=0.42 L=4
     - 0.49, 0.41, 0.40, 0.40, 0.36
     - 0.63, 0.60, 0.59, 0.59, 0.60
     - 242.5 (FDS of the cascode bias, sf cold); asleep 96.6

At ff hot every wake of the taken circuit reads 0.66-0.67%, as before. Design failures on the way:

- P: with VDDA held a threshold up by MVDI, MT (gate at PBIAS = 0 V) still pulls QS up towards VDDA, and the wake
  after the EN drop at sf cold read 2.05%: the output was still 10% FS off 20 ns before READY, against 5.4% in the
  design before, while it settles from the clamp's release. Q, which differs from P only in VDDA's holder, reads
  0.60% there: the residue is VDDA's, not QS's.
- Q: VDDA on a strong switch falls faster than QS can follow. QS follows VDDA down through MT until VDDA is under a
  PMOS threshold; then QS is left a threshold over VDDA (572 mV over it, p+ in MT's VDDA well), and PBIAS and IBF
  lead it on their holds.
- A slower VDDA (W=0.42 L=1) fixes that, but a reset of QSR as strong as QS's takes QSR under NBIAS (447 mV): the
  replica halves' drains sit on NBIAS, whose 14 pF of sink gate falls slowly on MNSL. Stronger resets (W=2 L=0.15, with
  MVSW W=0.42 L=0.5) read 575 mV; which junction was not traced. With no reset of QSR, QSR stays high and its p+ in MPN's well is 512 mV over
  VDDA at 0 V for as long as the cell sleeps.
- Taken: MQRH is weak (W/L 0.1), so QSR follows NBIAS down. VDDA is at 0.48 V 60 ns into a sleep at ss cold and
  0.03 V after 200 ns; PBIAS leads it by 106-213 mV at most over the four corners run (213 at ff hot).

The first wake is unchanged (bench wakeup, five corners, the taken circuit in a scratch copy): 290.2-320.0 ns and
READY's error 0.39-0.68% FS (0.38-0.68% before), inrush 1.31 mA at ff hot (1.30). The planted fault mirror_hold_vss
reads 1.04% FS on rewake_short (the circuit without it 0.49%), so its row catches it, with a thin margin. Two other
slips in the new circuit were tried as faults on the same row and not kept: the Y side's SLEEP pin on SLEEP_B_CELL
(the resets on the wrong phase) kills the output, so the bench's post refuses the run (a crash, no catch); the pin
left on VSS (the resets never on) reads 0.75% at ss cold and 0.66% at sf cold, under the limit (its nodes were not
traced). MVSW's gate on SLEEP_B reads 0.54% at ss cold, not caught either. The wake
per part is not changed by it: six samples at ss cold read 302.8-514.9 ns and 0.66-4.46% FS on a scratch copy
(other draws than CI's: the two added devices move them), and wake_per_part stays pending.

What it cost, from the CI run of 4a1f6b4: the column's READY error at ss cold rose from 0.747% to 0.885% FS on its
first wake and from 0.729% to 0.883% after 1 us asleep (the column's rows, limit 1: 12% margin, from 25%); its
wake-up fell from 308.1 to 301.6 ns. A scratch copy with the mirror's schematic back at nf=3 read 0.890%, so the rise
is the asleep state's (VDDA now starts each wake from 0 V in all eight cells), not the mirror's finger form. The
macro's first wake at ss cold moved from 0.376% to 0.401%. Not mended.

The asleep state's third round in CI (clean-clone run of ac122a2): bench failures and their fixes
---------------------------------------------------------------------------------------------------

The first clean-clone CI run of the new asleep state (ac122a2) exited 1 (27.2 minutes). What failed, and why:

- headroom (every corner) and column_startup (every corner) gave no value: the bench's Y-side replica
  (build/bench/steer_replica.spice, made from the schematic netlist) has the new SLEEP pin, and benches/headroom.sp
  and benches/column_bias_legs.spice did not connect it. Fixed: tied to 0 V in the headroom replica (static) and to
  the leg's SLEEP in the column's bias legs.
- powerup_junctions_asleep read 193 mV at ss cold (limit 100): benches/powerup.sp compared OUTP and OUTN with VDDA,
  which was their wells' net before the output stage's wells moved to VDD (MCOUT's drain and the clamp's pfet; as
  benches/junctions.sp already has it). With VDDA a threshold up asleep that read negative; with VDDA at 0 V it
  reads the bus's 0.19 V. Fixed: compared with VDD, the wells they sit in. No junction of the design moved.
- plane_mismatch_cold (sf cold and fs cold sample 10) and yfeedthrough (tt sample 14) gave no value: their
  operating points fell to gmin stepping and left the sequencer out of its done state: Newton from 0 V on QS and
  QSR missed in those two draws. Fixed: nodesets on QS, QSR and VDDA at their awake levels
  (benches/mirror_nodeset.spice); each failing deck then reached its done state without gmin stepping (a copy of
  the run folder, its operating point only). Nodesets on PBIAS, NBIAS and VCAS as well made another yfeedthrough
  sample (13) fall to gmin stepping, so they are not kept.

The second clean-clone run (45c4a49, 31.6 minutes, exit 1) had three other operating points out of the done state:
ratio_mismatch_tt sample 5, headroom at fs cold, and startup_injector_on at tt in the planted fault startup_gate_vdd
(so that fault read as no catch). Which draws miss moves with every change of the circuit or the nodesets: in a
scratch copy with the mirror's schematic back at nf=3 and without the new nodesets ratio sample 6 missed instead,
and with nf=3 the plane sample of the first run converged. Newton had not diverged: with the DC iteration limit
raised from ngspice's default 100 to 500 (``itl1=500``) each failing deck (ratio sample 5, headroom at fs cold, the
first run's plane sample) reached the done state without gmin stepping. The third run (4a1f6b4, 36.4 minutes, exit 1)
took 500 in the macro's and the column's decks and still had two: the Y side's configuration (not given the limit)
at sf cold, and startup_gate_vdd's copy (the injector bench at tt, with the fault), which needed 3000: at 500 it fell
to gmin stepping, at 3000 it reached the done state (its deck's operating point alone). The limit is now 3000 in the
[spice] options of the macro, the Y side and the core, so every deck of theirs, the faults' copies included, takes
it. The column's decks keep 500: at 3000 the fourth run (74c3732, stopped after 48 minutes with every configuration
but the column signed off as before) had the column's ss cold operating points iterating for minutes (column_stability
at ss cold over 20 minutes against about 3, column_wakeup at ss cold 408 s against 167), and at 500 the third run's
column had signed off OPEN with its figures. The mirror keeps its drawn finger form (MIN and MOUT nf=4).

The drawn clamp and header (layout/stailgm_clamp.tcl, layout/stailgm_header.tcl)
---------------------------------------------------------------------------------

Both are drawn from the kit's generators with the shared procedures of layout/magic_lib.tcl (the core's and the Y
side's scripts source the same file now; their GDS are unchanged layer by layer and label by label, a KLayout XOR of
before and after). signoff/stailgm_steer.toml holds them to DRC (KLayout deck and Magic) and LVS: the clamp 2 devices
and 6 ports, 56.1 um2, 12.7 fF of wiring; the header 2 devices and 4 ports, 141.8 um2, 40.4 fF. Magic's DRC on the
way: mcon spacing on the tap bars (the contacts 0.35 um apart: 0.72 taken), m1's enclosure of mcon on the bars, m2's
enclosures of via1 and via2 on the gate pads (an m2 pad added), and an li island where the trickle header's shorter
ring ended under a contact.

Design failure: the macro and the column taking both extracted. Scratch runs of single corners read the same as the
schematics (bandwidth 45.68 / 37.86 MHz at tt / ss cold, wakeup 290.2 ns, powerdown_current 15.24 nA at ff hot), but
the macro's configuration failed in the clean-clone CI run of d1ef2df (the column's run was stopped before its
end): the extracted header adds nine instances (MH's fingers), so every
fixed-seed sample after it draws another part, and four samples (feedthrough tt samples 2 and two more, yfeedthrough
sample 9) fell out of the sequencer's done state in the HSPICE-mode operating point (Newton, gmin and true gmin
stepping failed; source stepping converged with the flops reset). The new draws also moved the pending rows:
ready_mismatch 1.16-7.16% FS, rewake_ready 1.099%. Fix taken for now: the macro and the column simulate the schematic
header and clamp again (the draws of the CI runs before), while the drawn blocks stay checked; taking them extracted
waits for nodesets that hold every sample's operating point (R111), with the rest of the drawn cell.

The column's operating points at ss cold, second round: the load diodes' nodesets (CI time, R111)
--------------------------------------------------------------------------------------------------

The clean-clone run of cc0e89f took 38 minutes; column_stability at ss cold alone took 1,144 s and column_bandwidth
583 s. Both decks alter one AC source at a time, and every ``ac`` solves its operating point again: at ss cold Newton
missed within the limit of 500 iterations (about 60 s each) and every point took the transient op (nine in
column_stability, three in column_bandwidth; one each in column_dot, column_linearity, column_rewake and
column_wakeup). Run: a copy of CI's run folder (column_stability, ss cold), its operating point alone, with nodesets
from the converged solution on groups of nodes. Any one group let Newton converge directly (the bias block, the cells,
or the bench's own nodes); of the bench's nodes, the buses and the load diodes (36 nodes) did, and the diodes' two
gates alone did, at 0.7, 0.8 or 0.9 V. Taken: ``.nodeset v(colp)=0.8 v(coln)=0.8`` in benches/column_fixture.spice,
which every column bench includes. ``signoff sim`` at ss cold: column_stability 148.7 s (74.14 deg, the loop gains
the same as CI's to six digits), column_bandwidth 64.6 s (37.43 MHz). The stale nodesets on cells 1 and 8's QF in
column_stability (they named the closed cells' path) now name the open cells' nodes.

Drawn finger form of the sinks and the quad (R102)
--------------------------------------------------

The Y side's schematic (xschem/stailgm_steer.sch) now writes each device as layout/stailgm_steer.tcl draws it and
the extraction has it, W per finger, nf=1, m = fingers: the sinks MSA1-3, MSB1-3 W=2.5 L=4 m=28 (were W=70 nf=28),
MND W=2.5 m=29 (W=72.5 nf=29), the quad halves M5A-C, M6A-C and the replica halves MRA, MRB W=5 L=4 m=4 (W=20
nf=4), MT W=7 L=3 m=12 (W=84 nf=12), MPN W=7 m=4 (W=28 nf=4), and the dummies MDS W=2.5 m=14, MDQ and MDR W=5 m=4,
MDT W=7 m=2. The symbols then give every finger its own junctions, as extracted (a sink's drain area 28 x 0.725 =
20.3 um2, against 10.15 um2 with shared diffusions at nf=28). The resets MQSH and MQRH were single fingers already,
and so were the ELTP core's pairs and dummies (W=12 L=11 nf=1 m=1, xschem/stailgm_eltp.sch; its netlist is
unchanged). Each device is still one instance in the same order, with one mismatch draw whose sigma scales with
l*w*mult, the same area as before: a fixed seed draws the same part, and the spread among one device's own fingers is
not modelled (the extracted netlist draws each finger). LVS matches: stailgm_steer 23 devices and 13 ports,
stailgm_eltp 33 devices and 11 ports, DRC clean (signoff run --only drc,lvs of the Y side's and the core's
configurations).

Schematic figures at tt, before (bd82891) and after (05b238e), scratch runs sim_core_before, sim_core_after,
sim_core_weak_tail_before and sim_core_weak_tail_after (signoff sim signoff/stailgm_core.toml ... --schematic; the
bench's part 1 simulates this schematic): core 0.287532 and 0.287532% FS, strong-cell tail 17.662 and 17.662 uA,
weak-cell tail 3.9384 and 3.9384 uA; its 30 mismatch samples 0.24751-0.33766 and 0.24751-0.33761% FS (sigma
0.0227 both), the strong tail's sigma 1.22 uA both, no sample's tail moved more than 0.013 uA; core_weak_tail 0.575813
and 0.575813% FS. The Y law on the extracted Y side (sim_steer_before, sim_steer_after, signoff sim
signoff/stailgm_steer.toml steer): 0.292753 and 0.292753% of the slope; its deck is the same file before and after,
as the drawn block is unchanged. The schematic figures do not move because signoff's decks run ngspice in HSPICE mode
(ngbehavior=hsa in its .spiceinit), which picks the bin by the finger width: in a scratch diode deck at tt the two
forms read the same VGS within 0.1 uV (sink at 23.2 uA, quad half at 12 uA, MT at 73 uA). Plain ngspice (no hsa) picks
another bin and reads the finger form 7.7 mV higher on a sink (the signoff notes' figure) and 2.4 mV lower on a quad half,
MT unchanged. The Y side's currents are ratios of like devices in either case. What the finger form changes in
signoff's decks is the tails' and QS's junction capacitance, which these DC benches do not read.

layout/stailgm_steer.tcl now draws its m3 verticals with magic_lib.tcl's m3_vertical in place of its own copy; a
ring bar is a landing of via_stack with its m2 pad along x, a new optional direction (the default keeps the local
bias's drawing). A KLayout XOR of all nine blocks' GDS against the build before the change found no difference in
shapes or labels (stailgm_steer 151.70 x 90.435 um as before).

The wake per part, sixth round: the quad at W/L 3 and the replica leg drawn twice (not taken)
---------------------------------------------------------------------------------------------

Runs: bench wakeup_phase3 (EN phase 3, ``signoff sim ... --samples N``), steer (ss cold) and headroom (sf cold), on
scratch copies of the build with the Y side's netlists resized (the extracted and merged netlist, the schematic
netlist and the headroom bench's replica alike, so the same instances draw the same parts), schematic blocks with the
core and the Y side extracted. Each variant is named by a letter; the base is the current design (F of the fourth
round, with the asleep state's third round).

The fifth round had put the steer law's failure at ss cold (1.18-1.35% of the slope, limit 1) on the quad's
overdrive. It is not. On the current design the quad at W=15 L=6 alone reads 0.22% (v1; 0.11% at W/L 5), and the
fifth round's own base, the fourth round's bias lines with the quad unchanged, reads 1.91% (A). The cause is the
NBIAS helper leg (MPNH into MNDH beside the Y side): its drain sits at NBIAS, not at QSR, so its current is not the
replica's at the cold corners and the sinks' share moves with it (A's slope at Y = +200 mV is 5.01e-5 against
4.21e-5). Without the helper the fifth round's bias lines miss per part (C: 1.07-1.54% in three of six seeds at ss
cold), so NBIAS still needs the second leg's gm. Here it gets it from the replica leg itself, drawn twice (MPN eight
fingers, MRA and MRB eight each, MND 58): the same density and the same drain voltage as the drawn leg, so no static
shift.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - variant
     - steer law, ss cold (% of slope)
     - headroom, sf cold (mV)
     - ss cold, 6 seeds: wake-up (ns), READY's error (% FS)
   * - base (3377de8's circuit with the asleep resets)
     - 0.109
     - 75.3 (cascode)
     - 302.1-514.4, 0.69-4.48 (CI)
   * - v2: quad W=15 L=6, PBIAS family twice as wide (MT, MPN, MPD, MPDF)
     - 0.231
     - 70.8
     - 369.9-526.0, 3.46-7.43 (5 of 6; PBIAS slower on MT's doubled gate)
   * - A: the fifth round's base (bias lines, helper leg), quad W/L 5
     - 1.911
     - 74.0
     - (fifth round: 312.1-480.9, 0.46-5.02)
   * - B: A with the quad at W=15 L=6 (the fifth round's build)
     - 1.18
     - 45.3 (quad)
     - (fifth round: 0.11-0.62)
   * - C: B without the helper leg
     - (op out of the done state)
     - 46.3 (quad)
     - 294.0-349.3, 0.54-1.54 (3 of 6)
   * - E: C with the replica leg drawn twice
     - 0.218
     - 45.4 (quad)
     - 293.7-324.1, 0.29-1.09
   * - F: E with the quad at W=15 L=5 (W/L 3)
     - 0.219
     - 77.1 (quad)
     - 293.4-320.4, 0.33-0.97; sf cold 4 seeds 0.25-1.07; ff hot 0.09-0.23
   * - G: F with FAST's end at edge 8 (from 9)
     - 0.219
     - 77.1
     - 294.2-311.6, 0.077-0.80; sf cold 6 seeds 293.9-309.1 ns, 0.086-0.82; ff hot 4 seeds 290.2-291.5 ns, 0.003-0.077
   * - H: F with the release at edge 13 (from 14)
     - 
     - 
     - 273.1-354.5, 0.08-2.03; sf cold 0.12-1.92 (3 of 6 over)

Design failures on the way: v2 (a wider PBIAS family for the headroom) slows PBIAS, whose gate is mostly MT's;
C's and E's first runs had on-state operating points out of the done state (dynamic gmin stepping): the nodesets on QS
and QSR at a fixed 1.12 V, the W/L 5 quad's level, against 1.29 V at W/L 3; from {vdd-0.33} they converge
(benches/mirror_nodeset.spice). The release one edge earlier (H) lets the drains' start from the clamp show at READY.

The candidate (G): the fourth round's bias lines without the helper or the trim (the copy's join to NCORE ending at edge 4 on
its own line NCF, PBIAS on two units), FAST's end at edge 8, the quad at W=3.75 L=5 four fingers a half, the replica
leg drawn twice. Cost: active current 322.3 uA at tt (F, schematic; 290.9 before), the full scale at Y = +200 mV
18% lower (steer bench slope 3.44e-5 against 4.21e-5 at ss cold), the Y side and the local bias redrawn.

The column on the sixth round's circuit (signoff run of signoff/stailgm_column.toml on the round's scratch build, the
Y side's netlists resized): column_wakeup_mismatch is met (320.2-339.7 ns, from 466.6-550.2), column_ready_mismatch is
not (0.95-1.93% FS at ss cold, two of three samples over 1%, from 2.82-9.01%). In the worst sample every tap is off by
about the same (0.96-1.93%) and settles from the release on about 28 ns a time constant (+8 to +11% FS 8 ns after the
release, 1.5-1.9% at READY, 0.3% 50 ns later); at READY (cell 8, a copy of the run folder writing its nodes) NBIAS is
0.11 mV under its level and PBIAS 0.09 mV over, the mirror gates 0.8-1.3 mV over, VCAS 1.7 mV over, NCORE settled.
The mirrors turn on late in the wake (the gate lines still 140 mV off 70 ns after FAST's end), and VDDA, PBIAS and
NBIAS take the disturbance after the slices have let go. Attempts, the column's bench at ss cold on the same three
draws: the cascode bias at twice its current (MCB, MCD, RB scaled) 0.97-2.04%; the release at edge 13 0.28-1.49%, but
the macro at sf cold then reads 2.57% in one seed of six; FAST's end at edge 10 1.03-1.96%; VDDA's decoupling at 4 pF
0.92-1.89%; the bench's load diodes twice as wide (the output stage's headroom) 0.95-1.93%. None holds; the row stays
pending (wake_per_part).

The sixth round's cost, a regression: column_startup. With EN high and CLK low after a supply ramp the sequencer
never reaches edge 4, so the cells run on the trickle header alone with FAST on. VDDA then sags to 1.490 V (1.614 V
on-state, sf cold), and the W/L 3 quad's source (1.287 V) leaves MT 0.20 V of VSD against 0.31 V on-state: the tail
reads 0.916 of its on-state value at sf cold, 0.940 at ss cold, 0.944 at ss hot (limit 0.95; a copy of the run folder
printing VDDA, PBIAS, QS and the headers' commands). The W/L 5 quad had kept MT 0.37 V. Not mended; candidates: a
lower-density PBIAS family for MT (v2 above slowed PBIAS), a trickle header that carries the FAST-state load (the
column's inrush row is at 9.33 mA of 10 at ff hot), or a quad between W/L 3 and 5 with its own wake runs.

Why the sixth round is not taken. It was built whole on a branch (round6: the schematics, the sequencer's edges, the Y
side and the local bias redrawn, the cell re-fitted to 301.5 x 204 um) and merged, and the clean-clone CI run of
ede8c48 (38.8 minutes) read it with the drawn Y side extracted. The macro's per-part rows held (wakeup_mismatch and
ready_mismatch within their limits; 294.2-315.9 ns and 0.072-0.88% FS in a ``signoff sim`` of the build at ss cold,
six seeds), but on the drawn Y side four rows that the design before meets did not:

- ready_settled 1.037% FS at ss cold, the nominal part, worst of the four EN phases (limit 1; 0.925% with the Y side's
  netlists resized instead of drawn, 0.40% on the design before);
- rail_junctions_asleep 105.1 mV at sf cold (limit 100; 77.1 mV resized, 96.9 mV before): QSR's well carries the
  doubled replica's drains, and its reset MQRH was sized for the one-third leg;
- headroom 2.4 mV at sf 1.62 V 0 C res low and 28.1 mV at ss 1.62 V 85 C res low (limit 50; 54.2 and 73.2 before):
  at the high-current res-low corners the W/L 3 quad's larger VSG leaves MT at the edge of saturation;
- column_startup 0.916 at sf cold (above), and the column's operating points at ff hot fell to the transient op
  (column_stability at ff hot 1,105 s against 112 s before);
- and column_ready_mismatch still 1.11-2.15% FS.

The trade is a worse one than the design's: nominal rows and margins lost for per-part rows gained. What the round
shows for the next: the starved tail and NBIAS's settling are cured by the quad's overdrive and the doubled replica
leg, and MT then needs the headroom back, from a lower-density PBIAS family (MT, MPN, MPD and MPDF about 1.5 times as
wide: a scratch copy, not run) with QSR's reset resized to the doubled leg. The design stays the fifth round's
(3377de8's circuit with the asleep state's third round); the branch round6 keeps the round.

The column's route estimates from the drawn cell. The column's netlist took a
200 um pitch guessed before the cell was drawn. The drawn cell is 274.5 x 204 um with OUTP and OUTN on its right
edge 74 um up, IB, IBF and IBY 185 um up, and like straps meet only if the cells stack flipped in turn. So the buses'
taps now sit 74 um from the diodes and then 260 and 148 um apart in turn (1558 um in all, against 8 x 200), and the
bias lines run 185 to 1447 um (against 200 to 1600); the wake lines 1632 um. The per-um figures are the old
estimates' (spice/stailgm_column.spice). Run: the CI run the README names.

Two bench failures met while checking the drawn cell (runs: ``signoff sim signoff/stailgm_steer.toml steer`` and
``make test``):

- The Y side's configuration lists the assembled cell, so its steer bench simulates the cell's flat extraction,
  where the blocks' instances are gone (xsteer.qs becomes xsteer_qs). benches/mirror_nodeset.spice set nodes through
  those instances, and ngspice 45 stops on such a .nodeset with a syntax error (a .nodeset on a missing node inside
  an existing instance is only a warning). Fix: the steer bench takes benches/mirror_nodeset_cell.spice, nodesets on
  the cell's own nets only; steer_law reads 0.1075% at ss cold on the extracted cell.
- tests/test_column_open.py still expected the open cells 1 and 8 alone, after their route estimates were moved
  beside them (stailgm_cell_loads). Fix: the test builds the expected lines from stailgm_cell_closed's own loads line.

The bias block's local loops: the beta multiplier's gain margin (R109)
----------------------------------------------------------------------

The locked stability row reads "every local feedback loop", and the stability bench broke only the two output mirrors'
follower loops. The bias block (xschem/stailgm_bias.sch) holds these loops:

- The beta multiplier: MP1's diode (PCORE) drives MP2 (four units, degenerated by RDEG and RDEGN, 11.6 kOhm at tt)
  and its self-cascode MP2C into NCORE (MN1's diode and the 1 pF MIM), which drives MN2 and MN2C back into PCORE. A
  rise at MP2's gate comes back as a rise at PCORE: positive feedback, whose operating point is stable while the loop
  gain is under 1 at every frequency. By the square law the loop gain is (gm2 / (1 + gm2 R)) / gm1 times
  gmN2 / gmN1: 2/3 for K = 4 in strong inversion (gm2 R = 2), 1 / (1 + ln 4) = 0.42 in weak inversion (gm2 = gm1,
  gm2 R = ln 4); hand figures, not runs.
- The start-up: NCORE through MSS to SUG, through MSU to PCORE, closed by the core. Awake, MSS holds SUG at 8 mV
  (tt operating point), so MSU is off and the path has no gain; it runs through PCORE as the core's loop does.
- The fast copy: eight units of the core with their own start-up, joined to NCORE by MNCF only while FASTC. In the
  done state MPCO holds PCF at VDD, MNCO holds NCF at VSS and MNCF is off: no loop. While FASTC (the wake's first
  edges) the copy and the core make one beta multiplier of nine units, which the done state does not hold; that loop
  was not broken, and the wake rows read its settling.
- The diodes MP1 and MN1 (and the copy's) are one-device loops with no gain.

So one break holds every loop of the bias block that has gain: PCORE, between MP1's diode with MN2C's and MSU's drains
(the driver) and the gates of MP2 and MP2C (the load), a line whose load is gates alone. The stability bench breaks it
with the Middlebrook double injection it uses on the mirrors, on a copy of the bias block with that line brought out
(build/bench/stailgm_core_bias_open.spice, written by the Makefile from the bias schematic and spice/stailgm.spice),
once, at X = Y = 0 in the awake done state (the bias block does not see X or Y at first order), 1 kHz to 10 GHz; one
operating point and two AC sweeps more than the mirrors' nine and 36 (the bench took about 90 s at tt with them).

Run: ``signoff sim signoff/stailgm.toml stability`` at the five corners on f007b5b (schematic bias block, the core and
the Y side extracted):

.. list-table::
   :header-rows: 1

   * - corner
     - abs(T) at 1 kHz, phase
     - abs(T) half-power
     - unity crossing
     - gain margin (bias_loop_gain_margin_db)
   * - tt
     - 0.540, 180 deg
     - about 14 MHz
     - none
     - 5.35 dB
   * - ss cold
     - 0.539, 180 deg
     - about 13 MHz
     - none
     - 5.37 dB
   * - sf cold
     - 0.535, 180 deg
     - about 13 MHz
     - none
     - 5.44 dB
   * - ss hot
     - 0.529, 180 deg
     - about 11 MHz
     - none
     - 5.52 dB
   * - ff hot
     - 0.541, 180 deg
     - about 16 MHz
     - none
     - 5.34 dB

abs(T) is largest at the lowest frequency at every corner and falls past NCORE's pole (0.04-0.06 at 100 MHz): the loop
never reaches 1, so it has no unity crossing and no phase margin, and the stability row's figure stays the mirror
loops' worst (71.9-74.8 deg, the README's CI figures of 729ed37 to their digits). The gain margin is the
small-gain bound, 1 / max abs(T) in dB: the loop gain could grow 1.84 times before the operating point is lost. A hand
check from the tt operating point (a scratch op of the same deck): R = 11.6 kOhm, gm2 R = 1.45, (gm2 / (1 + gm2 R)) /
gm1 = 0.598, gmN2 / gmN1 = 0.890, product 0.532 against the bench's 0.540; the currents of MP1 and MP2 differ by 10%
(7.15 and 7.89 uA) with their drains at different voltages. The figure is printed as stability.bias_loop_gain_margin_db
with the stretch row bias_loop_gain (at least 0 dB: abs(T) under 1 at every frequency) at every corner of
signoff/stailgm.toml; the fs and res configurations print it with no row: 5.42 / 5.29 dB at fs cold / fs hot and
5.25 / 5.13 dB at ss hot / sf cold with the resistors low (abs(T) 0.536-0.554, no unity crossing; ``signoff sim`` of
their stability bench on f007b5b, their stability_corners figures the README's CI figures).

Full scale over temperature (R103)
----------------------------------

Run: ``make fs-temp`` on 0e38232 (benches/fs_temp.sp at tt, the nominal part; schematic blocks with the core and the Y
side extracted): full scale (out at X = Y = +200 mV) in uA.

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

The coefficient is the least-squares slope over 0-85 C as % of the 27 C value; between neighbouring temperatures the
steepest is -0.595%/C (0-27 C, 1.98 V). Against supply +1.60%/V at 27 C, at most +2.01%/V over the four temperatures.

What sets it. In the square law each ELTP cell's differential current is sqrt(beta_n I_tail) times its pairs' share of
X, and the quad splits IP between the cells' tails by sqrt(beta_p IP) times Y; the output is the difference of the two
cells, so it goes as sqrt(beta_n / IT) sqrt(beta_p IP) X Y, and with IP / (3 IT) a ratio of devices the bias current
cancels: full scale goes as sqrt(beta_n beta_p) = Cox sqrt(mu_n mu_p (W/L)_n (W/L)_p). The beta multiplier sets the
current (about 2 (1 - 1/sqrt K)^2 / (beta_p R^2), so its PMOS's gm is about 1/R) and with it the tails, but not the
scale. The bench reads this: the reference current rises +0.17%/C, full scale falls -0.48%/C, and the bench's two
reference devices (a pair's nfet_01v8_lvt W=12 L=11 at 12 uA and a quad finger's pfet_01v8_lvt W=5 L=4 at 3 uA, apart
from the macro) give sqrt(beta_n beta_p) from gm^2 / (2 I) falling -0.43%/C: 0.777 at 85 C and 1.147 at 0 C of its
27 C value, against full scale's 0.753 and 1.160. The mobility's own T^-1.5 is -0.50%/C at 27 C. What is left over
(about 3% of full scale at 85 C) was not separated; the pairs and quad run at the tails' currents, which rise with the
reference, and not at the reference devices' fixed ones. Since the current cancels, no bias current holds the scale:
the tile calibrates it (datasheet, "Scale factor over temperature and its calibration").

The column's Y step (R108)
--------------------------

Run: ``make column-ystep`` on 0e38232 (benches/column_ystep.sp, the nominal part; the column's cells are schematic
blocks with the core and the Y side extracted): every cell at X = +200 mV, every Y from
-200 to +200 mV at once through the fixture's 1 kOhm drivers with a 0.5 ns edge, each output against its own settled
value, its mean over the record's last 40 ns (about 360-400 ns after the step; for the buses the column's full scale,
56.93 uA at tt, 68.28 uA at ss cold):

.. list-table::
   :header-rows: 1

   * - corner
     - buses at 50 ns
     - at 100 ns
     - worst tap at 50 / 100 ns
     - buses within 1%
   * - tt
     - 8.55%
     - 0.135%
     - 8.41 / 0.130%
     - 80.9 ns
   * - ss cold
     - 12.39%
     - 0.907%
     - 12.22 / 0.895%
     - 98.4 ns

Times from the Y drive's zero crossing, errors as % of the settled value (the column's full scale; a tap's own for
the taps). The record: the buses move 1.4-2.4% of full scale the wrong way about 4 ns after the edge, start about 6
ns after it and cross zero at 17.9 ns (tt) and 19.7 ns (ss cold), then settle with about 13-14 ns a time constant at
tt and 17-20 ns at ss cold, overshoot by at most 0.10% (tt, 133 ns) and 0.07% (ss cold, 170 ns), and stay within
0.03% (tt) and 0.06% (ss cold) from 200 ns on. The eight taps agree within 0.01% of each other at 50 and 100 ns; the
buses read 0.1-0.2% more than the taps at 50 ns. What sets it: a scratch copy of the tt run writing cell 1's nodes
(not committed) shows the tails swap between 0.351 and 0.476 V (TA1 rising as cell A turns weak, TB1 falling) and
settle as the buses do (TA1 38 mV off its final level at 20 ns, 18.5 mV at 30 ns, 3.3 mV at 50 ns, about 14 ns a time
constant; TB1 22, 8.6 and 3.1 mV, and still 1.25 mV at 70 ns), while QS and QSR are within 0.3 mV by 20 ns, NBIAS
moves at most 0.6 mV, PBIAS and VDDA at most 0.4 mV, NCORE not at all and VCAS, the cascodes' gate line, at most 7.7
mV. So the core's tail nodes set the settling, not the bias lines; why they take 14 ns (the pairs' W=12 L=11
gate-source capacitance on each tail, moved by the cells' changing currents) is an inference, not separated further.
Step cap: at tt a 0.5 ns cap reads within 0.01% of a 0.25 ns one, and a 2 ns cap read 0.21% low at 50 ns
(``signoff sim ... --at t_cap=0.25n`` and a 2 ns run of the same circuits), so the bench caps at 0.5 ns; a corner runs
in about a minute. The design review's 2.5% at 50 ns and 0.46% at 100 ns were not reproduced: its conditions are not recorded,
and this bench reads from the drive's zero crossing.

The drawn cell in the macro and the column
------------------------------------------

The macro's, the fs and res configurations' and the column's decks now take the drawn cell (layout/stailgm_cell.tcl)
extracted, flat, with wiring capacitance; the route estimates that sat beside the schematic cell (stailgm_cell_loads:
the core's, the bias lines' and the wake lines' routes inside the cell) are gone, and the followers' isolated p-wells
over VDDA (stailgm_wells_follower, 30 fF each, a junction that neither the MOS models nor the extraction give) stay
beside it. The bias block, the supply monitor and the sequencer are as before (schematics and the kit cells
extracted); the macro's top-level and the column's route estimates stay, the column's from the drawn outline.

- The netlist: signoff's own flat extraction of the cell (``signoff extract``, under signoff/stailgm_steer.toml, which
  lists the cell with no project extraction), so that the nets keep the schematic's names with the instance path
  joined by underscores (xsteer/qs is xsteer_qs); then layout/merge_fingers.py merges its 966 MOS fingers into 166
  instances, as the Y side's. The configurations give signoff that netlist as the project's extraction
  (``extracted``), which it matches against the schematic before each run. The merge, checked: the cell's
  configuration on the merged and on the unmerged netlist read the same figures to six digits (cell_active 290.495
  uA at tt, cell_linearity 0.540838% FS at ss cold, ``signoff sim signoff/stailgm_cell.toml``); linearity at ss cold
  took 31 s against 3.5 minutes.
- Probes: the decks' nodesets and readings name the flat nets (xdut.xcell.xc.xsteer_qs, xmirp_a, xlb_qf, xsleep_glp);
  a .nodeset through an instance the extraction flattened stops ngspice 45. Signoff rewrites a bare word of the form
  xcell.xc.NET in a control-block list as if xcell were the stailgm_cell instance (it is that in stailgm_core) and
  breaks it (xcell.xc_vdda): the junctions and powerup benches' lists give whole paths from xdut instead. The
  headroom bench (and the column linearity bench's headroom figures) read the mirrors, followers and the cascode
  bias from replicas of their schematics on copies of the extracted nets, as the pairs and the Y side were read,
  each checked within 5 mV of the drawn block's own cascode sources A and B.
- ``--schematic`` no longer runs these decks: the flat names do not exist in the schematic hierarchy.

Design failures the drawn wiring showed (runs: ``signoff sim`` and ``signoff run`` of the benches named, on scratch
builds of this revision, the bias block and the supply monitor as schematics around the extracted cell):

- The wake's end kicked PBIAS. READY's error on the drawn cell read 2.43% FS at ss cold (cell_wakeup's post, t_wake
  433 ns, against 0.40% and 293 ns on the schematic cell). A node record of the wake: 302 ns after EN, at FAST's end,
  PBIAS steps 5 mV down (0.2859 to 0.2808 V), the tails rise and the output leaves its 1% band 20 ns after READY and
  comes back on PBIAS's own settling. Cause: in the gap between the Y side and the local bias, the cell's m3 vertical
  of FAST ran beside PBIAS's, 7.18 fF of coupling (FAST_B 0.20 fF, on the far side of FAST), against about 2.5 pF on
  PBIAS (MT's and the replica's gates): 1.62 V x 7.2 fF / 2.5 pF is about 4.7 mV. Fix: PBIAS's vertical moved between
  IBF and NBIAS (FAST to PBIAS 0.41 fF); ready_settled at ss cold 2.61 to 0.62% FS and the wake 366.8 to 312.8 ns
  (wakeup bench, four EN phases).
- The NBIAS slices' junction asleep. rail_junctions_asleep read 100.007 mV at ss hot (limit 100; 96.9 mV on the
  schematic cell): NX, MQRF's sources, 100 mV over QF, their well, 60 ns into a sleep. NX carries MNNF's 290 gates and
  its hold MNXH is minimum by choice (a wider one slowed the re-wake, MNXH's note); QF's hold MQFH, the same size,
  emptied the smaller QF first. Fix: MQFH at L=0.5 (from 0.15), so QF falls behind NX: 31.8 mV at ss hot, and the
  re-wake after 60 ns unchanged (rewake_short at ss cold 2.3600 against 2.3586% FS on the same build). L=1 does not
  fit the drawn switch row (a metal-3 area error in the cell).

- The neighbour's step on the buses. column_crosstalk read 1.32% (tt) and 1.43% (ff hot) of the victim's full scale
  (limit 1; 0.63 and 0.67% on the schematic cells), the first signoff run of the column on the drawn cell. A node
  record of the ff hot run (cell 4 the victim, cell 5 the aggressor): none of the victim's bias or signal nodes
  moves (PBIAS, NBIAS, VDDA, VCAS, the tails, DP, DN, the gate lines within 0.1 mV); the tap spikes 1.4% for about
  6 ns while the buses swing 2.7 mV (the aggressor's output reversing), and is back within 0.1% 15 ns after the
  step. It is the buses' dV/dt on the victim's output capacitance. The drawn outputs run about 120 um of metal 2
  from the mirrors to the right edge: 51.6 fF of wiring on OUTP, of which 15.8 fF is OUTN beside it, and a
  differential swing doubles that; the estimate had 20 fF. Attempts, each a scratch build read at ff hot:

  1. OUTN a track away with CLAMP between them (OUTP to OUTN 6.4 fF; CLAMP then couples the two alike, 8.5 and
     8.2 fF, where it coupled OUTN alone): 1.27%. Taken.
  2. Both outputs off the channel at x 168 onto metal 4 at their tracks' y, 1.1 um apart: OUTP to OUTN back up to
     12.1 fF (metal 4's sidewalls over 100 um). Not run.
  3. The same on metal 4 at y 72.15 and 77.75, 5.6 um apart, back to metal 2 under the VDD strap for the pins:
     OUTP 45.1 fF of wiring (OUTN 6.8 fF of it), OUTN 48.5 fF; 1.18%. Taken.

  Not met; the row is pending (signoff/pending). What is left is mostly inside the blocks: the mirror's own
  cascode sources A and B (11 fF on each output), the clamp and the kit devices' junctions. What would: pins where
  the mirrors are, which moves the column's bus taps, or a lower-impedance summing node in the tile.
- The cascode bias's sink at sf cold res low. headroom read 49.50 mV there (limit 50; 54.2 on the schematic cell),
  the cascode bias's MCB the worst and the mirrors' MIN/MOUT at 63.3 mV (the first CI run of this revision).
  MCB and the mirror devices share VCAS's budget and RB moves it between them, about 4.5 mV an um (the cascode
  bias's notes). Fix: RB at L=39.5 (from 40.5), drawn so, its VDDA port where it was: MCB 55.9 and the mirrors 57.9
  mV (``signoff sim signoff/stailgm_res.toml headroom --corner sf_cold_rl``).
- The planted layout slips of the core and the Y side (core_drain_swap, steer_replica_open) were built with ``make
  layout``, which now also writes the cell's merged netlist through signoff's extraction, and that stops on their
  mismatch: a build that fails catches nothing. Each now builds its block's GDS alone, which its LVS reads.
- Bench fixes the drawn cell needed: the model's macro reference (model/decks/macro_fs.sp) and the ratio bench
  (stailgm_meas.ratio) build the cell from its schematic blocks around the Y side's extraction, so they keep the
  schematic's nodeset names (benches/mirror_nodeset_schematic.spice); the logic_off post reads the flat names
  (stailgm_meas/config.py). With the planted stuck injector (startup_gate_vdd) the injector bench's operating point
  at tt missed in Newton from the fixed QS, QSR and VDDA nodesets (the tails at about 1.8 times their current) and
  gmin stepping left the sequencer out of its done state, so the fault gave no figure there (a run with no figure
  catches nothing); the injector bench now takes only the follower and limiter nodesets, and reads 79.4-83.1% with
  the fault and at most 0.0001% without it at the five corners.

The planted asleep fault (mirror_hold_vss) was a schematic-only slip; with the cell simulated from its layout it must
be in both views. Its patch now puts MGPH's and MGNH's VDDA side on VSS in the schematic and in layout/stailgm_sleep.tcl
(MGPP's and MGNP's VSS sides have no route in the script, so the slip is two devices, not four), keeping the sleep
block's VDDA track at its length (without that the track ended short of the cell's VDDA tap and LVS failed); it reads
rewake_short_ready 3.28% FS at ss cold against 0.65% without it (limit 1). A slip in the cell's own drawing is planted in the cell's
configuration (cell_fast_pbias_swap: FAST's and PBIAS's entry points into the local bias swapped), which its LVS
catches.

The wake per part, seventh round: the PBIAS family at L=2 and the quad at W/L 3.75 (branch round7, not merged)
--------------------------------------------------------------------------------------------------------------

This round was built and run on the branch round7: e1e3885 (the design before the drawn cell entered the macro)
with the sixth round re-applied (e45b29a), so its figures are on that arrangement, the schematic blocks around the
extracted core and Y side with the route estimates. It is not merged into this revision: the drawn cell's switch
(above) landed beside it, both change the cell's layout (stailgm_cell.tcl, the Y side, the local bias) and the
benches' nodesets, and the drawn wiring slowed the wake (the PBIAS kick above, READY per part 1.02-4.93% at ss cold
on this revision's circuit), so the round's per-part figures must be read again on the drawn cell before it is
taken. The round's own record follows as it was written on the branch; "taken" there means taken on the branch.

The base is the sixth round's circuit as e45b29a re-applies it (the quad W=3.75 L=5, four fingers a half, the
replica leg drawn twice, the fifth round's bias lines without the helper leg, FAST ending at edge 8), built and
extracted as drawn. Its four lost rows, reproduced first (``signoff sim`` on a copy of that build, schematic blocks
with the core and the drawn Y side extracted; run folders in a scratch area, named in brackets, not kept):

- ready_settled 1.037% FS at ss cold, EN phase 2 (phases 1, 3, 4: 0.778, 0.440, 0.579%) (base_wakeup_ss);
- rail_junctions_asleep 105.1 mV at sf cold: QSR 105 mV over VDDA 60 ns into the sleep (base_junc_sf);
- headroom 2.4 mV at sf cold res low, MPN and MT: VSD 0.240 V against Vdsat 0.238 V at Y = 0, QS 1.363 V, VDDA
  1.604 V (base_head_sfrl, and an operating point of its deck at Y = -200, 0 and +200 mV);
- column_startup 0.916 at sf cold (base_colstart_sf).

What each needs, node by node:

- MT's margin is VDDA - QS - Vdsat(MT). QS is Y's common mode plus the W/L 3 quad's VSG (1.02 V at sf cold res low,
  12.4 uA a half); Vdsat 0.238 V is the PBIAS family's density (MT, MPN, MPD and MPDF, L=3). The 50 mV row needs
  about 50 mV more: a denser family (Vdsat goes about as sqrt(L/W)), a lower QS (a quad of more W/L), or both.
- Two rows bound the family. IP/(3 IT) per part (ratio_mismatch_tt, mean -+ 3 sigma within 1.0266-1.09) takes MT's
  and MPN's mismatch, and a mirror's current mismatch at a given current goes about as 1/L whatever its W (sigma VT
  as 1/sqrt(WL), gm/I as sqrt(W/L)); PBIAS's time constant, its gates' area over MPD's gm, goes about as
  L^1.5 W^0.5. So the family is made denser by a shorter L, not a wider W: the sixth round's v2, twice as wide at
  L=3, slowed PBIAS.
- Saturated, MT and MPN carry their full current, and the cascode bias's sink MCB loses margin. At sf cold res low
  VCAS came out 4.1 mV under main's (e1e3885) on vD below: 1.9 mV of it VDDA's (the doubled replica leg's 25 uA through the
  header), the rest MCD's VSG (MCB at 7.39 against 7.36 uA; an operating point of the headroom deck on each).
  MCB and the mirror devices share that budget, and RB moves it from one to the other at about 4.5 and 3.75 mV per
  um (the cascode bias's attempts above).
- column_startup: with EN high and CLK low after a ramp the cell runs on the trickle header alone with FAST on, and
  VDDA sags 130 mV (1.614 to 1.484 V at sf cold). The tail's deficit is then part MT's VSD and part PBIAS: IB's sink
  in the bias block (MIB, nfet L=1) sits at PBIAS, which falls with VDDA (0.32-0.35 V to 0.19-0.24 V), and MT's VSG
  came out 2.2-3.5 mV lower (2.5-3.4% of its current at gm/I 9.6-10.8 /V) in each sizing probed (copies of the run
  folder printing VDDA, QS, PBIAS and MT's operating point at the 10 us ramp's end, cell 8).
- QSR's reset: MQRH (W=0.42 L=4) was sized for the one-third leg; the leg drawn twice has twice QSR's well and the
  replica halves' drains on it, and QSR fell behind VDDA. Twice the width keeps its current to QSR's capacitance.

Variants. Each is a scratch copy of the build with the Y side's three netlists resized alike (the extracted and merged
netlist, the schematic netlist and the benches' replica), the local bias's (MPD, MPDF) and, where named, the cascode
bias's (RB): "resized netlists", on the drawn sixth-round block's extraction, so within a row the same instances draw
the same parts. W and L are a finger's; MT, MPN and MDT keep W=7 and MPD, MPDF W=9 unless named; the quad is W=3.75
L=5 unless named. Headroom at sf cold res low (stailgm_res's headroom bench), column_startup at sf cold, the wake per
part at ss cold (six seeds, EN phase 3) and IP/(3 IT) over ten seeds at tt:

.. list-table::
   :header-rows: 1
   :widths: 34 18 12 20 16

   * - variant (run folders)
     - headroom, sf cold res low (mV, worst device)
     - column_startup, sf cold
     - ss cold, 6 seeds: wake-up (ns), READY (% FS)
     - IP/(3 IT), tt: sigma (mean -+ 3 sigma)
   * - base: the sixth round, drawn (base_*)
     - 2.4 (MPN)
     - 0.916
     - sixth round: 294.2-311.6, 0.077-0.80
     - met (CI run of ede8c48)
   * - vA: the family 1.5 times as wide at L=3 (MT W=10.5, MPD W=13.5); MQRH W=0.84 (vA_*)
     - 37.0 (MPN); MCB 52.7
     - not run
     - not run
     - not run
   * - vB: the family at L=2; MQRH W=0.84 (vB_*)
     - 34.9 (MPN); MCB 53.4
     - not run
     - not run (ready_settled at ss cold 0.695%)
     - not run
   * - vC: the family at L=2 and twice the density (MT W=9.33, MPD W=12); MQRH W=0.84 (vC_*)
     - 50.0 (MCB); MPN 57.1
     - not run
     - not run
     - not run
   * - vD: the family at L=1.5 (twice the density); MQRH W=0.84 (vD_*)
     - 50.8 (MCB); MPN 56.2, MIN 62.9
     - not run
     - not run
     - not run
   * - vE: vD with RB L=39.5 (vE_*)
     - 56.2 (MPN); MCB 57.2, MIN 57.6
     - 0.947
     - 294.3-295.8, 0.028-0.44
     - 1.05% (1.0266-1.0898: on the bound)
   * - vS1: the family at L=1.25; RB L=39.5 (vS1_*)
     - 56.6 (MCB); MPN 68.6
     - 0.951
     - not run
     - 1.21% (1.0223-1.0948: misses)
   * - vH: vC with RB L=39.5 (vH_*)
     - 56.4 (MCB); MPN 57.1
     - 0.948
     - not run
     - 0.83% (1.0327-1.0826)
   * - vG: the family at L=2; the quad, its replica halves and dummies at W=3.75 L=4 (W/L 3.75); MQRH W=0.84 (vG_*)
     - 50.0 (MCB); MPN 75.0
     - 0.951
     - not run
     - not run
   * - vG1, the candidate: vG with RB L=39.5 (vG1_*)
     - 56.4 (MCB); MIN 56.5, MPN 75.0; ss hot res low 78.2 (the sinks)
     - 0.951 (ss cold 0.961, ss hot 0.965)
     - 294.1-295.9, 0.050-0.50
     - 0.85% (1.0323-1.0832)

Other runs on the same resized netlists:

- rail_junctions_asleep at sf cold with MQRH W=0.84: 23.2 mV on vA, vB, vE and vG1 (switching 260.0-261.8 mV): QSR
  now follows VDDA down.
- steer_law_corners at ss cold (the macro configuration's steer bench): vE 0.229% of the slope (slope 3.44e-5),
  vG1 0.204% (3.73e-5: the W/L 3.75 quad gives 9% more full scale at Y = +200 mV than W/L 3).
- vG1: ready_settled at ss cold 0.602% (four phases; vG1_wakeup_ss); at sf cold, six seeds, 293.9-301.7 ns and
  0.054-0.49% FS (vG1_wp3_sf6); at ff hot, four seeds, 290.2-291.4 ns and 0.0034-0.036% (vG1_wp3_ff4b, after the
  nodeset below).
- Denser still at L=1.5 (MT W=8.75, MPD W=11.25) and at L=1.25 (W kept): column_startup 0.953 and 0.951 (copies of
  vE's run folder with the sizes edited). Density buys little there: a good part of the deficit is PBIAS's.
- The trickle header twice as wide (stailgm_header's MT, two 7 um fingers), on vE's and vH's sizes: VDDA sags 60 mV
  (to 1.554 V) and column_startup reads 0.983 (copies of the run folders). With it the wake per part at ss cold read
  0.050-0.50% on vG1's sizes (vG2_wp3_ss6) and 0.061-0.63% on vH's (vH2_wp3_ss6), the macro's inrush at ss cold
  0.79-0.81 mA (0.71 without). Not taken: the header is drawn, and its inrush at EN in the column (eight at once,
  ff hot) was not run.
- vG1's first ff hot run (vG1_wp3_ff4): sample 3's on-state operating point fell to gmin stepping and left the
  sequencer out of its done state, so no figure. The nodesets on QS and QSR were {vdd-0.33}: 1.65 V at 1.98 V,
  where QS sits at 1.08 V with the W/L 3.75 quad (1.21-1.23 V at ss cold). At a fixed 1.2 V that point and the six
  ss cold points reach the done state by Newton (the operating points alone, copies of the run folders). Taken
  (benches/mirror_nodeset.spice).

Design failures: the family 1.5 times as dense (vA, vB) leaves MT and MPN 35-37 mV; twice as dense they saturate,
and MCB's share of the cascode budget falls to 50 mV (vC, vD, vG) until RB is 1 um shorter; L=1.25 (vS1) breaks
IP/(3 IT)'s matching and L=1.5 (vE) leaves it on the bound; W wider at L=2 (vH) saturates MT and MPN but reads
column_startup 0.948, where the W/L 3.75 quad's QS, about 40 mV lower, gives 0.951.

Taken (vG1; commit 909de3a): MT, MPN and the tail dummies MDT at W=7 L=2; MPD and MPDF at W=9 L=2 (MPYF stays at L=3
with MPNF, the NBIAS slices' own family); the quad halves, the replica halves and their dummies at W=3.75 L=4; MQRH
W=0.84 L=4; RB L=39.5; the QS and QSR nodesets at 1.2 V. Drawn: layout/stailgm_steer.tcl (the block is 17 um
narrower), stailgm_localbias.tcl (MPD's row on its own L, MPYF's and MPNF's on theirs), stailgm_casbias.tcl (RB's
left end kept; its VDDA port stays at x = 44.41, where the cell's via stack clears CFD's plate, capm.11) and
stailgm_cell.tcl: the Y side sits 5 um further left so that its TA3 drop again shares the core's via2, the outline
stays 301.5 x 204 um (the width is now at least that), and the gap's verticals are placed from the local bias's left
edge, where they were. Magic DRC clean, LVS matched (the Y side 23 devices), the LEF check passed
(``signoff run signoff/stailgm_steer.toml --only drc,lvs,lef``).

The full run (``signoff run signoff/stailgm.toml -j 4`` on 909de3a, 33.2 minutes, schematic blocks with the core and
the drawn Y side extracted; the drawn block draws other parts than the resized netlists): every gating row of the
specification and of the project is met (the stretch rows wakeup_stretch, 290.1-319.5 ns against 200, and
offset_mismatch miss; they gate nothing). The wake: wakeup 290.1-319.5 ns, ready_settled 0.0091-0.589% FS (ss cold
the worst; 1.037% before), wakeup_mismatch 294.1-296.0 ns and ready_mismatch 0.049-0.485% at ss cold (six seeds),
rewake_ready 0.0066-0.403%, rewake_short_ready 0.104%, inrush_peak 0.71-1.34 mA. The lost rows:
rail_junctions_asleep 18.3-77.5 mV (ss hot the worst, 23.2 mV at sf cold; 105.1 before), headroom 79.4-107.4 mV
over the five corners (MCB the worst at the cold corners). The static law: steer_law_corners 0.10-0.43% of the
slope, IP/(3 IT) 1.052-1.060 (ratio_mismatch_tt 1.050-1.062, ratio_mismatch_sf_cold 1.047-1.061), linearity
0.39-0.60% FS, bandwidth 35.7-53.6 MHz, model_agreement -0.04 to 0.53%, active_current 324.6 uA at tt (322.3 in the
sixth round, 290.9 before the replica leg was drawn twice). The two pending rows wakeup_mismatch and ready_mismatch
failed as met and are removed. On the same build (``signoff sim``): at sf cold, six seeds, 293.7-295.7 ns and
0.022-0.50% FS; at ff hot, four seeds, 290.2-291.4 ns and 0.0042-0.033%; headroom at sf cold res low 56.4 mV (MCB;
MPN 75.0) and at ss hot res low 78.2 mV (stailgm_res's bench), at fs cold 110.6 and fs hot 76.4 mV (stailgm_fs's);
steer_law on the drawn cell extracted (stailgm_steer's bench, its five corners) 0.099-0.268% of the slope.

What the run did not pass, all in the planted faults (the specification's rows all met):

- mirror_hold_vss is no longer caught: rewake_short_ready reads 0.232% FS with the slip against 0.104% without
  (limit 1; 1.04% against 0.49% when it was planted). The mirror gates held at VSS matter only while VDDA is still
  up early in a sleep, and the bias lines now settle the disturbance by READY. On the same slip in a scratch copy the
  first wake's rows read as without it (ff hot 1.341 mA inrush, ss cold 0.589% from READY; fmh_wakeup), and the
  short re-wake at tt, sf cold, ss hot and ff hot 0.0037-0.058% (fmh_rewake_short).
- b_tail_fingers_model: with the slip the model's characterisation stops at ff hot on its own check of the ELTP
  block's law (0.52% of full scale at 5.84 uA, at most 0.5%), so model_multiply gives no figure to fail.
- startup_gate_vdd: with the slip the injector deck's operating point at sf cold falls to gmin stepping and leaves
  the sequencer out of its done state (with the QS nodesets at 1.2 V or at {vdd-0.33} alike; with itl1=20000 it had
  not converged after 500 s), so startup_injector_on gives no figure.
- Not a fault: the stretch row offset_after_trim has no figure for seed 27 at tt (its condition 4's operating point
  out of the done state).

The faults stand in signoff/pending with these causes (under keys stailgm:faults:NAME; no run has read that file
yet: ``signoff run signoff/stailgm.toml --only faults`` reruns the rows first and was stopped after 15 minutes). The column (``signoff run signoff/stailgm_column.toml -j 4``
on 909de3a's circuits with these notes' pending file, 26.9 minutes, SIGNOFF PASS): column_wakeup_mismatch
296.2-321.3 ns and column_ready_mismatch 0.53-0.99% FS at ss cold (three seeds; 466.6-550.2 ns and 2.82-9.01%
before), every sample within its limit but the worst at 0.99%; column_wakeup 295.3-315.1 ns, column_rewake_ready
0.011-0.27%, column_inrush_peak 3.68-9.19 mA (ff hot the most, against 10), column_startup 0.951-1.0 (sf cold the
least, against 0.95; main read 0.957), column_headroom 80.2-110.0 mV, column_stability 72.0-75.0 deg (its ff hot
operating point still by ngspice's transient fallback, as in the sixth round), column_bandwidth 35.3-52.6 MHz,
column_linearity 0.38-0.60% FS. stailgm_res and stailgm_fs, run whole on the same build (``signoff run ... -j 2``
each): SIGNOFF PASS, 3.3 and 5.2 minutes. stailgm_steer: its DRC, LVS and LEF checks and its steer bench (above)
were run, not the configuration whole; stailgm_core (its block unchanged) was not run.

What to try next: margin for the column's READY per part and for column_startup, both under 1% of their bounds:
the trickle header that carries the FAST-state load (0.983 above), with its inrush at EN in the column run at ff
hot; then the three faults: a re-wake row that reads the mirror gates' slip (or a slip that this asleep state is
sensitive to), nodesets that hold the injector deck's operating point with the injector left on, and the model
characterisation's law check at ff hot with the B tails' slip.

The planted faults on the drawn cell, seventh round
---------------------------------------------------

The three faults the round lost on the earlier arrangement, and tail_holds_off, read again on this revision (0bd7a32,
the drawn cell extracted in the macro): each patch applied to a scratch copy of the build, its build command run, then
``signoff sim`` of the named row's bench (run folders in brackets, not kept).

- tail_holds_off was a schematic-only slip (the six tail holds' gates on VSS), which the macro no longer simulates.
  In layout/stailgm_sleep.tcl the NMOS gates share one m1 SLEEP bar, so a gate on VSS is no simple slip there; the
  patch now puts the holds' held-node strip on VSS in both views (the drain's label copied from the other strip in
  the schematic, the row table's entry in the script), so they hold nothing, and keeps the held nodes' m2 strips at
  their length to the cell's bottom edge. Built with ``make xschem layout``: Magic DRC clean on the sleep block and
  the cell, the merged netlist built through signoff's match (TA1-TB3 each lose the hold and nothing else).
  rewake_short_ready at ss cold 14.12% FS with the slip (wake-up 379.8 ns) against 0.371% without (296.0 ns)
  (tho_rs_ss, base_rs_ss).
- mirror_hold_vss is caught again on the drawn cell: rewake_short_ready at ss cold 1.044% FS with the slip against
  0.371% without (mhv_rs_ss); rewake_ready over the five corners 0.070-1.044% with it (ss cold after 60 ns asleep
  the worst, wake-up 322.3 ns) against 0.070-0.771% without (ss cold after EN dropped mid-wake) (mhv_rw, base_rw).
  The catch is thin: 4% over the limit.
- startup_gate_vdd: the injector bench's operating point converges by Newton at all five corners with and without the
  slip (no gmin stepping in any run.log; 43-75 iterations, from a copy of each run folder with ``rusage totiter``).
  startup_injector_on reads 80.96, 81.64, 83.07, 79.37 and 79.82% with the slip at tt, ss cold, sf cold, ss hot and
  ff hot, and 2.5e-6, 1.9e-7, 9.0e-7, 4.3e-5 and 1.1e-4% without (sgv_inj, base_inj). The sf cold miss was on the
  earlier arrangement (schematic blocks around the extracted core and Y side), whose injector deck took the fixed QS,
  QSR (1.2 V) and VDDA nodesets of benches/mirror_nodeset.spice; since the drawn cell (3025b50) the deck takes only
  the follower and limiter nodesets. With the slip at sf cold QS sits at 1.427 V (1.264 V without), PCORE at 0.071 V
  (0.413 V), PBIAS at 0.134 V (0.312 V). Those fixed nodesets put back still converge by Newton on the drawn cell at
  sf cold (72 iterations with the slip and without), so the earlier miss is not reproduced here; its build is not
  in the repository. The bench is unchanged. The same five corners each way converge on round7's dc76bbc.
- b_tail_fingers_model: with the slip model_multiply reads 44.71% FS at tt, 38.64 at ss cold, 36.51 at sf cold and
  47.49 at ss hot (0.431, 0.453, 0.455 and 0.439% without); at ff hot the characterisation stops on its check of the
  ELTP block's law, 0.52% of full scale at 5.84 uA against at most 0.5%; without the slip it finishes there at 0.359%
  (btf_model, base_model). The law does not move: its largest residual at ff hot is 19.1 nA with the slip and
  without, since the ELTP deck drives the tails from its own sinks. The full scale it is judged against, the macro's
  I(DP) - I(DN) at X = Y = +FS from the steering block, falls from 4.579 to 3.404 uA with cell B's sinks at 24
  fingers, so the same residual reads 0.417% without and 0.561% with. A crash is no catch, so the fault stands in
  signoff/pending. For model_multiply to read it at ff hot the characterisation must finish there: a law fitted
  within 17.0 nA at ff hot (11% closer than now), or its residual judged against a scale that the Y side does not
  set; the bound itself is not eased for a fault.

The seventh round on the drawn cell, and the PBIAS diode at four units
----------------------------------------------------------------------

The branch that held the seventh round was not kept. Its record (above) names every change, and this revision
re-applies them on the drawn cell: the sixth round's revert reverted (the quad at W=3.75 with four fingers a half,
the replica leg drawn twice, FAST's end at edge 8, the NBIAS slices' own gate line), then the seventh round's sizes
in the schematics and the scripts (MT, MPN and MDT at W=7 L=2; MPD and MPDF at W=9 L=2, MPYF and MPNF kept at L=3;
the quad, the replica halves and their dummies at L=4; MQRH W=0.84; the QS and QSR nodesets at 1.2 V). The Y side
keeps its width (the sink array sets it, 176 um) and sits 5 um further left, so that its TA3 drop again meets the
core's; the local bias's MPD row is shorter at L=2; the cell keeps its 301.5 x 204 um outline (at least that, so the
bottom row's zone keeps its place), the gap's verticals are placed from the local bias's left edge where the sixth
round had them, and OUTP and OUTN leave the channel 2.45 um right of the gap's last vertical. Magic DRC clean, LVS
matched and the LEF check passed (``signoff run signoff/stailgm_steer.toml --only drc,lvs,lef`` and the same on
stailgm_cell.toml).

On the drawn cell extracted (``signoff sim``, wakeup_phase3, six seeds; run folders in a scratch area, not kept):

- ss cold: wake-up 295.2-324.9 ns (all within 500; 395.8-499.5 before the round), READY's error 0.074-1.132% FS, one
  sample over 1% (4.93% at worst before);
- sf cold: 296.0-324.2 ns and 0.218-1.102%, one over;
- the headroom bench at sf cold res low (stailgm_res's) 52.1 mV (the cascode bias's sink MCB; the mirror devices
  60.6), and the junctions bench at sf cold 14.0 mV asleep and 160.8 mV switching.

What sets READY's error, from copies of the worst run folder with more nodes written (sample 2 at ss cold):

- the clamp releases at edge 14, 40 ns before READY; the output then settles in two parts, 8% to about 1.2% within 10
  ns, then a slower part with a hump about 30 ns after the release (1.47% at READY - 10 ns, 1.13% at READY);
- every sample carries a common part that decays with about 55 ns: at READY PBIAS's VSG is 0.11-0.12 mV under its
  final value and NBIAS 0.11-0.14 mV under, in the nominal part as in sample 2 (0.49% FS of READY's error in the
  nominal part). The bias core (NCORE, PCORE) is settled to 0.01 mV there, and VDDA to 0.05 mV: the slow part is the
  PBIAS diode's own settling after the slices let go at edge 8, on MPD's gm against the line's gates;
- the cascode line VCAS is kicked about 5 mV at the release and recovers over 40-60 ns.

Attempts, each on copies of the run folders (the cell's netlist edited alike) unless named:

- MPI (MPD's drain to PBIAS, nfet W=2 L=0.5, about 8 kOhm at ss cold) four times as wide, and as nfet_01v8_lvt: the
  nominal part reads 0.488 and 0.491% at READY against 0.490%: the switch does not set the line's settling.
- The release at edge 12 or 13 (scratch copies of the build with the sequencer resynthesised): ss cold 0.135-0.961%
  and 0.090-1.006%. The sequencer's new kit cells draw other mismatch values, so the samples are other parts; in one
  part an early release leaves a slow negative tail (-14% for 20 ns after a release at edge 12, -0.98% at READY;
  VCAS kicked 60 mV by the mirrors' recovery from FAST's end, which edge 14 lets settle while clamped). Not taken.
- The PBIAS diode at three and at four units (MPD mult=3 and 4 with IB's sink MIB1 at three and four units, so IP/IB
  keeps MT's ratio to MPD): sample 2 at ss cold 0.86 and 0.73%, sf cold 0.85 and 0.74% (1.13 and 1.10% at two
  units); the nominal part's PBIAS VSG at READY 0.04 mV and NBIAS 0.03 mV (0.11 and 0.11 at two), READY's error
  0.29%. Taken at four units (MPD, MIB1-MIB8, MPI W=4; the local bias redrawn with four MPD units at the PBIAS row's
  centre, DRC, LVS and LEF passed). Cost: IB is 32 uA a cell (active_current 316.4 uA a cell in the column at tt).
- The cascode bias at twice its current (MCB and MCD twice, RB half as long) on the four-unit circuit: sample 2 at ss
  cold 0.92% against 0.76%: the faster VCAS kicks harder at the release. Not taken.

With four units, on the build (``signoff sim``): ss cold 295.5-305.4 ns and 0.102-0.760% FS; sf cold 296.2-308.4 ns
and 0.072-0.771%; ff hot (four seeds) 296.6-302.2 ns and 0.112-0.572%; the column at ss cold (three seeds) 297.6-320.2
ns and 0.561-0.952%. The full runs of the macro's and the column's configurations on this circuit (``signoff run -j
3`` each, side by side): every row of the specification and of the project met but column_crosstalk (1.14% tt, 1.23%
ff hot), with the stale pending rows of the wake per part now failing as met. Two figures were thin:

- column_startup 0.951 at sf cold (limit 0.95): with EN high and no clock after a ramp the cell runs on the trickle
  header alone with FAST on, and VDDA sags. The trickle header at two 7 um fingers (stailgm_header, a copy of the run
  folder first) reads 0.984; taken, drawn (layout/stailgm_header.tcl, the generator's two fingers with their gate
  pads at top and bottom joined on m3). The column's inrush at ff hot 8.90 mA with it against 9.03 without (the peak
  is MH's, 125 ns after EN), the macro's 1.53 mA against 1.36 (limit 2).
- column_ready_mismatch 0.952% (margin 5%): the same release transient in every tap alike. Not mended.

The planted faults on this circuit: in the full macro run (before the trickle header's second finger and RB at
38.8) tail_holds_off in both views was caught and mirror_hold_vss was not: the slip read rewake_short_ready 0.93% FS
at ss cold against 0.17% without it, five times the error but inside the row's 1%. On the final circuit (copies of
the build with each patch applied, ``make xschem layout``, ``signoff sim`` of rewake_short at ss cold):
mirror_hold_vss 1.264% against 0.202% without, tail_holds_off 14.84%: both caught, mirror_hold_vss with 26% to
spare. b_tail_fingers_model: the law's residual does not move with the slip (19.1 nA at ff hot), so the law is
fitted closer: each ELTP coefficient's law in the tail current takes an it^3 term (six terms, the Verilog-A
model's law function with them), and on the CI run's records of 9687e71 the residual at ff hot is 1.65 nA with the
slip and without (0.036% and 0.049% of the full scales). ``signoff sim`` of the model bench at ff hot on the build:
model_agreement -0.066% (0.499% before), model_multiply 0.294% (0.359%); on a copy with the slip the
characterisation finishes and model_multiply reads 56.2% FS: caught, and its pending row removed. At ss cold the
six-term fit lost a rank (the tails there are 0.7-28 uA, and their sixth powers in the raw basis fall under
lstsq's cut-off), so every fit now runs on x over its largest magnitude and takes the coefficients back to x's
scale; the law's residual over the five corners then reads 0.023-0.040% of full scale (1.1-3.0 nA).

column_crosstalk on the seventh round: what the outputs' capacitance is made of (not mended)
-------------------------------------------------------------------------------------------

column_crosstalk reads 1.14% at tt and 1.23% at ff hot in the CI run of 5ed4622 (limit 1). Copies of that run's ff
hot folder with the cell's wiring couplings on OUTP and OUTN edited (every cell alike, since the column's eight cells
share one subcircuit):

.. list-table::
   :header-rows: 1

   * - copy
     - column_crosstalk at ff hot (% of the victim's FS)
   * - as run
     - 1.23
   * - every wiring capacitance on OUTP and OUTN removed
     - 0.42
   * - their 6.8 fF to each other removed
     - 1.03
   * - their 10.7 fF to VSS removed
     - 1.09
   * - to the mirrors' inner nodes (cascode sources) removed
     - 1.13
   * - to CLAMP and CLAMP_B removed
     - 1.13
   * - to VCAS removed
     - 1.15
   * - 20 fF more on each output (the revision before's copy)
     - 1.54

The wiring carries two thirds of the figure, and the outputs' coupling to each other the largest share: the
aggressor's step moves the two buses in opposite directions, so that capacitance sees twice the swing. The clamp
block alone holds 3.4 fF of it (its switches' source and drain strips face each other; the steer configuration's
extraction of stailgm_clamp), and each mirror block's own OUT wiring is about 21 fF (to its inner nodes a and b, VSS,
VDDA and VCAS). Moving OUTN's channel track two rows further from OUTP's (a scratch copy of the build, extracted)
changed their coupling from 6.75 to 6.43 fF only: the channel is not where it is. An estimate, not drawn: the clamp's
two switches at half their width (W=2.5, m=2, their junctions halved and half the clamp block's 3.4 fF between the
outputs taken off, in a copy of the CI run of 897af07's ff hot folder) reads 1.12%: the clamp alone does not bring
the row under 1%. What is left to try: the clamp smaller and drawn with its two nets apart together with the
mirror's output wiring redrawn, or a lower-impedance summing node.


The supply monitor at the start of a wake: a start-up race (rows ready_cycles and vdd_ok_wake)
---------------------------------------------------------------------------------------------

Failed (``signoff sim`` of the wakeup bench on d49d7b5, the drawn cell extracted, the monitor a schematic): 18 CLK
rises from EN to READY at ss hot and 17 at sf cold, against the specification's 16; VDD_OK at 0 V for a few ns
after EN there (0.02 and -0.11% of VDD_LOGIC at its lowest), with VDD = VDD_LOGIC; 16 and 99.8% at tt. The count
restarted and READY came 346.4 ns after EN at ss hot and 336.3 ns at sf cold. The column at ss hot (column_wakeup):
17 rises, VDD_OK down to 0.1%, 317.5 ns. No row had counted the rises or watched VDD_OK after EN; the wakeup row had
room for two lost cycles.

Cause: asleep, both dividers were open at their foot, so VA sat at VDD and VB at VDD_LOGIC. At EN the two inputs
fell together and the tail's current split into both halves. M2's half pulled OK, a small node, down before the
mirror's diode D1 (about 40 fF, from about 1.25 V asleep to 0.63 V) was low enough for MP2 to hold it: a start-up
race, not a threshold error. The block alone (benches/monitor.sp run on a copy of d49d7b5): OK dipped 49-64% of
VDD_LOGIC at each of the five corners, and the buffer passed the dip on at sf cold and ss hot. Scratch runs of the
block with its buffer and the sequencer's and2 (EN through 1 kOhm into 60 fF) passed it on at fs cold and at sf
1.62 V 85 C too, and in 54 of 80 mismatch samples (16 each at ss hot, sf 85 C, sf cold, fs cold and ss cold: 12, 14,
13, 12, 3). 3 fF more on OK kept the buffer from passing it at those five corners, nominal parts: the race was won or
lost by a few fF.

Fix: the order in which the inputs come up. The VDD_LOGIC divider is switched at its top (MSB, pfet_01v8_hvt W=2,
gate ENB from a two-device inverter MPI, MNI) and goes straight to VSS, so VB rests at VSS asleep; CVB (MIM 4 x 4 um,
34 fF) gives VB a 6-8 ns rise against VA's 2 ns. At a wake the whole tail runs through M1 first, D1 is down within
9-17 ns, and only then does M2 take its share. The output, its polarity, its asleep hold (MPOK), the pair, the
mirror, the tail and the buffer are as before. In the scratch runs OK no longer dips below its settled level at
eight corners, nor in any of 80 mismatch samples; the dip went with CVB at 3 x 3 um (0.35 V at 1 x 1 and 0.15 V at
2 x 2 at ss hot), so 4 x 4 has about twice the capacitance that it needs.

Not taken: a capacitor from OK to VDD_LOGIC (about 50 fF cleared the four failing corners in a trial): it slows the
response to a low VDD awake by the same ratio and leaves the race to a ratio of capacitances. The output on the
pair's other side (low while VDD is good, with an inverter after it): its good level is the tail's, 0.3-0.45 V, at
the buffer's input. A three times larger tail: more current for a smaller effect than CVB.

Failures of the first cut, fixed:

- MSB at regular VT (pfet_01v8 W=2 L=0.15) leaked 80 nA into the divider asleep at ff hot (VB 18 mV); the hvt
  device leaks 0.05 nA. The block asleep: 0.020-0.28 nA over the corners (make monitor; 0.018-0.29 nA before).
- With the switch's drop at the top RB1 had to be shorter. At 223.2 um the threshold read 0.0-0.13% under the old
  one (make monitor) and, on the 10 us supply ramp at ss cold, READY came one edge sooner (10.092 us against 10.112):
  supply_ramp_ready 0.728% FS against 0.332%. At 222.8 um the threshold reads 97.09-97.32% of VDD_LOGIC over the
  five corners (97.01-97.30% before) and the ramp 0.320% (``signoff sim``, ss cold). That row moves by a whole clock
  edge for 0.1% of threshold at ss cold: its margin there is the threshold's, not the output's.
- The new node ENB had no nodeset: in the clean-clone CI run of bdcc0e9 two of offset_trim's 30 samples (2 and 25)
  missed Newton at 1.62 V, fell to gmin stepping and left the sequencer out of its done state (the stretch rows
  offset_after_trim and offset_after_trim_fixed then had no figure); copies of those two run folders with ENB set
  converge by Newton (1.32 and 3.28% FS). A nodeset on PB as well (VDD_LOGIC - 10 mV, in 7f3b3b3) sent other samples
  there (in the CI run of 326fe04, whose wake gate draws other parts: plane at sf cold sample 2, READY low; offset_trim
  sample 25 at 0 C in a copy): without it both converge by Newton. seq/done_nodeset.py now sets ENB, VB at 0.487
  VDD_LOGIC and the bias block's wake lines at the wake gate, not PB.

- The start-up row's ramps (EN high over a supply ramp from 0 V, CLK low: design review R20) leave the sequencer's
  flops unreset, in whatever state they power up in; the reference must start in any of them. In the clean-clone CI
  run of 7f3b3b3 they powered up with FASTC's end unset and FAST's set (FASTC on, FAST off: a state no count
  reaches, since FASTC ends at edge 4 and FAST at 8), and at ss cold the 10 us ramp ended with the reference at
  12.74 times its on-state value and the injector at 100% (row startup). In that state MNCF joins the copy's line NCF
  to NCORE while the copy is off and NCF held at VSS (MNCO), and the copy's eight diode units load NCORE: with NCF
  forced in a copy of the run (FASTC at VDD_LOGIC, FAST at 0 V) NCORE stays at 45 mV; with MNCO's hold cut it reaches
  0.61 V with the injector still on. The other three states start (NCORE 0.720 V, SUG 5 mV). Fixed in the wake gate:
  FASTC is FASTC and FAST (and3_1, or3_1 for FASTC_B), so that state reaches the bias block as its done state (NCORE
  0.720 V, SUG 5 mV in the same forced copy; the startup bench at ss cold 0.99999-1). The earlier runs powered up in
  the done state: the row had held by the order of numerical noise, which the monitor's nodesets changed. On the
  final netlist (copies of the CI run of a55789d's start-up folders, FASTC and FAST forced to each of their four
  states over the 10 us and the 1 ms ramp) the reference ends at 0.99999-1 of its on-state value and the injector
  under 0.0002% at each of the five corners in every state.

After the fix (``signoff sim``, the drawn cell extracted; RB1 at 223.2 um in these runs, the CI run the README names
has 222.8):

.. list-table::
   :header-rows: 1

   * - run
     - before (d49d7b5)
     - after
   * - wakeup, ss hot: t_wake / READY after EN / CLK rises / VDD_OK lowest
     - 321.4 ns / 346.4 ns / 18 / 0.02%
     - 296.4 ns / 321.4 ns / 16 / 99.77%
   * - wakeup, sf cold
     - 310.7 ns / 336.3 ns / 17 / -0.11%
     - 296.0 ns / 321.3 ns / 16 / 99.69%
   * - wakeup, sf cold: READY's error
     - 0.402% FS
     - 0.684% FS (READY one cycle sooner)
   * - wakeup, tt / ss cold / ff hot: CLK rises
     - 16 (tt)
     - 16 / 16 / 16
   * - column_wakeup, ss hot: t_wake / CLK rises / VDD_OK lowest
     - 317.5 ns / 17 / 0.10%
     - 297.6 ns / 16 / 99.77%
   * - wakeup_phase3 per part, ss cold, 6 seeds: t_wake / READY's error / CLK rises
     - (CI run of 5ed4622) 295.5-306.1 ns / 0.099-0.758%
     - 296.1-302.8 ns / 0.154-0.481% / 16
   * - make ready-mismatch, sf cold and ff hot, 4 seeds each
     - 295.9-309.7 and 296.7-302.2 ns; 0.154-0.781 and 0.112-0.547%
     - 295.9-307.8 and 296.8-300.5 ns; 0.208-0.502 and 0.117-0.377%; 16 rises
   * - rewake, ss cold: CLK rises and VDD_OK lowest, each full wake
     - not counted
     - 16; 99.74%

The block alone (make monitor, RB1 222.8 um, five corners): threshold 97.09-97.32% of VDD_LOGIC; 7.9-13.6 uA awake
(10.9 uA at tt, 6.8 of it from VDD_LOGIC); 0.020-0.28 nA asleep; VDD_OK falls 15.7-31.7 ns after VDD steps to 95% of
VDD_LOGIC awake and 7.3-15.6 ns after a step to 90%; a wake begun with VDD at 96% or 90% of VDD_LOGIC is held
45.4-81.0 ns or 21.4-35.4 ns after EN (before the fix 7.8-17.9 ns, which was the race itself); OK's dip at a wake 0.
A wake begun with VDD under its range is thus let go for up to 81 ns: SLEEP falls, the trickle header turns on and
the count may reach PWR's edge 4 before the monitor holds it; READY needs 16 edges and stays low.

In the clean-clone CI run of a55789d (the README's; its wake gate and nodesets as above, so a new draw of parts)
every row is met but column_crosstalk (pending before this revision): 16 CLK rises and VDD_OK at 99.69-99.81% of
VDD_LOGIC in every wake row; per part at ss cold 295.3-312.2 ns and 0.055-0.694% FS (macro, six seeds) and
297.8-313.8 ns and 0.509-0.784% (column, three seeds). ``make ready-mismatch`` on a55789d: sf cold 296.4-314.2 ns and
0.031-0.791%, ff hot 296.7-299.7 ns and 0.119-0.176%.

The column at the four EN phases (``make column-wake-phases`` on a55789d; not fixed). Every phase and corner reads
16 CLK rises and a wake within 315.3 ns, but READY's error misses 1% at phases 1 and 2 at the cold corners: 0.886
and 1.387% FS at ss cold, 0.697 and 1.004% at sf cold (0.417 and 0.368% at phase 3, which CI runs). Phases 1 and 2
release the count soonest after EN (EN 10 and 5 ns before a CLK rise), so READY comes 15 ns sooner (306.5 ns after
EN at phase 2 against 321.5 at phase 3) while the column is still settling: at ss cold phase 2 the worst tap leaves
the 1% band 315.3 ns after EN, 9 ns after READY. The macro alone reads its worst phase at 0.74% (row ready_settled,
all four phases). At ss cold phase 2 the column read 1.368% before the monitor's mend too (d49d7b5, 16 rises); at
sf cold the restart had given it a cycle more (0.445% at 17 rises). Open as column_ready_phases on the pending list.
What it needs is a column that settles about 10 ns sooner at the cold corners (the count cannot grow: READY is on
the specification's 16th cycle); not tried here.

READY's error per part at EN phase 2 (found at review; not fixed). The macro's four phases read READY's error at
ss cold 0.47 / 0.74 / 0.23 / 0.32% FS (CI run of a55789d's wakeup folder, each phase's record measured alone): phase
3, which the per-part row ready_mismatch ran, is the mildest, phase 2 the worst. The same six seeds at phase 2
(``signoff sim`` of 4270ea5, bench wakeup_phase2): 0.546 / 1.348 / 0.920 / 0.600 / 0.472 / 0.419%, sample 2 over the
limit; at sf cold (four seeds) 0.423 / 1.304 / 0.907 / 0.557%, at ff hot 0.13-0.19%. In sample 2 at ss cold the
output leaves the 1% band 313.3 ns after EN and READY rises at 306.5 ns: the same wake as the column's at phase 2,
on one cell. ready_mismatch now runs phase 2 (its own bench, wakeup_phase2; wakeup_mismatch stays at phase 3, where
the wake-up is latest) and stands on the pending list. The row had been met at phase 3 in every run since the
seventh round; the phase was chosen for the wake-up time and taken for READY's error too.

The clean-clone CI run of d41dd08 (the README's, with ready_mismatch at phase 2): exit 0, stailgm OPEN on
ready_mismatch (1.348% at ss cold, sample 2) and stailgm_column OPEN on column_crosstalk. Its values.csv equals
a55789d's but for ready_mismatch and column_startup at ss cold, which read 0.9859-1 there and 0.9994-1 here on the
same netlist: the column's start-up ramps, like the macro's, leave the flops in whatever state they power up in, and
that state moved between two runs. Both are within 0.95-1.05; which state a run lands in is not controlled.

