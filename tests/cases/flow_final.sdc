###############################################################################
# Created by write_sdc
###############################################################################
current_design caytune_cal
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name div8 -period 3.1250 [get_ports {div8}]
set_propagated_clock [get_clocks {div8}]
set_false_path\
    -from [list [get_ports {en}]\
           [get_ports {n[0]}]\
           [get_ports {n[10]}]\
           [get_ports {n[11]}]\
           [get_ports {n[1]}]\
           [get_ports {n[2]}]\
           [get_ports {n[3]}]\
           [get_ports {n[4]}]\
           [get_ports {n[5]}]\
           [get_ports {n[6]}]\
           [get_ports {n[7]}]\
           [get_ports {n[8]}]\
           [get_ports {n[9]}]\
           [get_ports {recal}]\
           [get_ports {ref}]\
           [get_ports {rst_n}]]
set_false_path\
    -to [list [get_ports {code[0]}]\
           [get_ports {code[1]}]\
           [get_ports {code[2]}]\
           [get_ports {code[3]}]\
           [get_ports {code[4]}]\
           [get_ports {done}]\
           [get_ports {hold}]]
###############################################################################
# Environment
###############################################################################
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
