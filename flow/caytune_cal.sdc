# ----------------------------------------------------------------------------
# caytune_cal.sdc   Timing constraints of the calibration logic
# ----------------------------------------------------------------------------

create_clock -name div8 -period 3.125 [get_ports div8]

# Every input but div8 is asynchronous to it and passes a synchroniser or is
# quasi-static during a search, so only internal paths are timed.
set_false_path -from [get_ports {ref rst_n en recal n[*]}]
set_false_path -to [all_outputs]

# on-chip variation
set_timing_derate -late 1.05
set_timing_derate -early 0.95
