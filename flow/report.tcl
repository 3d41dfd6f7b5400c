# ---------------------------------------------------------------------------
# report.tcl    slack and violations of the routed kitrac_cal
# ---------------------------------------------------------------------------
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb

set block [ord::get_db_block]

# ---------------------------------------------------------------------------
# Routing
# ---------------------------------------------------------------------------
# The checker runs before extraction, because extract_parasitics drops the
# router's patches.
set drc_file $::env(REPORTS_DIR)/7_route_drc.rpt
file delete -force $drc_file
drt::check_drc -output_file $drc_file

set antenna_nets [check_antennas -report_file $::env(REPORTS_DIR)/7_antennas.log]
puts "report: antenna_nets $antenna_nets"

set unrouted 0
foreach net [$block getNets] {
    if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} {
        puts "report: unrouted [$net getName]"
        incr unrouted
    }
}
puts "report: unrouted_nets $unrouted"

# ---------------------------------------------------------------------------
# Parasitics and slack at each corner
# ---------------------------------------------------------------------------
set ::clock_tree_built 1
read_sdc $::env(KITRAC_SDC)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(RESULTS_DIR)/7_report.spef
read_spef $::env(RESULTS_DIR)/7_report.spef

report_checks -path_delay min_max -format full_clock_expanded -digits 3
foreach corner $::env(CORNERS) {
    puts "report: setup_slack $corner [sta::worst_slack -max -corner $corner]"
    puts "report: hold_slack $corner [sta::worst_slack -min -corner $corner]"
}

# untimed paths
puts "report: check_setup_fails [expr {![check_setup -verbose]}]"
