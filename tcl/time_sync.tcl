# OpenSTA: the clock-to-Q path of a synchroniser's first flip-flop into the second one's D pin,
# for both edges at that pin. Inputs come from the environment, because sta takes no arguments.
foreach name {PATHS_LIBERTY PATHS_NETLIST PATHS_TOP PATHS_REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "time_sync.tcl: $name is not set"
  }
}

read_liberty $::env(PATHS_LIBERTY)
read_verilog $::env(PATHS_NETLIST)
link_design $::env(PATHS_TOP)

# clock and inputs at a kit index slew (ns)
set slew 0.0966
create_clock -name clk -period 10 [get_ports clk]
set_clock_transition $slew [get_clocks clk]
set_input_transition $slew [all_inputs]
set_input_delay 0 -clock clk [get_ports {d rst_n}]

# the one cell with a pin of the given direction on a port's net
proc cell_on_port {port direction} {
  set cells {}
  foreach pin [get_pins -of_objects [get_nets $port]] {
    if {[get_property $pin direction] eq $direction} {
      lappend cells [get_name [get_cells -of_objects $pin]]
    }
  }
  if {[llength $cells] != 1} {
    error "time_sync.tcl: port $port reaches [llength $cells] cell pins of direction $direction, not one"
  }
  return [lindex $cells 0]
}

# first flip-flop: fed by port d; second: drives port q
set first [cell_on_port d input]
set second [cell_on_port q output]

# the first one's clock pin on clk, and the second one's input pin on a net the first drives
set clock_pin ""
foreach pin [get_pins -of_objects [get_nets clk]] {
  if {[get_name [get_cells -of_objects $pin]] eq $first} { set clock_pin [get_full_name $pin] }
}
set data_pin ""
foreach out [get_pins -of_objects [get_cells $first] -filter "direction == output"] {
  set net [get_nets -quiet -of_objects $out]
  if {$net eq ""} { continue }
  foreach pin [get_pins -of_objects $net] {
    if {[get_name [get_cells -of_objects $pin]] eq $second && [get_property $pin direction] eq "input"} {
      set data_pin [get_full_name $pin]
    }
  }
}
if {$clock_pin eq "" || $data_pin eq ""} {
  error "time_sync.tcl: no path from $first on clk to an input pin of $second"
}

sta::redirect_file_begin $::env(PATHS_REPORT)
report_units
foreach edge {rise fall} {
  report_checks -from [get_pins $clock_pin] -${edge}_to [get_pins $data_pin] -path_delay max \
    -fields {slew cap input_pins fanout} -digits 6
}
sta::redirect_file_end
