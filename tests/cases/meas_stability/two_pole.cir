* Two-pole return ratio T = 1000 / ((1 + s/p1) (1 + s/p2)), p1 = 1 kHz, p2 = 1 MHz (R C = 1 / (2 pi p)):
* reference ngspice 45 wrdata output for the phase-margin tests
Vin in 0 dc 0 ac 1
E1 a 0 in 0 1000
R1 a b 159154.9
C1 b 0 1n
E2 c 0 b 0 1
R2 c d 159.1549
C2 d 0 1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 10 1g
let t = v(d)/v(in)
wrdata two_pole.txt t
.endc
.end
