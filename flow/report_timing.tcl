# ----------------------------------------------------------------------------
# report_timing.tcl      routed tmode timed at one corner
# ----------------------------------------------------------------------------

read_liberty $::env(TMODE_LIB)
read_db      $::env(TMODE_ODB)
read_sdc     $::env(TMODE_SDC)
read_spef    $::env(TMODE_SPEF)
set_propagated_clock [all_clocks]

# Set again after the SDC, so that the figures carry the derate whatever the
# SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---- parasitics ------------------------------------------------------------
# A driver with no net, such as a clock tree's dummy load, has nothing to
# annotate, so those are listed for the parser to set aside.

puts "== annotation"
report_parasitic_annotation -report_unannotated
foreach instance [[ord::get_db_block] getInsts] {
    foreach terminal [$instance getITerms] {
        if {[$terminal isOutputSignal] && [$terminal getNet] eq "NULL"} {
            puts "floating [$instance getName]/[[$terminal getMTerm] getName]"
        }
    }
}

# ---- constraints -----------------------------------------------------------

puts "== check_setup"
check_setup -verbose

# ---- slack -----------------------------------------------------------------

puts "== slack"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

puts "== paths"
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
