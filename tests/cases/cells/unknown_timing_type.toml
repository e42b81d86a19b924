cell = "sky130_fd_sc_hd__dfrtp_1"
footprint = "sky130_fd_sc_hd__dfrtp"

[ff]
state = ["IQ", "IQ_N"]
clocked_on = "CLK"
next_state = "D"
clear = "!RESET_B"

[pins.CLK]
direction = "input"
clock = true

[pins.D]
direction = "input"

[pins.RESET_B]
direction = "input"

[pins.Q]
direction = "output"
function = "IQ"

[[arc]]
pin = "Q"
related_pin = "CLK"
timing_type = "nochange_high_high"
timing_sense = "non_unate"

[[arc]]
pin = "Q"
related_pin = "RESET_B"
timing_type = "clear"
timing_sense = "positive_unate"

[pg_pins.VGND]
pg_type = "primary_ground"
related_bias_pin = "VNB"

[pg_pins.VNB]
pg_type = "pwell"

[pg_pins.VPB]
pg_type = "nwell"

[pg_pins.VPWR]
pg_type = "primary_power"
related_bias_pin = "VPB"
