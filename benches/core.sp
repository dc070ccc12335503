stailgm core: the ELTP core alone, X swept -200..+200 mV, cell A's tails sunk at 40 uA, cell B's unsunk
* Linearity of I(DP) - I(DN) into the output mirrors' input branch; kit sinks and bias stand in for stailgm_steer.
Vdd vdd 0 {vdd}

* Tail bias: 40 uA through a kit resistor, sized from the supply (the macro's reference is supply
* independent), into an nfet diode of the sinks' size.
XRbias vdd nbias 0 sky130_fd_pr__res_high_po_0p69 L={(vdd - 0.69) / 40e-6 / 488}
XMbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=4 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XMSA1 ta1 nbias 0 0 sky130_fd_pr__nfet_01v8 L=4 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XMSA2 ta2 nbias 0 0 sky130_fd_pr__nfet_01v8 L=4 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
* Cell B steered off: 1 MOhm to VSS only defines its tails (about 0.5 uA each, below the 8-12% of IT
* that the quad leaves the weak cell in the macro at Y = +200 mV).
Vmtb1 tb1 rtb1 0
Vmtb2 tb2 rtb2 0
XRTB1 rtb1 0 0 sky130_fd_pr__res_high_po_0p69 L=2157
XRTB2 rtb2 0 0 sky130_fd_pr__res_high_po_0p69 L=2157

* Drain loads: the mirrors' input pfet W=16 L=0.5 nf=2 to VDD, made a diode through the NMOS follower
* as in stailgm_mirror, so DP and DN sit near 1 V as in the macro (a bare pfet diode holds them at
* VDD - 1.2 V: the pairs keep 0.31 V of VDS at tt and 0.09 V at sf cold, in triode). The 0 V sources
* meter the drain currents.
Vmdp vdd sdp 0
Vmdn vdd sdn 0
XMLP dp gp sdp vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMLN dn gn sdn vdd sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMFP vdd dp gp 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMFN vdd dn gn 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=40 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMFSP gp nbias 0 0 sky130_fd_pr__nfet_01v8 L=4 W=15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMFSN gn nbias 0 0 sky130_fd_pr__nfet_01v8 L=4 W=15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16

* X: differential xd about 1.10 V, 1 kOhm source per side.
Vxd xd 0 0
Vxcm xcm 0 1.1
Exp xps xcm xd 0 0.5
Exn xns xcm xd 0 -0.5
Rxp xps xp 1k
Rxn xns xn 1k

xcore xp xn dp dn ta1 ta2 tb1 tb2 0 stailgm_eltp

.control
set num_threads=1
op
let tail_b_ua = 1e6 * (i(Vmtb1) + i(Vmtb2)) / 2
let tail_a_ua = 1e6 * (i(Vmdp) + i(Vmdn)) / 2 - tail_b_ua
let drain_v = v(dp)
echo "core_tail_a_ua = $&tail_a_ua"
echo "core_tail_b_ua = $&tail_b_ua"
echo "core_drain_v = $&drain_v"
dc Vxd -0.2 0.2 0.005
let x = v(xd)
let out = i(Vmdp) - i(Vmdn)
* least-squares line through the sweep; deviation in % of the output at X = +200 mV
let x_mean = mean(x)
let out_mean = mean(out)
let slope = mean((x - x_mean) * (out - out_mean)) / mean((x - x_mean) * (x - x_mean))
let dev = abs(out - out_mean - slope * (x - x_mean))
let last = length(x) - 1
let fs = abs(out[last])
let core_dev_pct_fs = 100 * vecmax(dev) / fs
let core_fs_ua = 1e6 * fs
* a dead core (no tail current, no gain) judges nothing
if core_fs_ua < 5
  echo "Error: the core's output at X = +200 mV is under 5 uA: the core is not biased"
end
echo "core_dev_pct_fs = $&core_dev_pct_fs"
echo "core_fs_ua = $&core_fs_ua"
.endc
.end
