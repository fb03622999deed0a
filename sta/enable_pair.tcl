# Enable arc delays of a late and early library pair (mebus/check/stapair.py reads the ENABLEPAIR lines)
#
#   sta -no_init -no_splash -exit sta/enable_pair.tcl
#
# This OpenSTA has no -tclargs, so the inputs come from the environment:
#
#   MEBUS_LATE   the late library, read with -max
#   MEBUS_EARLY  the early library, read with -min
#   MEBUS_WORK   a folder for the netlist written here
#   MEBUS_SLEW   input slew on every input port (s)
#   MEBUS_LOAD   load on every output port (F)
#
# One instance per cell of the late library, every pin on a port of its own. Every
# figure is in SI units (s, F):
#
#   ENABLEPAIR library LATE_NAME EARLY_NAME
#   ENABLEPAIR cell CELL INSTANCE
#   ENABLEPAIR arc CELL FROM TO FROM_EDGE TO_EDGE SLEW_MIN SLEW_MAX NET_CAP_MIN NET_CAP_MAX DELAY_MIN DELAY_MAX WHEN
#   ENABLEPAIR end ARC_COUNT
#
# SLEW is the slew OpenSTA holds on the arc's from pin, NET_CAP the capacitance of the
# output net, and WHEN the arc's condition ("-" for none).

proc setting {name} {
  global env
  if {![info exists env($name)] || $env($name) eq ""} {
    error "enable_pair: $name is not set"
  }
  return $env($name)
}

proc number {value} {
  return [format %.10e $value]
}

proc read_library {path min_max} {
  set before [get_libs -quiet *]
  read_liberty $min_max $path
  set added {}
  foreach library [get_libs -quiet *] {
    if {[lsearch -exact $before $library] < 0} {
      lappend added $library
    }
  }
  if {[llength $added] != 1} {
    error "enable_pair: $path added [llength $added] libraries, not one"
  }
  return [lindex $added 0]
}

# libraries

set late_path [setting MEBUS_LATE]
set early_path [setting MEBUS_EARLY]
set work [setting MEBUS_WORK]
set slew [setting MEBUS_SLEW]
set load [setting MEBUS_LOAD]

set late [read_library $late_path -max]
set early [read_library $early_path -min]
set late_name [get_name $late]
puts "ENABLEPAIR library $late_name [get_name $early]"

# netlist

set cells [get_lib_cells -quiet $late_name/*]
if {[llength $cells] == 0} {
  error "enable_pair: $late_name holds no cell"
}

set port_names {}
set declarations {}
set body {}
set outputs {}
foreach cell $cells {
  set cell_name [get_name $cell]
  set instance "u_$cell_name"
  set connections {}
  foreach lib_pin [get_lib_pins -quiet [get_full_name $cell]/*] {
    set pin_name [get_name $lib_pin]
    set port "${cell_name}_$pin_name"
    set direction [get_property $lib_pin direction]
    switch $direction {
      input { lappend declarations "  input $port;" }
      output - tristate {
        lappend declarations "  output $port;"
        lappend outputs [list $instance $pin_name]
      }
      default { error "enable_pair: pin $pin_name of $cell_name is $direction" }
    }
    lappend port_names $port
    lappend connections ".$pin_name\($port\)"
  }
  lappend body "  $cell_name $instance ([join $connections {, }]);"
  puts "ENABLEPAIR cell $cell_name $instance"
}

file mkdir $work
set verilog [file join $work enable_pair.v]
set stream [open $verilog w]
puts $stream "module mebus_enable_pair ([join $port_names {, }]);"
puts $stream [join $declarations "\n"]
puts $stream [join $body "\n"]
puts $stream "endmodule"
close $stream

read_verilog $verilog
link_design mebus_enable_pair

# constraints, converted from SI to the command units

set_input_transition [sta::time_sta_ui $slew] [all_inputs]
set_load [sta::capacitance_sta_ui $load] [all_outputs]

sta::find_delays
set scene [sta::cmd_scene]

# enable arcs

set count 0
foreach item $outputs {
  lassign $item instance pin_name
  set to_pin [sta::find_pin $instance/$pin_name]
  set net [$to_pin net]
  set caps [list [number [$net capacitance $scene min]] [number [$net capacitance $scene max]]]
  set cell_name [get_name [[$to_pin instance] cell]]
  foreach edge [get_timing_edges -to $instance/$pin_name] {
    if {[$edge role] ne "tristate enable"} {
      continue
    }
    set from_pin [$edge from_pin]
    set vertex [lindex [$from_pin vertices] 0]
    set when [$edge cond]
    if {$when eq ""} {
      set when "-"
    }
    foreach arc [$edge timing_arcs] {
      set from_edge [sta::TimingArc_from_edge_name $arc]
      set to_edge [sta::TimingArc_to_edge_name $arc]
      set slews [list [number [$vertex slew $from_edge min]] [number [$vertex slew $from_edge max]]]
      set delays [list [number [$edge arc_delay $arc $scene min]] [number [$edge arc_delay $arc $scene max]]]
      puts "ENABLEPAIR arc $cell_name [get_name [$from_pin port]] $pin_name $from_edge $to_edge\
            [join $slews] [join $caps] [join $delays] $when"
      incr count
    }
  }
}

puts "ENABLEPAIR end $count"
