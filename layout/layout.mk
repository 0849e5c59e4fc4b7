# lna_core layout, extraction and plot

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
MAGIC_BATCH := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout extract layout-png

layout: build/layout/lna_core.gds

extract: build/layout/lna_core.spice

layout-png: doc/lna_core_layout.png

# Draw the core with the kit's generators
build/layout/lna_core.gds: layout/lna_core.tcl
	@mkdir -p $(@D)
	@rm -f $@
	@echo "draw lna_core"
	@$(MAGIC_BATCH) layout/lna_core.tcl > build/layout/lna_core.log 2>&1
	@grep "Magic DRC errors" build/layout/lna_core.log
	@test -s $@ || { tail -20 build/layout/lna_core.log >&2; echo "Magic wrote no layout" >&2; exit 1; }

# Extract with merged fingers and every capacitor
build/layout/lna_core.spice: build/layout/lna_core.gds layout/extract.tcl
	@rm -f $@
	@echo "extract lna_core"
	@$(MAGIC_BATCH) layout/extract.tcl > build/layout/extract.log 2>&1
	@test -s $@ || { tail -20 build/layout/extract.log >&2; echo "Magic wrote no netlist" >&2; exit 1; }

doc/lna_core_layout.png: build/layout/lna_core.gds layout/plot.py
	$(PYTHON_EXE) layout/plot.py
