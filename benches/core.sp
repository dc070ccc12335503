stailgm core: the drawn ELTP core alone, X swept -200..+200 mV, one cell at the macro's strong-cell tail current, the other off
* Part 1 sets the tail current: the macro's bias, Y steering and output mirrors around one core at X = Y = +200 mV;
* the current metered from its cell B tails (the strong cell at Y = +200 mV) is the figure part 2 copies.
* Part 2 is the core alone: cell B's tails into kit sinks mirrored from a bench diode trimmed to that current,
* cell A's tails into kit nfets held off (no current, no leftover), drains into the output mirrors as in the macro.
.include build/xschem/stailgm_header.spice
.include build/xschem/stailgm_bias.spice
.include build/xschem/stailgm_localbias.spice
.include benches/bias_leaf.spice
.include build/xschem/stailgm_casbias.spice
.include build/xschem/stailgm_steer.spice
.include build/xschem/stailgm_mirror.spice
Vdd vdd 0 {vdd}
Vlogic vlogic 0 {vdd_logic}
* the sequencer's done-state levels at the bias blocks' control pins: header on, fast path off
Vsleep sleep 0 0
Vfast fast 0 0
xhdr vdd vdda sleep sleep stailgm_header
xref vdda vdd 0 sleep vlogic fast vlogic nbias pbias bias_leaf
xcas vcas nbias sleep vlogic vdda vdd 0 stailgm_casbias

* Part 1: X = Y = +200 mV, each side from 1 kOhm about 1.03 V (X) and 0.34 V (Y), the macro's common modes
Vxcm xcm 0 1.03
Vx1p x1ps 0 1.13
Vx1n x1ns 0 0.93
Rx1p x1ps x1p 1k
Rx1n x1ns x1n 1k
Vyp yps 0 0.44
Vyn yns 0 0.24
Ryp yps yp 1k
Ryn yns yn 1k
Vmta1 ta1 sa1 0
Vmta2 ta2 sa2 0
Vmta3 ta3 sa3 0
Vmtb1 tb1 sb1 0
Vmtb2 tb2 sb2 0
Vmtb3 tb3 sb3 0
xcore1 x1p x1n dp1 dn1 ta1 ta2 ta3 tb1 tb2 tb3 0 stailgm_eltp
xsteer yp yn sa1 sa2 sa3 sb1 sb2 sb3 nbias pbias vdda 0 0 stailgm_steer
xmirp1 dp1 outp1 gp1 gp1 vcas nbias vdda vdd 0 stailgm_mirror
xmirn1 dn1 outn1 gn1 gn1 vcas nbias vdda vdd 0 stailgm_mirror
Xcolp1 outp1 outp1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
Xcoln1 outn1 outn1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* Part 2: X differential xd about 1.03 V, 1 kOhm a side
Vxd xd 0 0.2
Exp xps xcm xd 0 0.5
Exn xns xcm xd 0 -0.5
Rxp xps xp 1k
Rxn xns xn 1k
* cell B's sinks as the steering cell's (W=70 L=4 nf=14), mirrored from a bench diode of the same size
Ibias vdd nbb 20u
XMbias nbb nbb 0 0 sky130_fd_pr__nfet_01v8 L=4 W=70 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64
XMSB1 sk1 nbb 0 0 sky130_fd_pr__nfet_01v8 L=4 W=70 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64
XMSB2 sk2 nbb 0 0 sky130_fd_pr__nfet_01v8 L=4 W=70 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64
XMSB3 sk3 nbb 0 0 sky130_fd_pr__nfet_01v8 L=4 W=70 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64
Vmsb1 tb1c sk1 0
Vmsb2 tb2c sk2 0
Vmsb3 tb3c sk3 0
* cell A's tails held at the X common mode: its pairs see VGS = +-100 mV at most and carry nA (metered);
* a tail left to leakage alone makes every sweep point a gmin-stepping solve
Vmoa1 ta1c xcm 0
Vmoa2 ta2c xcm 0
Vmoa3 ta3c xcm 0
* drains into the output mirrors through 0 V meters, the mirrors into column diodes
Vmdp dpm dp 0
Vmdn dnm dn 0
xcore xp xn dp dn ta1c ta2c ta3c tb1c tb2c tb3c 0 stailgm_eltp
xmirp dpm outp gp gp vcas nbias vdda vdd 0 stailgm_mirror
xmirn dnm outn gn gn vcas nbias vdda vdd 0 stailgm_mirror
Xcolp outp outp 0 0 sky130_fd_pr__nfet_01v8 L=1 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
Xcoln outn outn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=32 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* Nodesets on each output mirror's follower loop (the mirror's input and its gate line), from the supply: solved
* from scratch at each sweep point (HSPICE mode), the loop otherwise falls back to gmin stepping
.nodeset v(dp1)={vdd-0.75} v(gp1)={vdd-1.18} v(dn1)={vdd-0.75} v(gn1)={vdd-1.18}
.nodeset v(dpm)={vdd-0.75} v(gp)={vdd-1.18} v(dnm)={vdd-0.75} v(gn)={vdd-1.18}

.control
set num_threads=1
op
let strong = (i(vmtb1) + i(vmtb2) + i(vmtb3)) / 3
let weak = (i(vmta1) + i(vmta2) + i(vmta3)) / 3
if strong < 5e-6
  echo "Error: the steering gives cell B under 5 uA at Y = +200 mV: the bias did not start"
end
* vectors live in their plot: keep the figures as control variables across the trim's operating points
set tail_strong = "$&strong"
set tail_weak = "$&weak"
* trim the bench diode twice so that cell B's sinks carry the steering's strong-cell current at X = +200 mV
let sink = (i(vmsb1) + i(vmsb2) + i(vmsb3)) / 3
let ib = 20e-6 * $tail_strong / sink
set ibias_new = "$&ib"
alter ibias = $ibias_new
op
let sink = (i(vmsb1) + i(vmsb2) + i(vmsb3)) / 3
let ib = $ibias_new * $tail_strong / sink
set ibias_new = "$&ib"
alter ibias = $ibias_new
op
let sink = (i(vmsb1) + i(vmsb2) + i(vmsb3)) / 3
let off = (abs(i(vmoa1)) + abs(i(vmoa2)) + abs(i(vmoa3))) / 3
let core_tail_strong_ua = 1e6 * $tail_strong
let core_tail_weak_ua = 1e6 * $tail_weak
let core_tail_ua = 1e6 * sink
let core_off_tail_na = 1e9 * off
let drain_v = v(dp)
echo "core_tail_strong_ua = $&core_tail_strong_ua"
echo "core_tail_weak_ua = $&core_tail_weak_ua"
echo "core_tail_ua = $&core_tail_ua"
echo "core_off_tail_na = $&core_off_tail_na"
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
let fs = out[last]
let core_dev_pct_fs = 100 * vecmax(dev) / abs(fs)
let core_fs_ua = 1e6 * fs
* a dead or inverted core judges nothing; the full scale is 4.6-8.8 uA over the corners (4.6 at ff hot)
if core_fs_ua < 2
  echo "Error: the core's output at X = +200 mV is under 2 uA: the core is not biased or is inverted"
end
echo "core_dev_pct_fs = $&core_dev_pct_fs"
echo "core_fs_ua = $&core_fs_ua"
.endc
.end
