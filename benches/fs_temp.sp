stailgm fs_temp: full scale (out at X = Y = +200 mV) at 0, 27, 55 and 85 C, each at VDD = 1.62, 1.8 and 1.98 V
* Twelve operating points of the corner's process in the sequencer's done state, with the reference current (MP1)
* and the transconductance factor gm^2/(2 I) of two reference devices of the bench's own: an X pair device and one
* finger of a quad half at about their currents at tt (python3 -m stailgm_meas.post fs_temp fits the coefficients).
.include benches/fixture.spice
.include build/seq/seq_done.spice
.include benches/mirror_nodeset.spice
.include spice/stailgm.spice
.include spice/stailgm_cell.spice
.include build/seq/stailgm_wake.spice
Vxd xd 0 0.2
Vyd yd 0 0.2
Ven en_s 0 {vdd_logic}
Ren en_s en 1k
Vclk clk_s 0 0
Rclk clk_s clk 1k
xdut vdd vddl 0 xp xn yp yn en clk outp outn ready stailgm
* reference devices, diode-connected, apart from the macro: the pairs' nfet_01v8_lvt W=12 L=11 at 12 uA and a
* quad finger pfet_01v8_lvt W=5 L=4 at 3 uA, its body at its source as the quad's
Vref_n rn_s 0 {vdd}
Iref_n rn_s rn 12u
Xrefn rn rn 0 0 sky130_fd_pr__nfet_01v8_lvt L=11 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
Vref_p rp_s 0 {vdd}
Xrefp rp rp rp_s rp_s sky130_fd_pr__pfet_01v8_lvt L=4 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Iref_p rp 0 3u
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all @m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id] @m.xrefn.msky130_fd_pr__nfet_01v8_lvt[gm]
+ @m.xrefp.msky130_fd_pr__pfet_01v8_lvt[gm]
set temp_list = ( )
set vdd_list = ( )
set fs_list = ( )
set iref_list = ( )
set beta_n_list = ( )
set beta_p_list = ( )
foreach supply 1.62 1.8 1.98
  alterparam vdd = $supply
  alterparam vdd_logic = $supply
  reset
  foreach celsius 0 27 55 85
    * after the reset too, which brings back the deck's .temp
    option temp=$celsius
    op
    if abs(v(vsup) - $supply) > 1e-6 | abs(v(vlogic) - $supply) > 1e-6
      echo "Error: the supplies are not at $supply V"
    end
    if v(ready) < 0.95*v(vlogic)
      echo "Error: READY is low in the operating point at $supply V $celsius C: the sequencer is not in its done state"
    end
    if v(xdut.fast_b) < 0.95*v(vlogic) | v(xdut.clamp_b) < 0.95*v(vlogic)
      echo "Error: FAST or the output clamp is on in the operating point at $supply V $celsius C"
    end
    let fs = i(vmp) - i(vmn)
    if fs <= 0
      echo "Error: full scale is not positive at $supply V $celsius C: the output is inverted or dead"
    end
    let iref = abs(@m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id])
    if iref < 1e-6
      echo "Error: no reference current at $supply V $celsius C"
    end
    let beta_n = @m.xrefn.msky130_fd_pr__nfet_01v8_lvt[gm]^2/(2*12e-6)
    let beta_p = @m.xrefp.msky130_fd_pr__pfet_01v8_lvt[gm]^2/(2*3e-6)
    set temp_list = ( $temp_list $celsius )
    set vdd_list = ( $vdd_list $supply )
    set fs_list = ( $fs_list "$&fs" )
    set iref_list = ( $iref_list "$&iref" )
    set beta_n_list = ( $beta_n_list "$&beta_n" )
    set beta_p_list = ( $beta_p_list "$&beta_p" )
  end
end
* one table, temperature as its scale
setplot new
compose temp values $temp_list
compose vdd values $vdd_list
compose fs values $fs_list
compose iref values $iref_list
compose beta_n values $beta_n_list
compose beta_p values $beta_p_list
wrdata fs_temp.txt vdd fs iref beta_n beta_p
.endc
.end
