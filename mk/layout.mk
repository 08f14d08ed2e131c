# Drawn core: GDS from the Magic script, the LVS schematic, and the project's own extraction

MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORE_GDS := build/gds/lerix_core.gds
CORE_LVS := build/layout/lerix_core.lvs.spice
CORE_MAGIC_NET := build/magic/lerix_core.spice
CORE_PEX := build/pex/lerix_core.spice
CORE_CELLS := cells/lerix_core.spice cells/lerix_ota.spice cells/lerix_feedback.spice

.PHONY: layout pex

# signoff run reads both, so the build makes them
build: layout pex

layout: $(CORE_GDS) $(CORE_LVS)

pex: $(CORE_PEX)

$(CORE_GDS): layout/lerix_core.tcl
	mkdir -p build/layout
	cd build/layout && LERIX_GDS=$(abspath $@) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
		$(abspath layout/lerix_core.tcl) > lerix_core.log 2>&1 </dev/null
	@grep "^lerix_core:" build/layout/lerix_core.log

# The schematic that LVS compares: the core's cells without their estimated wire loads (the
# only C elements in them), which the drawn core replaces by its extracted wiring
$(CORE_LVS): $(CORE_CELLS)
	mkdir -p $(dir $@)
	grep -hv '^C' $(CORE_CELLS) > $@

# Magic's own netlist: with the configuration's own extraction set empty, signoff extract writes it
$(CORE_MAGIC_NET): $(CORE_GDS) $(CORE_LVS) signoff/lerix_core.toml
	$(SIGNOFF) extract -D own= --to $(dir $@) --out build/magic/signoff signoff/lerix_core.toml lerix_core

$(CORE_PEX): $(CORE_MAGIC_NET) $(CORE_GDS) lerix/mimfix.py
	mkdir -p $(dir $@)
	$(PYTHON) -m lerix.mimfix --gds $(CORE_GDS) --netlist $(CORE_MAGIC_NET) --out $@

# The committed picture of the layout, remade by hand after a layout change
.PHONY: layout-picture
layout-picture: $(CORE_GDS)
	$(PYTHON) layout/picture.py --gds $(CORE_GDS) --out doc/lerix_core.png --width 600
