# Power-down header layout, drawn by Magic on the kit's device generators

LAYOUT_GDS += build/gds/hs_header.gds

# Magic keeps running after a script error, so the GDS is removed first and checked after.
build/gds/hs_header.gds: layout/hs_header.tcl layout/draw.tcl
	@mkdir -p $(@D)
	rm -f $@
	$(MAGIC) layout/hs_header.tcl < /dev/null > build/gds/hs_header.log 2>&1
	@test -s $@ || { tail -20 build/gds/hs_header.log; exit 1; }

.PHONY: layout_plots
layout_plots: doc/hs_header_layout.png
doc/hs_header_layout.png: build/gds/hs_header.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< hs_header $@
