# PRBS7 block extraction

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

# paths from the project root, unless the environment names others
set top [setting PRBS7_TOP prbs7]
set gds [file normalize [setting PRBS7_GDS build/block/6_final.gds]]
set netlist [file normalize [setting PRBS7_NETLIST build/block/prbs7_extracted.spice]]
set work [file normalize [setting PRBS7_WORK build/block/extract]]
set required [setting PRBS7_NETS \
    "clk load seed\[1\] seed\[2\] seed\[3\] seed\[4\] seed\[5\] seed\[6\] seed\[7\] mode\[0\] mode\[1\]\
     oe_b strong out_p out_n q1 q2 q3 q4 q5 q6 q7 VDD VSS"]

# Rewrite the netlist: the top cell's own name, and pre_layout=0 on every device,
# because the kit's MOS models add their own overlap and fringe capacitance to a
# schematic device, which the extraction has already counted. Magic writes the
# capacitors in an order that changes from run to run, so they are sorted.
proc finish {raw netlist flat top} {
    set input [open $raw r]
    set lines [split [read $input] "\n"]
    close $input
    set devices 0
    set capacitors {}
    set ports {}
    set in_header 0
    set output [open $netlist w]
    foreach line $lines {
        set words [regexp -inline -all {\S+} $line]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $flat} {
            set line [regsub "^\\.subckt $flat" $line ".subckt $top"]
            set ports [lrange $words 2 end]
            set in_header 1
        } elseif {$in_header && [lindex $words 0] eq "+"} {
            lappend ports {*}[lrange $words 1 end]
        } else {
            set in_header 0
        }
        if {[regexp {^[Xx]\S*\s.*\msg13_(lv|hv)_(nmos|pmos)\M} $line]} {
            append line " pre_layout=0"
            incr devices
        }
        if {[regexp {^[Cc]\S*\s+(\S+)\s+(\S+)\s+(.*)$} $line -> first second value]} {
            lappend capacitors [list {*}[lsort [list $first $second]] $value]
            continue
        }
        if {[regexp {^\.ends} $line]} {
            set index 0
            foreach capacitor [lsort -index 0 [lsort -index 1 [lsort -index 2 $capacitors]]] {
                puts $output "C$index [join $capacitor { }]"
                incr index
            }
            set line ".ends $top"
        }
        puts $output $line
    }
    close $output
    return [list $devices $ports]
}

if {[catch {
    crashbackups stop
    drc off
    if {![file exists $gds]} { error "routed GDS missing: $gds" }
    file delete -force $netlist
    file mkdir $work
    file mkdir [file dirname $netlist]
    cd $work

    # read the routed layout
    gds read $gds
    if {[cellname list exists $top] eq 0} { error "$gds has no cell $top" }
    load $top
    select top cell
    expand

    # ports from the top cell's labels, then one flat cell
    port makeall
    set flat ${top}_flat
    flatten $flat
    load $flat
    select top cell

    # devices and capacitance, no resistance
    extract do local
    extract no resistance
    extract do aliases
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o [file join $work $flat.spice]

    # check the netlist
    set result [finish [file join $work $flat.spice] $netlist.new $flat $top]
    set devices [lindex $result 0]
    set ports [lindex $result 1]
    if {$devices == 0} { error "no MOS devices in the extracted netlist" }
    set missing {}
    foreach name $required {
        if {[lsearch -exact $ports $name] < 0} { lappend missing $name }
    }
    if {[llength $missing] > 0} {
        error "not labelled in the top cell of $gds: [join $missing {, }] (ports found: [join $ports { }])"
    }
    file rename -force $netlist.new $netlist
    puts "extracted $top: $devices MOS devices, [llength $ports] ports, written to $netlist"
} problem]} {
    puts stderr "extract.tcl: error: $problem"
    exit 1
}
quit -noprompt
