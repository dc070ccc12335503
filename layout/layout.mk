# Layout of the ELTP core: the Magic script draws it with the kit's device generators.
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout: build/layout/stailgm_eltp.gds

# Magic exits 0 even when the script stops on an error: check for the GDS and Magic's DRC count.
build/layout/stailgm_eltp.gds: layout/stailgm_eltp.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/stailgm_eltp.log 2>&1
	@test -s $@ || { cat $(@D)/stailgm_eltp.log; echo "magic wrote no $@"; exit 1; }
	@grep -q '^Magic DRC errors: 0$$' $(@D)/stailgm_eltp.log || { grep '^DRC\|^Magic DRC' $(@D)/stailgm_eltp.log; rm -f $@; exit 1; }
