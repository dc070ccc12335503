# stailgm build: xschem leaf netlists, the wake sequencer, the drawn ELTP core, tests and sign-off.
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAF_CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
LEAF_NETLISTS := $(patsubst %,build/xschem/%.spice,$(LEAF_CELLS))

.PHONY: all xschem model test signoff clean
all: xschem seq layout model

xschem: $(LEAF_NETLISTS)

# One xschem process a cell; undo_type memory lets several start together.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(abspath $(@D)) -N $(notdir $@) $< > $@.log 2>&1 || { cat $@.log; exit 1; }
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subckt $*"; exit 1; }

include seq/seq.mk
include layout/layout.mk

# Verilog-A model (OpenVAF), and the sequencer's kit cells extracted for the model bench's transistor reference.
model: build/model/stailgm_model.osdi build/extracted/seq_cells.done

build/model/stailgm_model.osdi: model/stailgm_model.va
	@mkdir -p $(@D)
	openvaf $< -o $@ > $(@D)/openvaf.log 2>&1 || { cat $(@D)/openvaf.log; exit 1; }

build/extracted/seq_cells.done: build/seq/cells.txt
	signoff extract signoff/stailgm.toml $$(cat $<)
	touch $@

# The column's wake-line buffers, extracted from the kit layout as the sequencer's cells are.
model: build/extracted/column_cells.done
build/extracted/column_cells.done: build/extracted/seq_cells.done
	signoff extract signoff/stailgm_column.toml sky130_fd_sc_hd__buf_8
	touch $@

# The kit gates of the headers' drive and the bias block's wake gate (spice/stailgm_cell.spice) and the supply
# monitor's buffer, extracted as the sequencer's cells are; the command benches that include kit cells themselves
# read the list.
WAKE_GATE_CELLS := sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__or2_1 sky130_fd_sc_hd__and2_1 sky130_fd_sc_hd__nand2_1 \
	sky130_fd_sc_hd__buf_2
model: build/extracted/wake_gate_cells.txt
build/extracted/wake_gate_cells.txt: build/extracted/seq_cells.done Makefile
	signoff extract signoff/stailgm.toml $(WAKE_GATE_CELLS)
	echo $(WAKE_GATE_CELLS) > $@

test: all
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/stailgm_core.toml
	signoff run signoff/stailgm.toml
	signoff run signoff/stailgm_fs.toml
	signoff run signoff/stailgm_res.toml
	signoff run signoff/stailgm_steer.toml
	signoff run signoff/stailgm_column.toml

clean:
	rm -rf build

# The schematic ELTP core and Y side under other names, for the headroom bench's replicas of the extracted
# blocks' devices.
all: build/bench/eltp_replica.spice build/bench/steer_replica.spice
build/bench/%_replica.spice: build/xschem/stailgm_%.spice
	@mkdir -p $(@D)
	sed 's/^\.subckt stailgm_$* /.subckt $*_replica /' $< > $@
	@grep -q '^\.subckt $*_replica ' $@ || { echo "no subckt stailgm_$* in $<"; exit 1; }

# 30 fixed-seed mismatch samples of the macro's linearity at tt and sf_cold (about 3 minutes on 8 cores); not
# run by CI. Results go to build/mismatch/; the README records them.
.PHONY: linearity-mismatch
linearity-mismatch: all
	signoff sim signoff/stailgm.toml linearity --corner tt --samples 30 --out build/mismatch/tt | tee build/mismatch_tt.log
	signoff sim signoff/stailgm.toml linearity --corner sf_cold --samples 30 --out build/mismatch/sf_cold | tee build/mismatch_sf_cold.log

# 10 fixed-seed mismatch samples of the plane at ff_hot and ss_hot, the hot corners where the weak cell's tail is
# largest (design review R77); 13 minutes on 2 cores, not run by CI. Results go to build/mismatch/.
MISMATCH_JOBS ?= 2
.PHONY: mismatch-hot
mismatch-hot: all
	@mkdir -p build/mismatch
	for corner in ff_hot ss_hot; do \
	  signoff sim signoff/stailgm.toml plane --corner $$corner --samples 10 -j $(MISMATCH_JOBS) \
	    --out build/mismatch/plane_$$corner > build/mismatch/plane_$$corner.log 2>&1; status=$$?; \
	  cat build/mismatch/plane_$$corner.log; [ $$status = 0 ] || exit 1; \
	done

