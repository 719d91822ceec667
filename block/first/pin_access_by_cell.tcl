# Pin access time by cell

# Find the platform and the placed block
if {![info exists ::env(FLOW_HOME)]} {
  puts "pin_access_by_cell: FLOW_HOME is not set"
  exit 1
}
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set root [file normalize [file join [file dirname [info script]] ../..]]
set results $root/build/block/results/ihp-sg13g2/first/base
set keep [expr { [info exists ::env(KEEP)] ? $::env(KEEP) : "" }]
set threads [expr { [info exists ::env(THREADS)] ? $::env(THREADS) : 4 }]
set verbose [expr { [info exists ::env(VERBOSE)] ? $::env(VERBOSE) : 1 }]

# Load the design as the global route step does
# Leave the SDC unread: its set_disable_timing names instances that may be deleted, and pin
# access uses no timing.
read_liberty $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty $root/lib/sluice_tt_1p20V_25C.lib
read_db $results/4_cts.odb
source $platform/setRC.tcl
set_thread_count $threads

proc seconds { clock } {
  scan $clock %d:%d:%d hours minutes secs
  return [expr { 3600 * $hours + 60 * $minutes + $secs }]
}

proc kept { keep master } {
  foreach pattern $keep {
    if { [string match $pattern $master] } {
      return 1
    }
  }
  return 0
}

# Delete the instances of other masters
set block [ord::get_db_block]
if { $keep ne "" } {
  puts "Keeping the instances of $keep"
  foreach inst [$block getInsts] {
    if { ![kept $keep [[$inst getMaster] getName]] } {
      odb::dbInst_destroy $inst
    }
  }
}

# Count the instances left
set counts [dict create]
foreach inst [$block getInsts] {
  dict incr counts [[$inst getMaster] getName]
}
set masters {}
foreach master [lsort [dict keys $counts]] {
  lappend masters "$master [dict get $counts $master]"
}
puts "Instances: [llength [$block getInsts]] ([join $masters {, }])"
if {[llength [$block getInsts]] == 0} {
  puts "pin_access_by_cell: no instance matches KEEP ($keep)"
  exit 1
}

# Run pin access
puts "Running pin access on $threads threads"
set wall [lindex [time { tee -variable output [list pin_access -verbose $verbose] }] 0]

# Read the router's figures from its last line of each kind
proc figures {output pattern count} {
  set found [regexp -all -inline -- $pattern $output]
  if {[llength $found] == 0} {
    puts "pin_access_by_cell: no line of the router matches {$pattern}"
    exit 1
  }
  return [lrange $found end-[expr {$count - 1}] end]
}
set master_pins [figures $output {Complete (\d+) pins} 1]
set unique [figures $output {#unique  instances\s*=\s*(\d+)} 1]
set pins [figures $output {#stdCellPinCnt\s*=\s*(\d+)} 1]
lassign [figures $output {cpu time = (\S+), elapsed time = (\S+),} 2] cpu elapsed
puts "Pin access: $unique unique instances, $master_pins unique instance pins, $pins instance pins"
puts [format "Pin access time: elapsed %d s, cpu %d s, whole command %.1f s" \
  [seconds $elapsed] [seconds $cpu] [expr { $wall / 1e6 }]]
