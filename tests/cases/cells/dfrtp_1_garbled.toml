cell = "sky130_fd_sc_hd__dfrtp_1"

[ff]
state = ["IQ", "IQ_N"]
clocked_on = "CLK"
next_state = "D &"

[pins.CLK]
direction = "input"
