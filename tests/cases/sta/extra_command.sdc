# imtau_test constraints with a command the path check does not expect
set_input_transition 0.04 [all_inputs]
set_load 0.005 [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_1 [all_inputs]
