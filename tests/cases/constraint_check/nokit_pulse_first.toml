cell = "nokit_pulse_first"
footprint = "nokit_pulse_first"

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
pin = "RESET_B"
related_pin = "RESET_B"
timing_type = "min_pulse_width"
related_output_pin = "Q"

[[arc]]
pin = "CLK"
related_pin = "CLK"
timing_type = "min_pulse_width"
related_output_pin = "Q"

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
