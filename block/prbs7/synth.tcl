# PRBS7 synthesis

# RTL and netlist paths may follow -- on the command line
set root [file normalize [file join [file dirname [info script]] .. ..]]
set rtl [expr {$argc > 0 ? [lindex $argv 0] : "$root/block/prbs7/prbs7.v"}]
set netlist [expr {$argc > 1 ? [lindex $argv 1] : "$root/build/block/prbs7_synth.v"}]
set top prbs7
set shared_outputs {out_p out_n}
set three_state_cells {lm_einvn_* lm_ebufn_*}

# the platform's dont-use cells
set dont_use {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}

proc fail {message} {
  puts stderr "synth: $message"
  exit 1
}

if {![info exists ::env(PDK_ROOT)]} {
  fail "PDK_ROOT is not set"
}
set kit_lib $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set lm_lib $root/lib/leakmux_tt_1p20V_25C.lib

proc report {args} {
  return [yosys tee -q -s result.string {*}$args]
}

foreach path [list $rtl $kit_lib $lm_lib] {
  if {![file isfile $path]} {
    fail "$path not found"
  }
}
set dont_use_args {}
foreach cell $dont_use {
  lappend dont_use_args -dont_use $cell
}

# read the cells as black boxes, then the RTL
yosys read_liberty -lib $lm_lib
yosys read_liberty -lib $kit_lib
yosys read_verilog -defer $rtl
yosys hierarchy -check -top $top

# map glue logic and registers onto the kit's typical corner
yosys synth -flatten -top $top
yosys dfflibmap -liberty $kit_lib {*}$dont_use_args
yosys opt
yosys abc -liberty $kit_lib {*}$dont_use_args
yosys splitnets
yosys opt_clean -purge

# tie constants with kit tie cells
yosys hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean

# Accept the conflicts on the shared outputs, whose drivers are checked below,
# and fail on every other problem that check finds. check -assert would refuse
# the shared outputs too.
set text [report check -mapped]
if {![regexp {Found and reported (\d+) problems} $text -> count]} {
  fail "cannot read the report of check:\n$text"
}
set problems {}
set current ""
foreach line [split $text "\n"] {
  if {[string match "Warning: *" $line]} {
    if {$current ne ""} {
      lappend problems $current
    }
    set current $line
  } elseif {$current ne "" && [regexp {^\s+\S} $line]} {
    append current "\n$line"
  } elseif {$current ne ""} {
    lappend problems $current
    set current ""
  }
}
if {$current ne ""} {
  lappend problems $current
}
if {[llength $problems] != $count} {
  fail "check reported $count problems but [llength $problems] were read:\n$text"
}
set refused {}
foreach problem $problems {
  if {!([regexp {^Warning: multiple conflicting drivers for [^.]+\.\\?(\S+):\n} $problem -> net]
        && [lsearch -exact $shared_outputs $net] >= 0)} {
    lappend refused $problem
  }
}
if {[llength $refused] > 0} {
  fail "check found [llength $refused] problems in $top:\n[join $refused "\n"]"
}

# drivers of the shared outputs
foreach port $shared_outputs {
  if {[string trim [report select -list w:$port]] eq ""} {
    fail "$top has no port $port"
  }
  set drivers [string trim [report select -list w:$port %ci1 t:* %i]]
  if {$drivers eq ""} {
    fail "$port has no driver; it needs an lm_einvn or lm_ebufn output"
  }
  foreach driver [split $drivers "\n"] {
    set dump [report dump $driver]
    if {![regexp {(?n)^\s*cell \\?(\S+) \\?(\S+)$} $dump -> type name]} {
      fail "cannot read the cell $driver that drives $port"
    }
    set matched 0
    foreach pattern $three_state_cells {
      if {[string match $pattern $type]} {
        set matched 1
      }
    }
    if {!$matched} {
      fail "$port is driven by $name ($type), which is not an lm_einvn or lm_ebufn output"
    }
  }
  puts "synth: $port driven by [llength [split $drivers "\n"]] lm_ three-state outputs"
}

# write the netlist
file mkdir [file dirname $netlist]
yosys tee -o [file rootname $netlist].stat stat -liberty $kit_lib -liberty $lm_lib
yosys write_verilog -noattr -noexpr -nohex -nodec $netlist
puts "synth: wrote $netlist"
