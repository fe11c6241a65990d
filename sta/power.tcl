# Cell power in OpenSTA, from ESSO_STA_LIBRARY, _CELL, _TOGGLE, _HELD (pin level ...), _OUTPUT, _LOAD_PF,
# _INTERVAL_NS, _SLEW_NS, _ENABLED (1|0), _NETLIST

proc setting {name} {
  global env
  set variable "ESSO_STA_$name"
  if {![info exists env($variable)] || $env($variable) eq ""} {
    error "$variable is not set"
  }
  return $env($variable)
}

proc number {name least} {
  set value [setting $name]
  if {![string is double -strict $value] || $value < $least} {
    error "ESSO_STA_$name is $value, and it must be a number of at least $least"
  }
  return $value
}

proc report {args} {
  puts "esso_power [join $args]"
}

# read the settings
set library [setting LIBRARY]
set cell [setting CELL]
set netlist [setting NETLIST]
set load [number LOAD_PF 0.0]
set interval [number INTERVAL_NS 1e-6]
set slew [number SLEW_NS 1e-6]
set enabled [setting ENABLED]
if {$enabled ne "1" && $enabled ne "0"} {
  error "ESSO_STA_ENABLED is $enabled, and it must be 1 or 0"
}
set toggle [setting TOGGLE]
set output [setting OUTPUT]
# HELD may be empty, for a cell with one input
if {![info exists env(ESSO_STA_HELD)]} {
  error "ESSO_STA_HELD is not set"
}
set held $env(ESSO_STA_HELD)
if {[llength $held] % 2} {
  error "ESSO_STA_HELD is $held, and it must be pairs of a pin and a level"
}
set inputs [list $toggle]
foreach {pin level} $held {
  if {$level ne "1" && $level ne "0"} {
    error "ESSO_STA_HELD holds level $level for $pin, and it must be 1 or 0"
  }
  lappend inputs $pin
}
set pins [concat $inputs [list $output]]
if {[llength [lsort -unique $pins]] != [llength $pins]} {
  error "the pins $pins are not all different"
}

# read the library and take commands in ns and pF
# read_liberty resets the command units to the library's own, so they are set after it.
read_liberty $library
set_cmd_units -time ns -capacitance pF
if {[llength [get_lib_cells -quiet */$cell]] != 1} {
  error "cell $cell is not in $library"
}

# write and link one instance
set stream [open $netlist w]
set connections {}
foreach pin $pins {
  lappend connections ".$pin\($pin\)"
}
puts $stream "module esso_power ([join $pins {, }]);"
foreach pin $inputs {
  puts $stream "  input $pin;"
}
puts $stream "  output $output;"
puts $stream "  $cell driver ([join $connections {, }]);"
puts $stream "endmodule"
close $stream
read_verilog $netlist
link_design esso_power

# set the load and the input slews
set_load $load [get_ports $output]
set_input_transition $slew [get_ports $inputs]

# hold the other inputs and toggle one once every interval
# OpenSTA 3.1.0 leaves set_case_analysis out of power, so a held input has a zero density and a duty of 0 or 1.
# With no clock -activity is refused, so the toggling input is given -density, in transitions per ns.
foreach {pin level} $held {
  set_power_activity -input_ports [get_ports $pin] -density 0 -duty $level
}
set_power_activity -input_ports [get_ports $toggle] -density [expr {1.0 / $interval}] -duty 0.5

# silence the output while it is three-stated
# OpenSTA propagates the output's activity through the function and ignores three_state.
if {!$enabled} {
  set_power_activity -pins [get_pins driver/$output] -density 0 -duty 0.5
}

# print the settings and the activities in use
report library $library
report cell $cell
report enabled $enabled
report load_pf $load
report interval_ns $interval
report slew_ns $slew
foreach pin $pins {
  report activity $pin [get_property [get_pins driver/$pin] activity]
}
if {!$enabled} {
  report note $output activity set to zero because OpenSTA ignores three_state when it propagates activity
}

# print the power of the instance
lassign [sta::instance_power [get_cells driver] [sta::cmd_scene]] internal switching leakage total
report internal_w [format %.9e $internal]
report switching_w [format %.9e $switching]
report leakage_w [format %.9e $leakage]
report total_w [format %.9e $total]
report end
