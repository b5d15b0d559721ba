# Slice array layout, drawn by Magic on the kit's device generators

LAYOUT_GDS += build/gds/hs_slices.gds
