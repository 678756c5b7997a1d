# Fixed cells of the PRBS7 block

# Connect the supply pins first, because global_connect passes over dont_touch instances
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# Hold every lm_ instance
set fixed [get_cells -filter "ref_name =~ lm_*"]
if {[llength $fixed] == 0} {
    error "prbs7: the netlist has no lm_ instance to hold"
}
set_dont_touch $fixed
puts "prbs7: [llength $fixed] lm_ instances are dont_touch"

# Hold the shared outputs, so that no buffer parts them from their three-state drivers
foreach name {out_p out_n} {
    set net [get_nets -quiet $name]
    if {[llength $net] == 0} {
        error "prbs7: the netlist has no net $name"
    }
    set_dont_touch $net
}
