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

test: all
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/stailgm_core.toml
	signoff run signoff/stailgm.toml
	signoff run signoff/stailgm_fs.toml
	signoff run signoff/stailgm_res.toml
	signoff run signoff/stailgm_steer.toml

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
# period (55.6 and 62.5 MHz) at ss_cold and sf_cold, where the bias is slowest; not run by CI. Results go to
# build/ready_clock/; the datasheet records them.
.PHONY: ready-max-clock
ready-max-clock: all
	@mkdir -p build/ready_clock
	for corner in ss_cold sf_cold; do \
	  signoff sim signoff/stailgm.toml wakeup --corner $$corner --samples 0 --at clk_period=18n,16n -j 2 \
	    --out build/ready_clock/$$corner > build/ready_clock/$$corner.log 2>&1; status=$$?; \
	  cat build/ready_clock/$$corner.log; [ $$status = 0 ] || exit 1; \
	done

# READY per part (design review R74): the wakeup bench with 6 fixed-seed mismatch samples at ss_cold, the
# corner of least margin among the macro's; about 30 minutes on 3 cores, not run by CI. The configuration is
# written here, since no sign-off configuration draws samples of the wake. Results go to build/ready_mismatch/.
READY_JOBS ?= 3
.PHONY: ready-mismatch
ready-mismatch: all
	@mkdir -p build/ready_mismatch
	printf '%s\n' 'include = ["signoff/stailgm.limits.toml", "signoff/macro.toml"]' \
	  '[[bench]]' 'name = "wakeup"' 'deck = "benches/wakeup.sp"' 'post = "python3 -m stailgm_meas.post wakeup"' \
	  '[[spec]]' 'name = "ready_settled_mismatch"' 'figure = "wakeup.ready_error_pct"' 'max = 1' 'unit = "% FS"' \
	  'samples = 6' 'corners = ["ss_cold"]' 'reason = "a record of the wake per part at its corner of least margin"' \
	  > build/ready_mismatch/ready_mismatch.toml
	signoff sim build/ready_mismatch/ready_mismatch.toml wakeup --corner ss_cold --samples 6 -j $(READY_JOBS) \
	  --out build/ready_mismatch/ss_cold > build/ready_mismatch/ss_cold.log 2>&1; status=$$?; \
	  cat build/ready_mismatch/ss_cold.log; [ $$status = 0 ]
