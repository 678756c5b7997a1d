# Timing of the routed PRBS7 block

proc fail {message} {
    error "block_timing: $message"
}

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
    return $::env($name)
}

proc readable {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    return $path
}

# Capture what a report command prints
proc captured {script} {
    sta::redirect_string_begin
    set status [catch {uplevel 1 $script} result options]
    set text [sta::redirect_string_end]
    if {$status} {
        return -options $options $result
    }
    return $text
}

# Count the pins and ports on a driver's net besides the driver
proc loads {name} {
    if {[llength [get_ports -quiet $name]] > 0} {
        set net [get_nets -quiet $name]
        if {[llength $net] == 0} {
            return 0
        }
    } elseif {[llength [get_pins -quiet $name]] > 0} {
        set net [[get_pins $name] net]
        if {$net eq "NULL"} {
            return 0
        }
    } else {
        fail "report_parasitic_annotation names $name, which is no pin or port"
    }
    return [expr {[llength [get_pins -quiet -of_objects $net]] + [llength [$net ports]] - 1}]
}

# Worst slack of the max (setup) or min (hold) paths
proc slack {kind} {
    set text [captured [list report_worst_slack -$kind -digits 4]]
    if {![regexp "worst slack $kind\\s+(\\S+)" $text -> value]} {
        fail "no $kind slack in report_worst_slack: [string trim $text]"
    }
    if {![string is double -strict $value]} {
        fail "the $kind slack is no number: $value"
    }
    if {abs($value) >= 1e20} {
        fail "no constrained path for the $kind slack"
    }
    return $value
}

# Subcircuits of a SPICE file as lists of words, comments left out
proc subcircuits {path} {
    set found [dict create]
    set name ""
    foreach line [split [read_text $path] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set name [lindex $words 1]
            set body {}
        }
        if {$name ne ""} {
            lappend body {*}$words
            if {$keyword eq ".ends"} {
                dict set found $name $body
                set name ""
            }
        }
    }
    return $found
}

# Read a whole file
proc read_text {path} {
    set channel [open [readable $path]]
    set text [read $channel]
    close $channel
    return $text
}

# The cells that signoff extracts now must be the netlists that the Liberty was made from
proc same_cells {given} {
    set cells [subcircuits $given]
    if {[dict size $cells] == 0} {
        fail "$given holds no subcircuit"
    }
    dict for {name body} $cells {
        set built [subcircuits build/extracted/$name.spice]
        if {![dict exists $built $name]} {
            fail "build/extracted/$name.spice holds no subcircuit $name"
        }
        if {[dict get $built $name] ne $body} {
            fail "$name: build/extracted/$name.spice differs from the netlist that signoff extracted ($given)"
        }
    }
    return [dict keys $cells]
}

proc main {} {
    set corner [environment SIGNOFF_CORNER]
    set period [environment SIGNOFF_PRBS_CLOCK_NS]
    if {![string is double -strict $period] || $period <= 0} {
        fail "SIGNOFF_PRBS_CLOCK_NS is not a positive number: $period"
    }
    set kit [file join [environment PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell lib]
    set cells [same_cells [environment SIGNOFF_NETLIST]]
    puts "block_timing: [join $cells {, }] as characterised"

    # Read the Liberty of the corner
    switch -- $corner {
        tt {
            set libraries [list lib/leakmux_tt_1p20V_25C.lib $kit/sg13g2_stdcell_typ_1p20V_25C.lib]
        }
        ss {
            set libraries [list lib/leakmux_ss_1p08V_125C.lib $kit/sg13g2_stdcell_slow_1p08V_125C.lib]
        }
        default {
            fail "no Liberty for corner $corner"
        }
    }
    foreach library $libraries {
        puts "block_timing: reading [readable $library]"
        read_liberty $library
    }

    # Link the routed netlist, refusing any cell that has no Liberty
    read_verilog [readable build/block/6_final.v]
    set warnings [captured {set linked [link_design -no_black_boxes prbs7]}]
    if {!$linked} {
        fail "cannot link prbs7: [join [split [string trim $warnings] "\n"] {; }]"
    }
    puts "block_timing: [llength [get_cells *]] instances linked at corner $corner"

    # Read OpenROAD's parasitics, which every net with a load must have
    read_spef [readable build/block/6_final.spef]
    set annotation [captured {report_parasitic_annotation -report_unannotated}]
    if {![regexp {Found (\d+) unannotated drivers\.\n(.*?)Found (\d+) partially unannotated drivers\.(.*)} \
              $annotation -> missing listed partial parts]} {
        fail "cannot read report_parasitic_annotation: [string trim $annotation]"
    }
    if {$partial > 0} {
        fail "$partial drivers are partly annotated in 6_final.spef: [join [regexp -all -inline {\S+} $parts] {, }]"
    }
    set listed [split [string trim $listed] "\n"]
    if {[llength $listed] != $missing} {
        fail "report_parasitic_annotation lists [llength $listed] of $missing unannotated drivers"
    }
    set loaded {}
    foreach driver $listed {
        if {[loads [string trim $driver]] > 0} {
            lappend loaded [string trim $driver]
        }
    }
    if {[llength $loaded] > 0} {
        fail "drivers with loads and no parasitics in 6_final.spef: [join $loaded {, }]"
    }
    puts "block_timing: parasitics on every loaded net ($missing unloaded drivers have none)"

    # Apply the flow's constraints at the corner's clock
    set ::prbs_clock_ns $period
    read_sdc [readable block/prbs7/prbs7.sdc]
    set_propagated_clock [all_clocks]
    set problems [captured {check_setup -verbose}]
    if {[string trim $problems] ne ""} {
        fail "check_setup: [join [lmap line [split [string trim $problems] "\n"] {string trim $line}] {; }]"
    }

    # Report the worst slacks
    puts "block_timing: clock period $period ns, propagated"
    set setup [slack max]
    set hold [slack min]

    # Fail on a clock pulse, slew or capacitance violator, which the two slacks do not show
    set violators [captured {report_check_types -min_pulse_width -max_slew -max_capacitance -violators}]
    if {[string trim $violators] ne ""} {
        fail "violators: [join [lmap line [split [string trim $violators] "\n"] {string trim $line}] {; }]"
    }
    set pulse [captured {report_check_types -min_pulse_width -digits 4}]
    if {![regexp {\(low\)|\(high\)} $pulse]} {
        fail "report_check_types gives no clock pulse width: [string trim $pulse]"
    }
    foreach line [split [string trim $pulse] "\n"] {
        if {[regexp {\((low|high)\)} $line]} {
            puts "block_timing: least pulse width slack: [string trim $line]"
        }
    }
    puts [format "setup_slack_ns = %.4f" $setup]
    puts [format "hold_slack_ns = %.4f" $hold]
}

if {[catch {main} message]} {
    if {![string match "block_timing: *" $message]} {
        set message "block_timing: $message"
    }
    puts stderr $message
    exit 1
}
exit 0
