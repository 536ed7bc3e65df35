# ============================================================================
# padding.tcl   keep tie cells one site from their neighbours
# ============================================================================

# A conb_1 abutting some cells breaks npc.2 in the GDS, so it gets a site of
# padding on each side before every legalisation.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
