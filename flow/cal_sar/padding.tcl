# Tie cell padding

# Keep a site free on each side of every conb_1, because the kit's npc.2
# rule breaks where it abuts some cells.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