# READY at clocks over the stated 50 MHz maximum (design review R74): the wakeup bench with a 18 ns and a 16 ns
# period (55.6 and 62.5 MHz) at ss_cold and sf_cold, where the bias is slowest; not run by CI. A missed row is a
# result (the log keeps it); a run with no figure fails. Results go to build/ready_clock/; the datasheet records them.
.PHONY: ready-max-clock
ready-max-clock: all
	@mkdir -p build/ready_clock
	for corner in ss_cold sf_cold; do \
	  signoff sim signoff/stailgm.toml wakeup --corner $$corner --samples 0 --at clk_period=18n,16n -j 2 \
	    --out build/ready_clock/$$corner > build/ready_clock/$$corner.log 2>&1; \
	  cat build/ready_clock/$$corner.log; \
	  [ $$(grep -c "^wakeup $$corner clk_period=.*ready_error_pct=" build/ready_clock/$$corner.log) = 2 ] || \
	    { echo "ready-max-clock: a run at $$corner gave no figure"; exit 1; }; \
	done

# The wake per part at the corners CI does not sample (design review R94): rows wakeup_mismatch and ready_mismatch
# (EN phase 3) with 4 fixed-seed samples at sf_cold and ff_hot; CI runs them with 6 at ss_cold. About 10 minutes
# on 3 cores, not run by CI. A missed sample is a result; a sample with no figure fails. Results go to
# build/ready_mismatch/.
READY_JOBS ?= 3
READY_CORNERS := sf_cold ff_hot
.PHONY: ready-mismatch
ready-mismatch: all
	@mkdir -p build/ready_mismatch
	@for corner in $(READY_CORNERS); do \
	  signoff sim signoff/stailgm.toml wakeup_phase3 --corner $$corner --samples 4 --at one_phase=3 -j $(READY_JOBS) \
	    --out build/ready_mismatch/$$corner > build/ready_mismatch/$$corner.log 2>&1; \
	  cat build/ready_mismatch/$$corner.log; \
	  for run in build/ready_mismatch/$$corner/spec/wakeup_phase3/$${corner}_one_phase_3.0_sample_[1-4]; do \
	    grep -q 'ready_error_pct' $$run/post.log 2>/dev/null || { echo "ready-mismatch: $$run gave no figure"; exit 1; }; \
	    echo "$$run: $$(grep -o 't_wake_ns = [^ ]*\|ready_error_pct = [^ ]*' $$run/post.log | tr '\n' ' ')"; done; \
	done

