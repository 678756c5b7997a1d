# Flow steps that rewire the lm_ instances

# Release the lm_ instances for one command, then hold them again
# The flow has no hook between these commands and the timing repair that follows them
# in the same step, so the command itself is wrapped.
proc prbs7_release {command} {
    rename $command prbs7_held_$command
    proc $command {args} [string map [list @command@ $command] {
        set fixed [get_cells -filter "ref_name =~ lm_*"]
        if {[llength $fixed] == 0} {
            error "prbs7: the block has no lm_ instance"
        }
        unset_dont_touch $fixed
        catch {prbs7_held_@command@ {*}$args} result options
        set_dont_touch $fixed
        puts "prbs7: [llength $fixed] lm_ instances are dont_touch again after @command@"
        return -options $options $result
    }]
}

# Let the clock tree reach every CLK pin, which a dont_touch instance refuses
prbs7_release clock_tree_synthesis

# Put a kit buffer between each input and its lm_ loads, where hold repair can add delay
# Hold repair stops with an error on a net whose loads are all dont_touch.
prbs7_release buffer_ports
