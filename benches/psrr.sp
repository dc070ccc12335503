stailgm PSRR: 10 mV of AC ripple on VDD (behind the fixture's 0.5 Ohm grid) to out = I(OUTP) - I(OUTN), X = Y = +200 mV
* Awake done-state operating point, VDD_LOGIC and the column's supply steady. Figures are % of this deck's DC
* full scale, out(X = Y = +200 mV) - out(0, 0), for 10 mV of ripple; near DC (1 kHz) as %/V.
.include benches/fixture.spice
.include build/seq/seq_done.spice
.include benches/mirror_nodeset.spice
.include spice/stailgm.spice
.include spice/stailgm_cell.spice
.include build/seq/stailgm_wake.spice
.param xin=0.2 yin=0.2
Vxd xd 0 dc {xin}
Vyd yd 0 dc {yin}
Ven en_s 0 {vdd_logic}
Ren en_s en 1k
Vclk clk_s 0 0
Rclk clk_s clk 1k
xdut vdd vddl 0 xp xn yp yn en clk outp outn ready stailgm
.control
set num_threads=1
* X = Y = 0 first, then full scale, where the AC runs
foreach level 0 0.2
  set point = zero
  if $level > 0
    set point = fs
  end
  alterparam xin = $level
  alterparam yin = $level
  reset
  op
  if v(ready) < 0.95*v(vlogic)
    echo "Error: READY is low in the operating point: the sequencer is not in its done state"
  end
  if v(xdut.fast_b) < 0.95*v(vlogic) | v(xdut.clamp_b) < 0.95*v(vlogic)
    echo "Error: FAST or the output clamp is on in the operating point: the sequencer is not in its done state"
  end
  if abs(v(xd) - $level) > 1e-9 | abs(v(yd) - $level) > 1e-9
    echo "Error: X or Y is not at its level"
  end
  let out_op = i(vmp) - i(vmn)
  set out_{$point} = "$&out_op"
end
let fs = $out_fs - $out_zero
if fs <= 0
  echo "Error: full scale is not positive: the output is inverted or dead"
end
set fs = "$&fs"
* the ripple: the fixture's VDD source gets an AC part; everything else stays DC
alter @vsup[acmag] = 0.01
* ngspice stretches the steps to end on fstop: ending on a grid point (10^5.4 kHz) keeps 1 kHz, 10 kHz, 1 MHz
* and 10 MHz at points 0, 100, 300 and 400 of 100 a decade; the peak is read up to point 530, 199.5 MHz
ac dec 100 1k 251.1887meg
let f = real(frequency)
if length(f) <> 541
  echo "Error: the AC sweep has not 541 points"
end
if abs(f[100]/1e4 - 1) > 1e-6 | abs(f[300]/1e6 - 1) > 1e-6 | abs(f[400]/1e7 - 1) > 1e-6
  echo "Error: the AC sweep's points are not at 10 kHz, 1 MHz and 10 MHz"
end
let fs = $fs
let diff_pct = abs(i(vmp) - i(vmn))/fs*100
let outp_pct = abs(i(vmp))/fs*100
let outn_pct = abs(i(vmn))/fs*100
let single_pct = (outp_pct + outn_pct + abs(outp_pct - outn_pct))/2
if abs(vm(vdd)[0]/0.01 - 1) > 0.01
  echo "Error: the ripple on the macro's VDD pin is not 10 mV"
end
* peak over 10 kHz - 200 MHz, by index; the single output is the larger of OUTP and OUTN at each point
let k = 100
let peak = 0
let f_peak = 0
let single_peak = 0
let f_single = 0
while k < length(f)
  if f[k] <= 200e6
    if diff_pct[k] > peak
      let peak = diff_pct[k]
      let f_peak = f[k]
    end
    if single_pct[k] > single_peak
      let single_peak = single_pct[k]
      let f_single = f[k]
    end
  end
  let k = k + 1
end
let near_dc = diff_pct[0]/0.01
let psrr_1mhz = diff_pct[300]
let psrr_10mhz = diff_pct[400]
let f_peak_mhz = f_peak/1e6
let f_single_mhz = f_single/1e6
let fs_ua = fs*1e6
echo "fs_ua = $&fs_ua"
echo "psrr_1k_pct_per_v = $&near_dc"
echo "psrr_1mhz_pct = $&psrr_1mhz"
echo "psrr_10mhz_pct = $&psrr_10mhz"
echo "psrr_peak_pct = $&peak"
echo "psrr_peak_mhz = $&f_peak_mhz"
echo "single_peak_pct = $&single_peak"
echo "single_peak_mhz = $&f_single_mhz"
.endc
.end
