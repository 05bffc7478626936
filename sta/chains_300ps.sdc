# 300 ps and 5 fF, in the ns and pF of the epsilon_sheet Liberty at every corner
set_input_transition 0.3 [all_inputs]
set_load 0.005 [all_outputs]
# the heavy loads of inv_16, about nine times its input capacitance
set_load 0.3 [get_ports y0]
set_load 0.3 [get_ports y3]
