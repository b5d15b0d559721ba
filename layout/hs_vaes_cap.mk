# V_AES capacitor layout, drawn by Magic on the kit's cap_cmim generator

LAYOUT_GDS += build/gds/hs_vaes_cap.gds

# Magic keeps running after a script error, so the GDS is removed first and checked after.
build/gds/hs_vaes_cap.gds: layout/hs_vaes_cap.tcl layout/draw.tcl
	@mkdir -p $(@D)
	rm -f $@
	$(MAGIC) layout/hs_vaes_cap.tcl < /dev/null > build/gds/hs_vaes_cap.log 2>&1
	@test -s $@ || { tail -20 build/gds/hs_vaes_cap.log; exit 1; }

.PHONY: layout_plots
layout_plots: doc/hs_vaes_cap_layout.png
# The MIM cuts are left out of the picture, as for hs_sense.
doc/hs_vaes_cap_layout.png: build/gds/hs_vaes_cap.gds layout/plot_layout.py
	@mkdir -p build/layout
	$(PYTHON_EXE) -c 'import sys, klayout.db as db; layout = db.Layout(); layout.read(sys.argv[1]); \
	    layout.delete_layer(layout.find_layer(129, 0)); layout.write(sys.argv[2])' $< build/layout/hs_vaes_cap_view.gds
	$(PYTHON_EXE) layout/plot_layout.py build/layout/hs_vaes_cap_view.gds hs_vaes_cap $@
