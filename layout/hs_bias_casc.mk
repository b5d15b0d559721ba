# VBC generator layout, drawn by Magic on the kit's device generators

LAYOUT_GDS += build/gds/hs_bias_casc.gds

# Magic keeps running after a script error, so the GDS is removed first and checked after.
build/gds/hs_bias_casc.gds: layout/hs_bias_casc.tcl layout/draw.tcl layout/bias_common.tcl
	@mkdir -p $(@D)
	rm -f $@
	$(MAGIC) layout/hs_bias_casc.tcl < /dev/null > build/gds/hs_bias_casc.log 2>&1
	@test -s $@ || { tail -20 build/gds/hs_bias_casc.log; exit 1; }

.PHONY: layout_plots
layout_plots: doc/hs_bias_casc_layout.png
doc/hs_bias_casc_layout.png: build/gds/hs_bias_casc.gds layout/plot_layout.py
	$(PYTHON_EXE) layout/plot_layout.py $< hs_bias_casc $@
