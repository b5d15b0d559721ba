# Sensing core layout: Magic on the kit's device generators, then the EXTBlock that Magic leaves out of rppd

LAYOUT_GDS += build/gds/hs_sense.gds

# Its own recipe: Magic's, then the EXTBlock
build/gds/hs_sense.gds: layout/hs_sense.tcl layout/draw.tcl layout/add_extblock.py
	@mkdir -p $(@D)
	rm -f $@
	$(MAGIC) layout/hs_sense.tcl < /dev/null > build/gds/hs_sense.log 2>&1
	@test -s $@ || { tail -20 build/gds/hs_sense.log; exit 1; }
	$(PYTHON_EXE) layout/add_extblock.py $@ hs_sense

# The ring core's LVS netlist: hs_ring without its estimated wire loads, which the drawn core's
# extracted capacitance replaces and which no layout can match
netlists: build/layout/hs_ring.spice

build/pex/hs_sense.spice: build/layout/hs_ring.spice

build/layout/hs_ring.spice: build/xschem/hs_ring.spice
	@mkdir -p $(@D)
	grep -iv ' cparasitic ' $< > $@
