# ----------------------------------------------------------------------------
# sta.tcl  --  routed rx_logic timed at one Liberty corner
# ----------------------------------------------------------------------------
set ::clock_tree_built 1
set sta_recovery_removal_checks_enabled 1

read_liberty $::env(RX_LIBERTY)
read_db      $::env(RX_ODB)
read_sdc     $::env(RX_SDC)
read_spef    $::env(RX_SPEF)

# ---- checks
set reports $::env(RX_REPORTS)
check_setup -verbose -no_clock -generated_clocks -loops > $reports/check_setup.rpt

# Dummy loads from the clock tree drive no net, so only a driver with loads
# counts when it carries no parasitics.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
set loaded_unannotated 0
foreach line [split $annotation "\n"] {
    set name [string trim $line]
    if {$name eq "" || [string match "Found *" $name]} {
        continue
    }
    set driver [get_pins -quiet $name]
    if {$driver eq ""} {
        incr loaded_unannotated
        continue
    }
    set net [get_nets -quiet -of_objects $driver]
    if {$net eq "" || $net eq "NULL"} {
        continue
    }
    if {[llength [get_pins -quiet -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] > 1} {
        incr loaded_unannotated
    }
}
set handle [open $reports/parasitics.rpt w]
puts $handle [string trim $annotation]
puts $handle "loaded_unannotated_drivers = $loaded_unannotated"
close $handle

# ---- worst path of each group
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 4 \
    > $reports/setup.rpt
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 4 \
    > $reports/hold.rpt