# Headroom and plane at each end of the common-mode windows, the other common mode nominal, at the headroom row's
# worst corners (the mirror at sf cold res low, the sinks at fs hot, ss hot res low) and tt (design review R62,
# R88); not run by CI. Runs, their logs and table.md go to build/cm_window/.
CM_WINDOW_ENDS := x_cm=1.015 x_cm=1.055 y_cm=0.315 y_cm=0.365
CM_WINDOW_RUNS := stailgm:tt stailgm_res:sf_cold_rl stailgm_fs:fs_hot stailgm_res:ss_hot_rl
CM_WINDOW_JOBS ?= 2
.PHONY: cm-window
cm-window: all
	@mkdir -p build/cm_window
	@for end in $(CM_WINDOW_ENDS); do for run in $(CM_WINDOW_RUNS); do \
		config=$${run%%:*}; corner=$${run#*:}; out=build/cm_window/$$(echo $$end | tr = -)__$$corner; \
		echo "signoff sim signoff/$$config.toml headroom plane --corner $$corner --at $$end"; \
		signoff sim signoff/$$config.toml headroom plane --corner $$corner --at $$end --samples 0 \
			-j $(CM_WINDOW_JOBS) --out $$out > $$out.log 2>&1 || echo "$$out: a row failed or a run did not finish (see $$out.log)"; \
	done; done
	python3 -m stailgm_meas.cm_window build/cm_window

# The kit's dfrtp_1 schematic with the '#' taken off its inner node names (the same devices), as the cell's
# schematic in signoff/macro.toml: a --schematic run then names the flop's nodes as the extracted cell does, and
# one set of done-state nodesets (seq/done_nodeset.py) serves both.
all: build/kit/sky130_fd_sc_hd__dfrtp_1.spice
build/kit/sky130_fd_sc_hd__dfrtp_1.spice: $(SEQ_KIT_SPICE)
	@mkdir -p $(@D)
	{ echo "* sky130_fd_sc_hd__dfrtp_1 from $<, inner node names without '#'"; \
	  awk '/^\.subckt sky130_fd_sc_hd__dfrtp_1 /,/^\.ends/' $< | sed 's/#//g'; } > $@
	@test $$(grep -c '^X' $@) = 28 || { echo "$@: expected the kit's 28 devices"; exit 1; }
# the extraction's match reads that schematic
build/extracted/seq_cells.done: build/kit/sky130_fd_sc_hd__dfrtp_1.spice

# --- column DC rows (signoff/column_dc.toml) ---
# The dot product's vectors from the fixed seed, as the column_dot deck's include.
all: build/column/dot_vectors.spice
build/column/dot_vectors.spice: stailgm_meas/column.py stailgm_meas/config.py
	python3 -m stailgm_meas.column vectors $@
# and the structured set alone, for the mismatch rows' bench (column_dot_cells)
all: build/column/dot_vectors_cells.spice
build/column/dot_vectors_cells.spice: stailgm_meas/column.py stailgm_meas/config.py
	python3 -m stailgm_meas.column vectors $@ --random 0

# The dot product's long record (design review C6): 500 fixed-seed random vectors and the structured set, 30
# mismatch samples at tt; not run by CI. A run is about 6 times column_dot's 90 vectors (8-9 minutes on a loaded
# machine), so about 50 minutes, and the record about 26 core-hours. The configuration is written here, as
# ready-mismatch's is. Results go to build/column_dot_long/.
COLUMN_DOT_LONG_RANDOM := 500
COLUMN_JOBS ?= 2
build/column/dot_vectors_long.spice: stailgm_meas/column.py stailgm_meas/config.py
	python3 -m stailgm_meas.column vectors $@ --random $(COLUMN_DOT_LONG_RANDOM)

.PHONY: column-dot-long
column-dot-long: all build/column/dot_vectors_long.spice
	@mkdir -p build/column_dot_long
	printf '%s\n' 'include = ["signoff/stailgm_column.limits.toml", "signoff/column_cells.toml"]' \
	  '[[bench]]' 'name = "column_dot_long"' 'deck = "benches/column_dot_long.sp"' \
	  'post = "python3 -m stailgm_meas.post column_dot --random $(COLUMN_DOT_LONG_RANDOM)"' 'minutes = 120' \
	  '[[spec]]' 'name = "column_dot_long"' 'figure = "column_dot_long.error_pct_col_fs"' 'max = 2' \
	  'unit = "% of the column FS"' 'samples = 30' 'corners = ["tt"]' 'stretch = true' \
	  'reason = "a record of the dot product per part at typical"' \
	  '[[spec]]' 'name = "column_gain_spread_long"' 'figure = "column_dot_long.gain_spread_pct"' 'min = 0' \
	  'max = 10' 'samples = 30' 'corners = ["tt"]' 'stretch = true' 'reason = "the record'"'"'s gain spread"' \
	  > build/column_dot_long/column_dot_long.toml
	signoff sim build/column_dot_long/column_dot_long.toml column_dot_long --corner tt --samples 30 \
	  -j $(COLUMN_JOBS) --out build/column_dot_long/tt > build/column_dot_long/tt.log 2>&1; \
	  cat build/column_dot_long/tt.log
	@for run in build/column_dot_long/tt/spec/column_dot_long/tt build/column_dot_long/tt/spec/column_dot_long/tt_sample_*; do \
	  grep -q 'error_pct_col_fs' $$run/post.log 2>/dev/null || { echo "column-dot-long: $$run gave no figure"; exit 1; }; \
	done

# Cross-talk at every aggressor position (design review C6, C18): each cell the victim of each neighbour, and
# victim cell 4 against every other cell (those farther off couple through the bias and the buses only), at tt
# and ff_hot; not run by CI: 38 runs of about 3 minutes. Runs and their logs go to build/column_crosstalk/.
COLUMN_CROSSTALK_PAIRS := 1:2 2:1 2:3 3:2 3:4 4:3 4:5 5:4 5:6 6:5 6:7 7:6 7:8 8:7 4:1 4:2 4:6 4:7 4:8
COLUMN_CROSSTALK_CORNERS ?= tt ff_hot
.PHONY: column-crosstalk-all
column-crosstalk-all: all
	@mkdir -p build/column_crosstalk
	@for corner in $(COLUMN_CROSSTALK_CORNERS); do for pair in $(COLUMN_CROSSTALK_PAIRS); do \
	  victim=$${pair%%:*}; aggressor=$${pair#*:}; out=build/column_crosstalk/$${corner}_v$${victim}_a$${aggressor}; \
	  echo "$$out"; done; done | xargs -P $(COLUMN_JOBS) -I{} sh -c 'run={}; name=$${run##*/}; corner=$${name%_v*}; \
	  pair=$${name##*_v}; victim=$${pair%_a*}; aggressor=$${pair#*_a}; \
	  signoff sim signoff/stailgm_column.toml column_crosstalk --corner $$corner --samples 0 -j 1 \
	    --at victim=$$victim --at aggressor=$$aggressor --out $$run > $$run.log 2>&1; \
	  echo "$$run: $$(grep -o "crosstalk_pct_fs=[^,]*" $$run.log || echo no figure)"'

# The off cell's supply current (column_off_cell): a bench copy of the column whose cell 8 takes VDD through a
# 0 V source, so the bench meters it without a meter in the product's netlist.
all: build/bench/column_meter8.spice
build/bench/column_meter8.spice: spice/stailgm_column.spice
	@mkdir -p $(@D)
	@test $$(grep -c '^xcell8 VDD ' $<) = 1 || { echo "$<: expected one instance xcell8 on VDD"; exit 1; }
	{ echo "* $< with cell 8's VDD through the meter vcell8"; \
	  sed 's/^xcell8 VDD /vcell8 VDD VDD_CELL8 0\nxcell8 VDD_CELL8 /' $<; } > $@
	@test $$(grep -c '^xcell8 VDD_CELL8 ' $@) = 1 || { echo "$@: cell 8 is not on its meter"; exit 1; }

# The column's transient and AC benches. The stability bench instantiates its own column (benches/column_open.spice,
# cells 1 and 8 with their mirror loops open), so it takes the column fixture without the fixture's instance xdut.
all: build/bench/column_fixture_open.spice
build/bench/column_fixture_open.spice: benches/column_fixture.spice
	@mkdir -p $(@D)
	@test $$(grep -c '^xdut ' $<) = 1 || { echo "$<: expected one instance xdut"; exit 1; }
	{ echo "* $< without its instance xdut (and the instance's continuation lines)"; \
	  awk '/^xdut /{skip = 1; next} skip && /^\+/{next} {skip = 0; print}' $<; } > $@
	@! grep -q '^xdut\|^+ *en clk' $@ || { echo "$@: the instance is still there"; exit 1; }

# The macro's stability bench breaks the bias block's beta-multiplier loop too (design review R109): a bench copy of
# stailgm_core whose bias block is stailgm_bias_open, the bias schematic with the PCORE gate line of MP2 and MP2C
# brought out apart from MP1's diode (ports PCORE, the driver, and PCORE_G, the two gates) for the loop-break probes.
all: build/bench/stailgm_core_bias_open.spice
build/bench/stailgm_core_bias_open.spice: build/xschem/stailgm_bias.spice spice/stailgm.spice
	@mkdir -p $(@D)
	{ echo "* generated by the Makefile from $^: stailgm_core with the bias block's PCORE gate line open"; \
	  awk '/^\.subckt stailgm_bias /{sub(/^\.subckt stailgm_bias /, ".subckt stailgm_bias_open "); head = 1; \
	      line = $$0; next} \
	    head && /^\+/{print line; line = $$0; next} \
	    head{print line " PCORE PCORE_G"; head = 0} \
	    ($$1 == "XMP2" || $$1 == "XMP2C") && $$3 == "PCORE"{sub(/^[^ ]+ [^ ]+ PCORE /, $$1 " " $$2 " PCORE_G ")} \
	    /^\.ends/{print ".ends stailgm_bias_open"; next} {print}' build/xschem/stailgm_bias.spice; \
	  awk '/^\.subckt stailgm_core /{on = 1; sub(/^\.subckt stailgm_core /, ".subckt stailgm_core_bias_open "); \
	      $$0 = $$0 " PCORE PCORE_G"} \
	    on && /^xbias /{sub(/ stailgm_bias$$/, " PCORE PCORE_G stailgm_bias_open")} \
	    on && /^\.ends/{print ".ends stailgm_core_bias_open"; on = 0; next} on' spice/stailgm.spice; } > $@
	@test $$(grep -c '^\.subckt stailgm_bias_open ' $@) = 1 || { echo "$@: no subckt stailgm_bias_open"; exit 1; }
	@test $$(grep -c '^+ .* PCORE PCORE_G$$' $@) = 1 || { echo "$@: the open bias block's ports are not added"; exit 1; }
	@test $$(grep -c '^XMP2 [^ ]* PCORE_G \|^XMP2C [^ ]* PCORE_G ' $@) = 2 || \
	  { echo "$@: MP2 and MP2C are not both on PCORE_G"; exit 1; }
	@test $$(grep -c '^X.* PCORE_G ' $@) = 2 || { echo "$@: PCORE_G reaches more devices than MP2 and MP2C"; exit 1; }
	@test $$(grep -c '^\.subckt stailgm_core_bias_open .* GNM PCORE PCORE_G$$' $@) = 1 || \
	  { echo "$@: no subckt stailgm_core_bias_open"; exit 1; }
	@test $$(grep -c '^xbias .* PCORE PCORE_G stailgm_bias_open$$' $@) = 1 || \
	  { echo "$@: the core's bias block is not the open one"; exit 1; }


# The column's wake at the four EN phases and the five corners (design review C5, C6): the column_wakeup bench with
# its phase swept; about 20 runs of 6-15 minutes, not run by CI. A missed row is a result (the log keeps it); a run
# with no figure fails. Results go to build/column_wake_phases/.
COLUMN_WAKE_JOBS ?= 4
.PHONY: column-wake-phases
column-wake-phases: all
	@mkdir -p build/column_wake_phases
	for corner in tt ss_cold sf_cold ss_hot ff_hot; do \
	  signoff sim signoff/stailgm_column.toml column_wakeup --corner $$corner --samples 0 --at phase=1,2,3,4 \
	    -j $(COLUMN_WAKE_JOBS) --out build/column_wake_phases/$$corner > build/column_wake_phases/$$corner.log 2>&1; \
	  cat build/column_wake_phases/$$corner.log; \
	  [ $$(grep -c "^column_wakeup $$corner phase=.*t_wake_ns=" build/column_wake_phases/$$corner.log) = 4 ] || \
	    { echo "column-wake-phases: a run at $$corner gave no figure"; exit 1; }; \
	done

# Full scale over temperature and supply at tt (design review R103): benches/fs_temp.sp, 0, 27, 55 and 85 C at 1.62,
# 1.8 and 1.98 V, and the coefficients from stailgm_meas.post fs_temp; about 2 minutes on one core, not run by CI. A
# run with no figure fails. Results go to $(FS_TEMP_OUT); the datasheet records them.
FS_TEMP_OUT ?= build/fs_temp
.PHONY: fs-temp
fs-temp: all
	@mkdir -p $(FS_TEMP_OUT)
	signoff sim signoff/stailgm.toml fs_temp --corner tt --samples 0 -j 1 --out $(FS_TEMP_OUT)/tt \
	  > $(FS_TEMP_OUT)/tt.log 2>&1; cat $(FS_TEMP_OUT)/tt.log
	@grep -q '^fs_temp tt: .*calibration_interval_c=' $(FS_TEMP_OUT)/tt.log || \
	  { echo "fs-temp: the run gave no figure"; exit 1; }

# The column after a full Y reversal at tt and ss cold (design review R108): benches/column_ystep.sp, the buses' and
# the worst tap's error 50 and 100 ns after the step; a few minutes a corner, not run by CI (the column's
# configuration is its longest). A run with no figure fails. Results go to $(COLUMN_YSTEP_OUT); the datasheet
# records them.
COLUMN_YSTEP_OUT ?= build/column_ystep
.PHONY: column-ystep
column-ystep: all
	@mkdir -p $(COLUMN_YSTEP_OUT)
	@for corner in tt ss_cold; do \
	  echo "signoff sim signoff/stailgm_column.toml column_ystep --corner $$corner"; \
	  signoff sim signoff/stailgm_column.toml column_ystep --corner $$corner --samples 0 -j 1 \
	    --out $(COLUMN_YSTEP_OUT)/$$corner > $(COLUMN_YSTEP_OUT)/$$corner.log 2>&1; \
	  cat $(COLUMN_YSTEP_OUT)/$$corner.log; \
	  grep -q "^column_ystep $$corner: .*bus_100ns_pct_col_fs=" $(COLUMN_YSTEP_OUT)/$$corner.log || \
	    { echo "column-ystep: the run at $$corner gave no figure"; exit 1; }; \
	done
