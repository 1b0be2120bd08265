# Derates after loading a stage

# The flow's written constraints drop set_timing_derate, so take it again from the
# committed constraints before the repair after global routing
set constraints [open $::env(BUGTICK_SDC)]
foreach line [split [read $constraints] \n] {
    if {[regexp {^\s*set_timing_derate\s} $line]} { eval $line }
}
close $constraints
