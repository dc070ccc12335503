stailgm column stability: each output mirror loop of cells 1 and 8 broken at its gate line (Middlebrook double injection)
* The column's cells are closed inside stailgm_column_cells, so this bench builds its own column from the same
* blocks: benches/column_open.spice, cells 1 and 8 as stailgm_cell with their loop ports brought out, on the
* column fixture without its instance (build/bench/column_fixture_open.spice), loaded by the buses and the diodes.
* Every cell at X = Y = +200 mV: the P and N loops there run at the largest and smallest mirror currents (the
* macro's bench sweeps X and Y over 0 and +-200 mV; an operating point of this column costs 10-40 s, and a
* condition eight of them, so this bench takes the one point). The other loops stay closed, the broken cell's
* other loop through its 0 V probe.
.include build/bench/column_fixture_open.spice
.include build/seq/seq_done.spice
.include spice/stailgm_cell.spice
.include spice/stailgm_column.spice
.include benches/column_open.spice
.include build/seq/stailgm_wake.spice
* Nodesets on the fast paths' off-state nodes, set by leakage alone (the bias block's P2DF, each cell's IBF line and
* its NBIAS slices' QF: 0.8-1.25 V, 1.0-1.3 V and 0.35-0.58 V over tt, ss cold, sf cold and ss hot): from them
* Newton converges at every corner, without them it missed at ss cold, and each of this deck's nine operating
* points then took the transient op (design notes, the column's operating points).
.nodeset v(xdut.xbias.p2df)={vdd-0.7}
.nodeset v(xdut.ibf1)={vdd-0.6} v(xdut.xcell1.xlb_qf)=0.5
.nodeset v(xdut.ibf2)={vdd-0.6} v(xdut.xcell2.xc.xlb_qf)=0.5
.nodeset v(xdut.ibf3)={vdd-0.6} v(xdut.xcell3.xc.xlb_qf)=0.5
.nodeset v(xdut.ibf4)={vdd-0.6} v(xdut.xcell4.xc.xlb_qf)=0.5
.nodeset v(xdut.ibf5)={vdd-0.6} v(xdut.xcell5.xc.xlb_qf)=0.5
.nodeset v(xdut.ibf6)={vdd-0.6} v(xdut.xcell6.xc.xlb_qf)=0.5
.nodeset v(xdut.ibf7)={vdd-0.6} v(xdut.xcell7.xc.xlb_qf)=0.5
.nodeset v(xdut.ibf8)={vdd-0.6} v(xdut.xcell8.xlb_qf)=0.5
.param vx=0.2 vy=0.2
Vx1d x1d 0 {vx}
Vx2d x2d 0 {vx}
Vx3d x3d 0 {vx}
Vx4d x4d 0 {vx}
Vx5d x5d 0 {vx}
Vx6d x6d 0 {vx}
Vx7d x7d 0 {vx}
Vx8d x8d 0 {vx}
Vy1d y1d 0 {vy}
Vy2d y2d 0 {vy}
Vy3d y3d 0 {vy}
Vy4d y4d 0 {vy}
Vy5d y5d 0 {vy}
Vy6d y6d 0 {vy}
Vy7d y7d 0 {vy}
Vy8d y8d 0 {vy}
Ven en_s 0 {vdd_logic}
Ren en_s en 1k
Vclk clk_s 0 0
Rclk clk_s clk 1k
xdut vdd vddl 0 x1p x1n y1p y1n x2p x2n y2p y2n x3p x3n y3p y3n x4p x4n y4p y4n x5p x5n y5p y5n x6p x6n y6p y6n
+ x7p x7n y7p y7n x8p x8n y8p y8n on1 on2 on3 on4 on5 on6 on7 on8 en clk outp1 outn1 outp2 outn2 outp3 outn3 outp4 outn4 outp5 outn5 outp6 outn6
+ outp7 outn7 outp8 outn8 ready gpf1 gpm1 gnf1 gnm1 gpf8 gpm8 gnf8 gnm8 stailgm_column_open
* nodesets on every follower loop (its input and gate line) from the supply, as benches/column_mirror_nodeset.spice:
* in HSPICE mode each operating point is solved from scratch, and falls back to gmin without them
.nodeset v(xdut.xcell2.xc.dp)={vdd-0.75} v(xdut.xcell2.gp)={vdd-1.18}
.nodeset v(xdut.xcell2.xc.dn)={vdd-0.75} v(xdut.xcell2.gn)={vdd-1.18}
.nodeset v(xdut.xcell3.xc.dp)={vdd-0.75} v(xdut.xcell3.gp)={vdd-1.18}
.nodeset v(xdut.xcell3.xc.dn)={vdd-0.75} v(xdut.xcell3.gn)={vdd-1.18}
.nodeset v(xdut.xcell4.xc.dp)={vdd-0.75} v(xdut.xcell4.gp)={vdd-1.18}
.nodeset v(xdut.xcell4.xc.dn)={vdd-0.75} v(xdut.xcell4.gn)={vdd-1.18}
.nodeset v(xdut.xcell5.xc.dp)={vdd-0.75} v(xdut.xcell5.gp)={vdd-1.18}
.nodeset v(xdut.xcell5.xc.dn)={vdd-0.75} v(xdut.xcell5.gn)={vdd-1.18}
.nodeset v(xdut.xcell6.xc.dp)={vdd-0.75} v(xdut.xcell6.gp)={vdd-1.18}
.nodeset v(xdut.xcell6.xc.dn)={vdd-0.75} v(xdut.xcell6.gn)={vdd-1.18}
.nodeset v(xdut.xcell7.xc.dp)={vdd-0.75} v(xdut.xcell7.gp)={vdd-1.18}
.nodeset v(xdut.xcell7.xc.dn)={vdd-0.75} v(xdut.xcell7.gn)={vdd-1.18}
.nodeset v(xdut.xcell1.dp)={vdd-0.75} v(gpf1)={vdd-1.18} v(gpm1)={vdd-1.18}
.nodeset v(xdut.xcell1.dn)={vdd-0.75} v(gnf1)={vdd-1.18} v(gnm1)={vdd-1.18}
.nodeset v(xdut.xcell8.dp)={vdd-0.75} v(gpf8)={vdd-1.18} v(gpm8)={vdd-1.18}
.nodeset v(xdut.xcell8.dn)={vdd-0.75} v(gnf8)={vdd-1.18} v(gnm8)={vdd-1.18}
* probes: voltage in series from the follower output (driver) to the mirror gates (load), current into the gates;
* AC magnitudes set by alter, one injection at a time
Vinjp1 gpm1 gpf1 dc 0 ac 0
Iinjp1 0 gpm1 dc 0 ac 0
Vinjn1 gnm1 gnf1 dc 0 ac 0
Iinjn1 0 gnm1 dc 0 ac 0
Vinjp8 gpm8 gpf8 dc 0 ac 0
Iinjp8 0 gpm8 dc 0 ac 0
Vinjn8 gnm8 gnf8 dc 0 ac 0
Iinjn8 0 gnm8 dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
if v(ready) < 0.95*v(vlogic)
  echo "Error: READY is low in the operating point: the sequencer is not in its done state"
end
if v(xdut.fast_b) < 0.95*v(vlogic) | v(xdut.clamp_b) < 0.95*v(vlogic)
  echo "Error: FAST or the output clamp is on in the operating point: the sequencer is not in its done state"
end
foreach cell 1 8
  foreach side p n
    * voltage injection, then current injection
    alter @vinj{$side}{$cell}[acmag] = 1
    ac dec 20 1k 10g
    let tv = -v(g{$side}f{$cell})/v(g{$side}m{$cell})
    set vplot = $curplot
    alter @vinj{$side}{$cell}[acmag] = 0
    alter @iinj{$side}{$cell}[acmag] = 1
    ac dec 20 1k 10g
    let ti = i(vinj{$side}{$cell})/(1 - i(vinj{$side}{$cell}))
    let t = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
    wrdata stability_cell{$cell}{$side}.txt t
    alter @iinj{$side}{$cell}[acmag] = 0
  end
end
.endc
.end
