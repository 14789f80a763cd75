layout_saved_goal := $(.DEFAULT_GOAL)

LAYOUT_DIR := build/layout
LAYOUT_GDS := $(LAYOUT_DIR)/portis_core.gds
NPN_GDS := $(LAYOUT_DIR)/npn13g2_nx10.gds
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech

EXTRACTED := build/extracted/portis_core.spice
EXTRACTED_SELFT := build/extracted/portis_core_selft.spice

.PHONY: layout layout-png extract
layout: $(LAYOUT_GDS)

extract: $(EXTRACTED_SELFT)

layout-png: doc/portis_core_layout.png

# the kit's npn13G2 PCell is loaded from its KLayout technology folder
$(NPN_GDS): layout/npn13g2.py
	mkdir -p $(LAYOUT_DIR)
	KLAYOUT_PATH=$(KLAYOUT_TECH) NPN_GDS=$@ klayout -zz -r layout/npn13g2.py

# Magic exits 0 after a Tcl error in batch mode, so its own GDS is removed first
# and checked after
$(LAYOUT_GDS): layout/portis_core.tcl layout/extblock.py $(NPN_GDS)
	rm -f $(LAYOUT_DIR)/portis_core_magic.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/portis_core.tcl < /dev/null
	test -s $(LAYOUT_DIR)/portis_core_magic.gds
	SOURCE_GDS=$(LAYOUT_DIR)/portis_core_magic.gds OUTPUT_GDS=$@ klayout -zz -r layout/extblock.py

# the sign-off's own extraction, then selft=0 put back on the npn13G2 devices
$(EXTRACTED_SELFT): $(LAYOUT_GDS) layout/selft.py signoff/portis_core.toml
	signoff extract signoff/portis_core.toml portis_core
	python3 layout/selft.py $(EXTRACTED) $@

doc/portis_core_layout.png: $(LAYOUT_GDS) layout/render.py
	SOURCE_GDS=$< OUTPUT_PNG=$@ WIDTH=800 klayout -zz -r layout/render.py

# the kit's 80 um bond pad extracted to substrate, the default of cpad, outside CI (doc/rf.md)
PAD_DIR := $(LAYOUT_DIR)/pad
.PHONY: pad-cap
pad-cap:
	rm -rf $(PAD_DIR)
	mkdir -p $(PAD_DIR)
	cd $(PAD_DIR) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/pad.tcl) < /dev/null > magic.log 2>&1
	awk '$$1 ~ /^C/ && $$3 == "sub" { value = $$4 } END { if (value == "") exit 1; print "pad to substrate: " value }' $(PAD_DIR)/portis_pad.spice

.DEFAULT_GOAL := $(layout_saved_goal)
