# Layouts of the ELTP core, the Y side, the clamp, the header, the cascode bias, the output mirror, the asleep
# holds, the local bias and the header drive: Magic scripts draw them with the kit's device generators (the header
# drive's gates are kit cells).
# The scripts share their drawing procedures (layout/magic_lib.tcl).
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout: build/layout/stailgm_eltp.gds build/layout/stailgm_steer.gds build/layout/stailgm_clamp.gds \
	build/layout/stailgm_header.gds build/layout/stailgm_casbias.gds build/layout/stailgm_mirror.gds \
	build/layout/stailgm_sleep.gds build/layout/stailgm_localbias.gds build/layout/stailgm_header_drive.gds \
	build/layout/stailgm_cell.gds

# Magic exits 0 even when the script stops on an error: check for the GDS and Magic's DRC count.
build/layout/%.gds: layout/%.tcl layout/magic_lib.tcl
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > $(@D)/$*.log 2>&1
	@test -s $@ || { cat $(@D)/$*.log; echo "magic wrote no $@"; exit 1; }
	@grep -q '^Magic DRC errors: 0$$' $(@D)/$*.log || { grep '^DRC\|^Magic DRC' $(@D)/$*.log; rm -f $@; exit 1; }

# The drawn Y side as the macro's and the column's benches simulate it: Magic's flat extraction with wire capacitance
# (layout/extract.tcl), its unit fingers merged into one instance for each group, m = mult = fingers; the same
# devices and capacitance at a tenth of the instances. stailgm_steer's own configuration extracts and simulates
# every finger. The local bias the same way (its slices and MNNF's 290 units), for the column's start-up bench,
# which builds the cells' bias legs from the blocks.
layout: build/extracted/stailgm_steer_merged.spice build/extracted/stailgm_localbias_merged.spice
build/extracted/%_merged.spice: build/layout/%.gds layout/extract.tcl layout/merge_fingers.py
	@mkdir -p $(@D)
	@rm -f $(@D)/$*.magic.spice
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl < /dev/null > $(@D)/$*.extract.log 2>&1
	@test -s $(@D)/$*.magic.spice || { cat $(@D)/$*.extract.log; echo "magic wrote no $(@D)/$*.magic.spice"; exit 1; }
	python3 layout/merge_fingers.py $(@D)/$*.magic.spice $@

# The drawn cell as the cell's configuration simulates it: signoff's flat extraction (the schematic's net names,
# xsteer/qs as xsteer_qs, for the benches' nodesets), its parallel fingers merged as the Y side's are. It is
# extracted under signoff/stailgm_steer.toml, which lists the cell without a project extraction of its own.
layout: build/extracted/stailgm_cell_merged.spice
build/extracted/stailgm_cell_merged.spice: build/layout/stailgm_cell.gds spice/stailgm_cell.spice layout/merge_fingers.py \
	$(foreach block,eltp steer clamp header casbias mirror sleep localbias,build/xschem/stailgm_$(block).spice)
	@rm -f $(@D)/stailgm_cell.spice
	signoff extract signoff/stailgm_steer.toml stailgm_cell > $(@D)/stailgm_cell.signoff_extract.log 2>&1 \
	  || { cat $(@D)/stailgm_cell.signoff_extract.log; exit 1; }
	@test -s $(@D)/stailgm_cell.spice || { cat $(@D)/stailgm_cell.signoff_extract.log; echo "signoff wrote no $(@D)/stailgm_cell.spice"; exit 1; }
	python3 layout/merge_fingers.py $(@D)/stailgm_cell.spice $@

# stailgm_cell places the blocks' .mag views as subcells: it needs them drawn first.
build/layout/stailgm_cell.gds: build/layout/stailgm_eltp.gds build/layout/stailgm_steer.gds build/layout/stailgm_clamp.gds \
	build/layout/stailgm_header.gds build/layout/stailgm_casbias.gds build/layout/stailgm_mirror.gds \
	build/layout/stailgm_sleep.gds build/layout/stailgm_localbias.gds build/layout/stailgm_header_drive.gds

# The cell's LEF abstract (layout/lef.tcl): CLASS BLOCK, pins on their own metal, the inside as obstruction.
layout: build/layout/stailgm_cell.lef
build/layout/%.lef: build/layout/%.gds layout/lef.tcl
	@rm -f $@
	CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl < /dev/null > $(@D)/$*.lef.log 2>&1
	@test -s $@ || { cat $(@D)/$*.lef.log; echo "magic wrote no $@"; exit 1; }
