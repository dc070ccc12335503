stailgm model block: the bias wakes, SLEEP falling at 50 ns, with FAST held high or held low
* A kit sink of the tail sinks' size on NBIAS, its drain held at the tail level, shows the bias current;
* its on-state value comes from this deck's awake operating point.
.include @DIR@/header.spice
.include @ROOT@/build/xschem/stailgm_header.spice
.include @ROOT@/build/xschem/stailgm_ref.spice
.param awake=0 fast_on=0
Vsup vdd 0 {vdd}
* SLEEP and its complement, 0.5 ns edges; FAST and its complement held
Vsleep sleep 0 pwl(0 {vdd_logic*(1-awake)} 50n {vdd_logic*(1-awake)} 50.5n 0)
Vsleepb sleep_b 0 pwl(0 {vdd_logic*awake} 50n {vdd_logic*awake} 50.5n {vdd_logic})
Vfast fast 0 {vdd_logic*fast_on}
Vfastb fast_b 0 {vdd_logic*(1-fast_on)}
xhdr vdd vdda sleep stailgm_header
xref vdda vdd 0 sleep sleep_b fast fast_b nbias pbias stailgm_ref
Vtail tail 0 0.4
Vmsink tail sd 0
Xsink sd nbias 0 0 sky130_fd_pr__nfet_01v8 L=4 W=50 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam awake = 1
reset
op
let i_on = i(vmsink)
wrdata bias_on.txt i_on
alterparam awake = 0
foreach flag 1 0
  alterparam fast_on = $flag
  reset
  tran 0.5n 4u
  let wake = v(sleep_b)
  let isink = i(vmsink)
  wrdata bias_wake_{$flag}.txt wake isink
end
.endc
.end
