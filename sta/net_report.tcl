# Net report for mebus's net check (mebus/check/nets.py reads the NETCHECK lines)
#
#   sta -no_init -no_splash -exit sta/net_report.tcl
#
# This OpenSTA has no -tclargs, so the inputs come from the environment:
#
#   MEBUS_LIBERTY  the kit's Liberty
#   MEBUS_VERILOG  the case netlist
#   MEBUS_TOP      its top module
#   MEBUS_SPEF     the case parasitics
#   MEBUS_NETS     a Tcl list of {net driver_pin} pairs
#
# Every figure is in SI units (F, ohm, s):
#
#   NETCHECK net NET DRIVER
#   NETCHECK wire NET CAPACITANCE
#   NETCHECK pin NET PIN DIRECTION IS_DRIVER IS_LOAD RISE FALL STA_MAX
#   NETCHECK elmore NET DRIVER LOAD rise|fall DELAY
#   NETCHECK pi NET DRIVER rise|fall C_NEAR R_PI C_FAR   (or "none")
#   NETCHECK end NET_COUNT

proc setting {name} {
  global env
  if {![info exists env($name)] || $env($name) eq ""} {
    error "net_report: $name is not set"
  }
  return $env($name)
}

proc number {value} {
  return [format %.10e $value]
}

# Liberty pin capacitance
#
# This OpenSTA gives a Liberty port's capacitance to Tcl only as the rise maximum (the
# capacitance property) and as the extreme over both edges (LibertyPort capacitance), so
# the fall maximum is read from the Liberty text here. We follow OpenSTA's reader: the
# upper value of rise_ or fall_capacitance_range, else rise_ or fall_capacitance, else
# capacitance. The net check holds these figures against OpenSTA's own.

proc quote_regexp {text} {
  regsub -all {[][{}()*+?.\\^$|]} $text {\\&} quoted
  return $quoted
}

proc group_body {text pattern what} {
  if {![regexp -indices -- $pattern $text match]} {
    error "net_report: $what is not in the Liberty"
  }
  set open [lindex $match 1]
  set depth 0
  set at $open
  while {[regexp -indices -start $at {[{}]} $text brace]} {
    set at [lindex $brace 0]
    if {[string index $text $at] eq "\{"} {
      incr depth
    } else {
      incr depth -1
      if {$depth == 0} {
        return [string range $text [expr {$open + 1}] [expr {$at - 1}]]
      }
    }
    incr at
  }
  error "net_report: the group of $what has no closing brace"
}

proc liberty_unit {text} {
  if {![regexp {capacitive_load_unit\s*\(\s*([0-9.eE+-]+)\s*,\s*"?(\w+)"?\s*\)} $text -> scale unit]} {
    error "net_report: the Liberty has no capacitive_load_unit"
  }
  set units {ff 1e-15 pf 1e-12}
  set unit [string tolower $unit]
  if {![dict exists $units $unit]} {
    error "net_report: unknown capacitive_load_unit $unit"
  }
  return [expr {$scale * [dict get $units $unit]}]
}

proc attribute {body name} {
  if {[regexp [format {(?:^|[\s;])%s\s*:\s*"?([0-9.eE+-]+)"?\s*;} $name] $body -> value]} {
    return $value
  }
  return ""
}

proc liberty_pin_caps {cell port} {
  global liberty_text liberty_scale cell_bodies pin_caps
  set key "$cell/$port"
  if {[info exists pin_caps($key)]} {
    return $pin_caps($key)
  }
  if {![info exists cell_bodies($cell)]} {
    set cell_bodies($cell) [group_body $liberty_text \
      [format {(?:^|\s)cell\s*\(\s*"?%s"?\s*\)\s*\{} [quote_regexp $cell]] "cell $cell"]
  }
  set body [group_body $cell_bodies($cell) \
    [format {(?:^|\s)pin\s*\(\s*"?%s"?\s*\)\s*\{} [quote_regexp $port]] "pin $port of $cell"]

  # pin-level attributes only
  while {[regsub -all {\{[^{}]*\}} $body {} body]} {}

  set caps {}
  foreach edge {rise fall} {
    set range_pattern [format {(?:^|[\s;])%s_capacitance_range\s*\(\s*([0-9.eE+-]+)\s*,\s*([0-9.eE+-]+)\s*\)} $edge]
    if {[regexp $range_pattern $body -> low high]} {
      set value $high
    } elseif {[set value [attribute $body ${edge}_capacitance]] ne ""} {
    } elseif {[set value [attribute $body capacitance]] ne ""} {
    } else {
      error "net_report: pin $port of $cell has no capacitance"
    }
    lappend caps [expr {$value * $liberty_scale}]
  }
  set pin_caps($key) $caps
  return $caps
}

# design

set liberty [setting MEBUS_LIBERTY]
set verilog [setting MEBUS_VERILOG]
set top [setting MEBUS_TOP]
set spef [setting MEBUS_SPEF]
set nets [setting MEBUS_NETS]

read_liberty $liberty
read_verilog $verilog
link_design $top
read_spef $spef

set stream [open $liberty r]
set liberty_text [read $stream]
close $stream
set liberty_scale [liberty_unit $liberty_text]

# The reduced pi and Elmore models exist only after delay calculation.
sta::find_delays
set scene [sta::cmd_scene]

# nets

foreach item $nets {
  if {[llength $item] != 2} {
    error "net_report: MEBUS_NETS entry '$item' is not a net and a driver pin"
  }
  lassign $item net_name driver_name
  set net [sta::find_net $net_name]
  if {$net eq "NULL"} {
    error "net_report: no net $net_name"
  }
  set driver [sta::find_pin $driver_name]
  if {$driver eq "NULL"} {
    error "net_report: no pin $driver_name"
  }
  if {[get_full_name [$driver net]] ne $net_name} {
    error "net_report: $driver_name is not on net $net_name"
  }
  if {![$driver is_driver]} {
    error "net_report: $driver_name does not drive $net_name"
  }

  report_net -digits 8 $net_name
  puts "NETCHECK net $net_name $driver_name"
  puts "NETCHECK wire $net_name [number [$net wire_capacitance $scene max]]"

  set loads {}
  foreach pin [sta::net_connected_pins_sorted $net] {
    if {[$pin is_hierarchical]} {
      continue
    }
    set pin_name [get_full_name $pin]
    set port [$pin liberty_port]
    if {$port eq "NULL"} {
      error "net_report: pin $pin_name on $net_name has no Liberty port"
    }
    set cell [get_name [[$pin instance] cell]]
    lassign [liberty_pin_caps $cell [$port name]] rise fall
    puts [format "NETCHECK pin %s %s %s %d %d %s %s %s" $net_name $pin_name [sta::pin_direction $pin] \
            [$pin is_driver] [$pin is_load] [number $rise] [number $fall] \
            [number [$port capacitance $scene max]]]
    if {[$pin is_load]} {
      lappend loads $pin
    }
  }

  foreach load $loads {
    foreach edge {rise fall} {
      puts "NETCHECK elmore $net_name $driver_name [get_full_name $load] $edge\
            [number [sta::find_elmore $driver $load $edge max]]"
    }
  }

  foreach edge {rise fall} {
    set pi [sta::find_pi_elmore $driver $edge max]
    if {[llength $pi] == 3} {
      lassign $pi c_near r_pi c_far
      puts "NETCHECK pi $net_name $driver_name $edge [number $c_near] [number $r_pi] [number $c_far]"
    } else {
      puts "NETCHECK pi $net_name $driver_name $edge none"
    }
  }
}

puts "NETCHECK end [llength $nets]"
