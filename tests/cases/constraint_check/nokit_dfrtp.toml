cell = "nokit_dfrtp"
footprint = "nokit_dfrtp"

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
timing_type = "rising_edge"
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

[[arc]]
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"

[[arc]]
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"

[[arc]]
pin = "RESET_B"
related_pin = "CLK"
timing_type = "recovery_rising"

[[arc]]
pin = "RESET_B"
related_pin = "CLK"
timing_type = "removal_rising"

[[arc]]
pin = "CLK"
related_pin = "CLK"
timing_type = "min_pulse_width"
related_output_pin = "Q"

[[arc]]
pin = "RESET_B"
related_pin = "RESET_B"
timing_type = "min_pulse_width"
related_output_pin = "Q"
