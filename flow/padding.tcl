#------------------------------------------------------------------------------
# padding.tcl   placement padding ahead of each legalisation
#------------------------------------------------------------------------------
# A tie cell placed against some neighbours breaks npc.2 in the GDS, so it is
# kept one site clear on each side.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
