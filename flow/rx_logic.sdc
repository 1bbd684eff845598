# ----------------------------------------------------------------------------
# rx_logic.sdc  --  word clocks and port budgets of the receive logic
# ----------------------------------------------------------------------------
current_design rx_logic

# ---- clocks
create_clock -name CK200 -period 5.000 [get_ports CK200]

# The divided clock sits on the buffer after the divider register, because a
# generated clock on the register's own output stops the clock tree builder.
create_generated_clock -name CK100 -source [get_ports CK200] -divide_by 2 \
    [get_pins u_gearbox.u_ck100_root/X]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ---- drive and load
# CK200 comes from the deserialiser's large output inverter and the other
# inputs from small drivers. The code outputs drive DAC switch gates and their
# wiring, and CK100 leaves for the host.
set data_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_8 -pin X [get_ports CK200]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $data_inputs
set_load 0.020 [all_outputs]
set_load 0.050 [get_ports CK100]

# ---- on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -net_delay  1.05

# ---- deserialiser words
# D and E leave the deserialiser on the falling edge of CK200. Its bench put
# them 59 to 113 ps after that edge (setup of 2387 to 2441 ps to the rising
# edge 2.5 ns later, Block benches at crossed corners, section 4.6). The late
# budget of 250 ps covers the locked ss corner, which that table does not hold.
set deser_outputs [get_ports {D[*] E[*]}]
set_input_delay -clock CK200 -clock_fall -max 0.250 $deser_outputs
set_input_delay -clock CK200 -clock_fall -min 0.050 $deser_outputs

# ---- register port
# The host launches and samples register accesses on CK100 and takes 4 ns of
# each cycle on either side.
set register_inputs [get_ports {reg_addr[*] reg_write reg_read reg_wdata[*]}]
set_input_delay  -clock CK100 -max 4.000 $register_inputs
set_input_delay  -clock CK100 -min 1.000 $register_inputs
set_output_delay -clock CK100 -max 4.000 [get_ports {reg_rdata[*]}]
set_output_delay -clock CK100 -min 0.000 [get_ports {reg_rdata[*]}]

# ---- codes and status
# Codes and status settle inside the word in which they change, with 2 ns of
# it left to the wiring into the analog blocks.
set code_outputs [get_ports {TAP1S TAP1[*] TAP2S TAP2[*] TAP3S TAP3[*] TRIMS_* TRIM_* CAL \
                             state[*] cal_fail adapt_timeout prbs_lock}]
set_output_delay -clock CK100 -max 2.000 $code_outputs
set_output_delay -clock CK100 -min 0.000 $code_outputs

# ---- exceptions
# RSTN asserts asynchronously and is released through the two reset_sync
# stages, so it carries no input delay.

# The only CK200 to CK100 paths run from pair_d and pair_e to word_d and
# word_e. The pair registers load on the CK200 edge where CK100 falls, so the
# data that CK100 captures changes next half a CK100 period later, never on
# the capturing edge itself.
set_multicycle_path -hold -start 1 -from [get_clocks CK200] -to [get_clocks CK100]
