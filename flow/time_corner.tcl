read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

set out $::env(FLOW_OUT)
write_sdc -no_timestamp $out/applied.sdc
report_parasitic_annotation
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3 > $out/setup.rpt
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3 > $out/hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/electrical.rpt
report_design_area

puts "timing section begins"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "timing section ends"
