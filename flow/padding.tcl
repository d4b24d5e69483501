# A conb_1 tie cell beside some cells breaks the npc.2 rule. Keep one site clear on each side of it in every legalisation.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
