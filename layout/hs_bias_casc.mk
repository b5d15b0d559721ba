# VBC generator layout, drawn by Magic on the kit's device generators

LAYOUT_GDS += build/gds/hs_bias_casc.gds
build/gds/hs_bias_casc.gds: layout/bias_common.tcl
