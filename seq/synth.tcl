# Yosys synthesis of the wake sequencer onto sky130_fd_sc_hd (tt Liberty); settings come from seq/seq.mk.
yosys -import
set lib $::env(SEQ_LIB)
set dont_use {-dont_use *lpflow* -dont_use *probe*}

read_liberty -lib $lib
set params {}
foreach param {PWR_EDGE FASTC_END FAST_END RELEASE_EDGE READY_EDGE} {lappend params -G $param=$::env($param)}
read_slang {*}$params --top stailgm_wake $::env(SEQ_RTL)
hierarchy -check -top stailgm_wake
synth -top stailgm_wake -flatten
dfflibmap -liberty $lib {*}$dont_use
abc -liberty $lib {*}$dont_use
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert -noinit
tee -o $::env(SEQ_OUT_DIR)/synth_stat.txt stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $::env(SEQ_OUT_DIR)/stailgm_wake.v
