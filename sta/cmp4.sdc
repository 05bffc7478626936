# 50 ps and 5 fF, in the ns and pF of the epsilon_sheet Liberty at every corner
set_input_transition 0.05 [all_inputs]
set_load 0.005 [all_outputs]
