cell = "nokit_latch"

[latch]
state = ["IQ", "IQ_N"]
enable = "GATE"
data_in = "D"

[pins.D]
direction = "input"

[pins.GATE]
direction = "input"

[pins.Q]
direction = "output"
function = "IQ"

[[arc]]
pin = "Q"
related_pin = "D"
timing_type = "combinational"
timing_sense = "positive_unate"

[[arc]]
pin = "Q"
related_pin = "GATE"
timing_type = "rising_edge"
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
