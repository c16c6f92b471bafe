# ---------------------------------------------------------------------------
# final_checks.tcl : routing and antenna checks of the final layout
# ---------------------------------------------------------------------------
read_db $::env(FLOW_RESULTS)/6_final.odb

# Routing rules
drt::check_drc -output_file $::env(FLOW_REPORT).drc
set category [[ord::get_db_block] findMarkerCategory DRC]
puts "routing_violations = [$category getMarkerCount]"

# Antenna rules
puts "antenna_violations = [check_antennas -report_file $::env(FLOW_REPORT).antenna]"
