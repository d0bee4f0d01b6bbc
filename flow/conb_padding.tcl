# Tie cell spacing before each legalisation

# conb_1 beside some cells breaks the nitride poly cut rule npc.2, so it keeps one free
# site on each side. Every step that legalises runs in a session of its own and sources
# this file first.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
