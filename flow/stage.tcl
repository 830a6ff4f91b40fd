# a tie cell right beside some cells breaks npc.2, so keep one site free on each side.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1

# the timer leaves recovery and removal out unless asked, and the flow would then leave
# removal at the reset synchronizers' fanout unrepaired.
sta::set_recovery_removal_checks_enabled 1
