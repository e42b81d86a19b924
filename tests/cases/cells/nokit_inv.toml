cell = "nokit_inv"

[pins.A]
direction = "input"

[pins.Y]
direction = "output"
function = "!A"

[[arc]]
pin = "Y"
related_pin = "A"
timing_type = "combinational"
timing_sense = "negative_unate"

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
