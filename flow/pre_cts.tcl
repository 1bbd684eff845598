# ----------------------------------------------------------------------------
# pre_cts.tcl  --  clock output port left unbuffered for the tree
# ----------------------------------------------------------------------------
# Placement buffers every port, and the clock tree builder skips a clock net
# that already carries a buffer from timing repair, so the buffer on the CK100
# port is taken out and the port hangs on the root net of the CK100 tree.
set port_net    [[[ord::get_db_block] findBTerm CK100] getNet]
set port_driver [[$port_net getFirstOutput] getInst]
if {[$port_driver getName] ne "u_gearbox.u_ck100_root"} {
    remove_buffers [get_cells [$port_driver getName]]
}
