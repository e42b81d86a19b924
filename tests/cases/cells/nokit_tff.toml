cell = "nokit_tff"

[ff]
state = ["IQ", "IQ_N"]
clocked_on = "CLK"
next_state = "(T&IQ_N) | (!T&IQ)"

[pins.CLK]
direction = "input"
clock = true

[pins.T]
direction = "input"

[pins.Q]
direction = "output"
function = "IQ"

[[arc]]
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
timing_sense = "non_unate"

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
