* RC low-pass, 1 kohm and 1 nF: reference ngspice 45 wrdata output (real and complex) for the reader tests
V1 a 0 dc 0 ac 1 pulse(0 1 0 10n 10n 1u 2u)
R1 a b 1k
C1 b 0 1n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 5 1k 10meg
let h = v(b)/v(a)
wrdata rc_ac.txt h
tran 100n 2u
wrdata rc_tran.txt v(a) v(b)
.endc
.end
