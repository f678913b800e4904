#------------------------------------------------------------------------------
# timing.tcl   routed blechop_ctrl timed at one corner
#------------------------------------------------------------------------------

set corner   $::env(TIMING_CORNER)
set rc_scale $::env(TIMING_RC_SCALE)

# Design
read_liberty $::env(TIMING_LIBERTY)
read_db      $::env(TIMING_DB)
read_sdc     $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# Parasitics
# The platform's OpenRCX rules hold one nominal corner, so its values are
# scaled as a whole for the slow and fast corners.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RULES)
adjust_rc -res_factor $rc_scale -cc_factor $rc_scale -gndc_factor $rc_scale
write_spef $::env(TIMING_SPEF)
read_spef  $::env(TIMING_SPEF)

# Reports
puts "timing corner $corner"
puts "rc scale $rc_scale"
report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -fields {slew cap} -digits 4
report_checks -path_delay min -fields {slew cap} -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
