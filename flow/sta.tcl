foreach name {CORNER LIBERTY ODB SPEF SCALE SDC} {
  if {![info exists ::env(FLOW_$name)]} { error "FLOW_$name is not set" }
}

foreach library $::env(FLOW_LIBERTY) {
  read_liberty $library
}
read_db $::env(FLOW_ODB)

set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)

# corner capacitance
set source [open $::env(FLOW_SPEF)]
set text [read $source]
close $source
if {![regsub {\*C_UNIT 1 PF} $text "*C_UNIT $::env(FLOW_SCALE) PF" text]} {
  error "$::env(FLOW_SPEF) has no *C_UNIT 1 PF line"
}
set scaled [file rootname $::env(FLOW_SPEF)]_$::env(FLOW_CORNER).spef
set target [open $scaled w]
puts -nonewline $target $text
close $target
read_spef $scaled

# every driven net must carry parasitics; the tree builder's dummy loads drive nothing
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
if {![regexp {Found \d+ unannotated drivers.*Found (\d+) partially unannotated drivers} $annotation -> partial]} {
  error "unreadable parasitic annotation report: $annotation"
}
set bare {}
foreach line [split $annotation "\n"] {
  if {![regexp {^ (\S+)$} $line -> pin]} continue
  set net [get_nets -quiet -of_objects [get_pins $pin]]
  if {$net ne "" && $net ne "NULL"} { lappend bare $pin }
}
if {$partial || [llength $bare]} {
  error "parasitics missing at $::env(FLOW_CORNER): $partial partly annotated, unannotated [join $bare]"
}

# unconstrained endpoints, missing delays or clocks and loops fail the corner
sta::redirect_string_begin
check_setup -verbose
set problems [string trim [sta::redirect_string_end]]
if {$problems ne ""} {
  puts $problems
  error "check_setup is not clean at $::env(FLOW_CORNER)"
}

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# a slack of a second or more is the timer's infinity, left where no path is timed
foreach {name side} {setup max hold min} {
  set slack [sta::worst_slack_cmd $side]
  if {$slack >= 1.0} { error "no $name path is timed at $::env(FLOW_CORNER)" }
  set $name [sta::time_sta_ui $slack]
}
puts "slack $::env(FLOW_CORNER) setup $setup hold $hold"
