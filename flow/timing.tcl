# one corner a session, as sign-off loads them, started by flow/run.sh
set corner $env(CORNER)
set spread [dict get {slow 1.12 fast 0.88} $corner]
set results $env(RESULTS)

# OpenSTA's with_output_to_variable swallows errors, so a failed report would read as clean.
proc captured {command} {
  sta::redirect_string_begin
  set failed [catch {uplevel 1 $command} message]
  set text [sta::redirect_string_end]
  if {$failed} { error $message }
  return $text
}

read_db $results/6_final.odb
foreach lib $env(LIBERTY) { read_liberty $lib }
read_sdc flow/constraint.sdc
set_propagated_clock [all_clocks]

# The extraction rules are nominal, so capacitance takes the spread of the kit's max and min rule sets.
set source [open $results/6_final.spef]
set spef [read $source]
close $source
if {![regsub {\*C_UNIT 1 PF} $spef "*C_UNIT $spread PF" spef]} { error "6_final.spef has no *C_UNIT 1 PF line" }
set scaled $env(REPORTS)/6_final_$corner.spef
set sink [open $scaled w]
puts -nonewline $sink $spef
close $sink
read_spef $scaled

# every driver with loads annotated
foreach name [regexp -all -inline {\S+/\S+} [captured {report_parasitic_annotation -report_unannotated}]] {
  set net [[get_pins $name] net]
  if {$net ne "NULL" && [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]} {
    error "$name drives a net without parasitics"
  }
}

set unchecked [captured {check_setup -verbose}]
if {[string trim $unchecked] ne ""} { error "check_setup:\n$unchecked" }

set report $env(REPORTS)/timing_$corner.rpt
report_checks -path_delay max -group_path_count 5 -fields {slew cap} -digits 3 > $report
report_checks -path_delay min -group_path_count 5 -fields {slew cap} -digits 3 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]

set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach value [list $setup $hold] {
  if {![string is double -strict $value] || abs($value) > 1e6} { error "no constrained path at $corner: $value" }
}
puts [format "corner %s setup %.4f hold %.4f electrical %d" $corner $setup $hold $electrical]
