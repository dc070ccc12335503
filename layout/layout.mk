# Layouts of the ELTP core and the Y side: Magic scripts draw them with the kit's device generators.
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout: build/layout/stailgm_eltp.gds build/layout/stailgm_steer.gds

# Magic exits 0 even when the script stops on an error: check for the GDS and Magic's DRC count.
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; echo "magic wrote no $@"; exit 1; }
	@grep -q '^Magic DRC errors: 0$$' $(@D)/$*.log || { grep '^DRC\|^Magic DRC' $(@D)/$*.log; rm -f $@; exit 1; }
