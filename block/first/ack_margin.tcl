# ACK margin of the first block

# Stop with a message
proc fail {message} {
  puts "ack_margin: FAIL: $message"
  exit 1
}

# Find the one driver of a net
proc driver {name} {
  set net [get_nets -quiet $name]
  if {$net eq ""} { fail "net $name not found" }
  set pins [get_pins -quiet -of_objects $net -filter "direction == output"]
  if {[llength $pins] != 1} { fail "net $name has [llength $pins] drivers" }
  return $pins
}

# List the inputs of a pin's cell
proc inputs_of {pin} {
  return [get_pins -of_objects [get_cells -of_objects $pin] -filter "direction == input"]
}

# Read the libraries and the netlist
set here [file dirname [file normalize [info script]]]
set netlist $here/first.v
if {[info exists env(NETLIST)]} { set netlist $env(NETLIST) }
if {![info exists env(FLOW_HOME)]} { fail "FLOW_HOME is not set" }
read_liberty $env(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty $here/../../lib/sluice_tt_1p20V_25C.lib
puts "ack_margin: netlist $netlist"
read_verilog $netlist
link_design first

# Find clean and out_done
set clean [driver clean]
set out_done [driver out_done]
puts "ack_margin: clean from [get_full_name $clean], out_done from [get_full_name $out_done]"

# Read the parasitics
if {[info exists env(SPEF)]} {
  puts "ack_margin: parasitics $env(SPEF)"
  read_spef $env(SPEF)
}

# Open the loops
# Disconnect the outputs of the alarm OR and the input enables, because OpenSTA breaks every loop
# it finds at an arc of its own choice, whatever set_disable_timing says, and times nothing through
# that arc. The latches' set arcs, which the SDC cuts, stay, because clean falls through them.
foreach name {alarm_any/X enable_in_a_lo/Y enable_in_a_hi/Y enable_in_b_lo/Y enable_in_b_hi/Y} {
  set pin [get_pins -quiet $name]
  if {$pin eq ""} { fail "pin $name not found" }
  disconnect_pin [get_full_name [get_nets -of_objects $pin]] $pin
}

# Time a rising rail from an ideal edge at 0 ns
create_clock -name handshake -period 5
set_input_delay -rise 0 -clock handshake [all_inputs]

# Time clean through the input latches only
# Disable the NOR input on alarm_out, because an input alarm sets the output latches too, later,
# and clean falls on the first latch.
set alarm_out [get_pins -quiet -of_objects [get_nets -quiet alarm_out] -filter "direction == input"]
set late [lmap pin $alarm_out { if {[lsearch -exact [inputs_of $clean] $pin] < 0} continue; set pin }]
if {[llength $late] != 1} { fail "no single input of [get_full_name $clean] on alarm_out" }
set_disable_timing $late

# Check that OpenSTA found no loop
# Run a report first, because OpenSTA 3.1.0 crashes when asked for an arrival before any search.
with_output_to_variable search { report_wns }
with_output_to_variable edges { report_disabled_edges }
if {[string match *loop* $edges]} { fail "OpenSTA broke a loop:\n$edges" }

# Measure each rail alone
# Take the later of the earliest rises of out_done through each input of its C-element alone,
# because the C-element rises only after both.
set joins [inputs_of $out_done]
set least ""
foreach bus {A0 A1 B0 B1} {
  for {set bit 0} {$bit < 8} {incr bit} {
    set rail "$bus\[$bit\]"
    set others [lsearch -all -inline -not -exact [all_inputs] [get_ports $rail]]
    set_disable_timing $others
    set fall [get_property $clean arrival_max_fall]
    set rises {}
    foreach join $joins {
      set_disable_timing [lsearch -all -inline -not -exact $joins $join]
      lappend rises [get_property $out_done arrival_min_rise]
      unset_disable_timing [lsearch -all -inline -not -exact $joins $join]
    }
    unset_disable_timing $others
    foreach value [list $fall {*}$rises] {
      if {![string is double -strict $value] || [string match -nocase *inf* $value]} {
        fail "$rail: clean falls at $fall, out_done rises at $rises"
      }
    }
    set rise [tcl::mathfunc::max {*}$rises]
    set margin [expr {$rise - $fall}]
    set through [lmap join $joins value $rises { format "%s %.3f" [get_full_name $join] $value }]
    puts [format "ack_margin: %-5s clean falls %.3f, out_done rises %.3f (%s), margin %.3f ns" \
      $rail $fall $rise [join $through ", "] $margin]
    if {$least eq "" || $margin < [lindex $least 0]} { set least [list $margin $rail $fall $rise] }
    lappend falls $fall
    lappend earliest $rise
  }
}

# Report the least margin
puts [format "ack_margin: clean falls %.3f to %.3f ns, out_done rises %.3f to %.3f ns" \
  [tcl::mathfunc::min {*}$falls] [tcl::mathfunc::max {*}$falls] \
  [tcl::mathfunc::min {*}$earliest] [tcl::mathfunc::max {*}$earliest]]
puts [format "ack_margin: least margin %.3f ns at %s (clean %.3f, out_done %.3f)" {*}$least]
