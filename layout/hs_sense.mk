# Sensing core layout: Magic on the kit's device generators, then the EXTBlock that Magic leaves out of rppd

LAYOUT_GDS += build/gds/hs_sense.gds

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

.PHONY: layout_plots
layout_plots: doc/hs_sense_layout.png
# The MIM cuts are left out of the picture: drawn at this scale they are noise and double its size.
doc/hs_sense_layout.png: build/gds/hs_sense.gds layout/plot_layout.py
	@mkdir -p build/layout
	$(PYTHON_EXE) -c 'import sys, klayout.db as db; layout = db.Layout(); layout.read(sys.argv[1]); \
	    layout.delete_layer(layout.find_layer(129, 0)); layout.write(sys.argv[2])' $< build/layout/hs_sense_view.gds
	$(PYTHON_EXE) layout/plot_layout.py build/layout/hs_sense_view.gds hs_sense $@
