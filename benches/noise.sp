stailgm noise: differential output current noise I(OUTP) - I(OUTN) at X = Y = +200 mV and at X = Y = 0, tt
* An estimate from .noise: ngspice has no periodic noise analysis, and the sequencer is static here (CLK low,
* done state). The column diodes load the outputs as in every bench; Hp/Hn turn the two output meters' currents
* into v(nout) = I(OUTP) - I(OUTN) at 1 V/A, a bench-side sense, so onoise reads A/sqrt(Hz). Spot noise at 1 kHz,
* 100 kHz and 1 MHz in pA/sqrt(Hz), rms over 1 kHz - 20 MHz in nA, SNR of the DC full scale (this deck's
* operating point) over that rms; at full scale also over 1 kHz - 1 GHz, the output's own noise band. KLU breaks
* .noise in ngspice: the sparse solver. A kit res_high_po in the bench (W=0.69 L=90, the averaging string's 0p69
* kind) shows that the poly resistors make thermal noise.
.include benches/fixture.spice
.include build/seq/seq_done.spice
.include benches/mirror_nodeset.spice
.include spice/stailgm.spice
.include spice/stailgm_cell.spice
.include build/seq/stailgm_wake.spice
.option sparse
.param xin=0.2 yin=0.2
Vxd xd 0 dc {xin} ac 1
Vyd yd 0 dc {yin}
Ven en_s 0 {vdd_logic}
Ren en_s en 1k
Vclk clk_s 0 0
Rclk clk_s clk 1k
xdut vdd vddl 0 xp xn yp yn en clk outp outn ready stailgm
Hp np 0 Vmp 1
Hn nout np Vmn -1
* poly resistor check: 1 uA into the kit resistor alone, its noise voltage against a plain resistor's 4kTR
Ichk 0 rchk dc 1u ac 1
Xrchk rchk 0 0 sky130_fd_pr__res_high_po_0p69 L=90 mult=1
Iref 0 rref dc 1u ac 1
Rref rref 0 10k
.control
set num_threads=1
* X = Y = +200 mV (fs), then X = Y = 0 (zero)
foreach level 0.2 0
  if $level > 0
    set point = fs
  else
    set point = zero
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
  let out_op = i(vmp) - i(vmn)
  if abs(v(nout) - out_op) > 1e-12 | abs(v(xd) - $level) > 1e-9
    echo "Error: the sense output is not I(OUTP) - I(OUTN), or X is not at its level"
  end
  set out_{$point} = "$&out_op"
  * 93 points a decade: 1 kHz, 100 kHz, 1 MHz and 20.002 MHz are points 0, 186, 279 and 400
  noise v(nout) vxd dec 93 1k 20.001meg
  let rms = onoise_total*1e9
  set rms_{$point} = "$&rms"
  echo "noise_rms_{$point}_na = $&rms"
  * the spectrum is the plot before the integrated one
  setplot previous
  let f = frequency
  let nz = onoise_spectrum
  if length(f) <> 401
    echo "Error: the noise sweep has not 401 points from 1 kHz to 20 MHz"
  end
  if abs(f[0]/1e3 - 1) > 1e-6 | abs(f[186]/1e5 - 1) > 1e-6 | abs(f[279]/1e6 - 1) > 1e-6 | abs(f[400]/20e6 - 1) > 5e-4
    echo "Error: the noise sweep's points are not at 1 kHz, 100 kHz, 1 MHz and 20 MHz"
  end
  let n1k = nz[0]*1e12
  let n100k = nz[186]*1e12
  let n1m = nz[279]*1e12
  echo "noise_1k_{$point}_pa = $&n1k"
  echo "noise_100k_{$point}_pa = $&n100k"
  echo "noise_1m_{$point}_pa = $&n1m"
  if $level > 0
    * the output's own band, to 1 GHz: MOUT, the cascode MCOUT and the follower reach OUTP/OUTN directly, not
    * through the signal pole (bandwidth row, 36-54 MHz), so the density is still about half its 1 MHz value
    * there. 93 points a decade: 100 MHz and 1 GHz are points 465 and 558.
    noise v(nout) vxd dec 93 1k 1g
    let rms_1g = onoise_total*1e9
    set rms_1g = "$&rms_1g"
    setplot previous
    let f = frequency
    if length(f) <> 559 | abs(f[465]/1e8 - 1) > 1e-6 | abs(f[558]/1e9 - 1) > 1e-6
      echo "Error: the wide noise sweep's points are not at 100 MHz and 1 GHz"
    end
    let cumulative = integ(onoise_spectrum^2)
    if abs(sqrt(cumulative[558])*1e9/$rms_1g - 1) > 0.02
      echo "Error: the spectrum's integral to 1 GHz is not ngspice's total"
    end
    let rms_100m = sqrt(cumulative[465])*1e9
    set rms_100m = "$&rms_100m"
    let above_100m = (1 - cumulative[465]/cumulative[558])*100
    let n1g = onoise_spectrum[558]*1e12
    echo "noise_rms_1g_fs_na = $rms_1g"
    echo "noise_rms_100m_fs_na = $&rms_100m"
    echo "noise_above_100m_pct = $&above_100m"
    echo "noise_1g_fs_pa = $&n1g"
  end
end
let fs = $out_fs
if fs <= 0
  echo "Error: full scale is not positive: the output is inverted or dead"
end
let snr_db = 20*log10(fs/($rms_fs*1e-9))
let fs_ua = fs*1e6
let zero_ua = $out_zero*1e6
echo "fs_ua = $&fs_ua"
echo "out_zero_ua = $&zero_ua"
echo "snr_db = $&snr_db"
let snr_1g_db = 20*log10(fs/($rms_1g*1e-9))
let snr_100m_db = 20*log10(fs/($rms_100m*1e-9))
echo "snr_1g_db = $&snr_1g_db"
echo "snr_100m_db = $&snr_100m_db"
* the poly resistor against the plain one, each with its own resistance from the operating point (vectors stay
* in their plot: values carried as variables)
op
let r_poly = v(rchk)/1u
let r_plain = v(rref)/1u
set r_poly = "$&r_poly"
set r_plain = "$&r_plain"
noise v(rchk) ichk lin 2 100k 110k
setplot previous
let n_poly = onoise_spectrum[0]
set n_poly = "$&n_poly"
noise v(rref) iref lin 2 100k 110k
setplot previous
let n_plain = onoise_spectrum[0]
let ratio = ($n_poly^2/$r_poly)/(n_plain^2/$r_plain)
echo "poly_noise_ratio = $&ratio"
if ratio < 0.8
  echo "Error: the kit's poly resistor makes less than 80% of its thermal noise: .noise would read low"
end
.endc
.end
