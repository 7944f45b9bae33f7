# Each stage of the pipeline is a ring: a register's outputs reach the next
# register, whose ko returns through the completion C-element to the first
# register's ki. The rings are broken on the ki arcs of the registers, since
# ki is an acknowledge and not a data path; the data arcs from t_d and f_d
# stay, so that the paths from the input ports to the output ports are timed.

# r1_0 and r1_1: ring through the AND and OR gates, r2 and c2
set_disable_timing -from ki [get_cells r1_0]
set_disable_timing -from ki [get_cells r1_1]

# r2_0 and r2_1: ring through r3 and c3
set_disable_timing -from ki [get_cells r2_0]
set_disable_timing -from ki [get_cells r2_1]

# r3_0 and r3_1: ring through the receiver, from z0 and z1 back to ki
set_disable_timing -from ki [get_cells r3_0]
set_disable_timing -from ki [get_cells r3_1]

# ports
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]
set_load 0.005 [all_outputs]
