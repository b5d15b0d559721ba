# V_AES capacitor layout, drawn by Magic on the kit's cap_cmim generator

LAYOUT_GDS += build/gds/hs_vaes_cap.gds
