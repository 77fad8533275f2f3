# Bus constraints of the SG13G2 twin

# set the input edges
set_input_transition 0.1 [all_inputs]

# load the bus wire and the output
set_load 0.01 [get_nets bus]
set_load 0.005 [get_ports y]
