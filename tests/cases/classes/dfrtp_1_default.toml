# classes that the default profile's pins of dfrtp_1 can give, before the stress step
[[class]]
name = "clock"
probability = 0.5
kind = "fast"

[[class]]
name = "data_low"
probability = 0.95
kind = "fast"

[[class]]
name = "data_high"
probability = 0.05
kind = "fast"

[[class]]
name = "reset_high"
probability = 0.999
kind = "static"

[[class]]
name = "reset_low"
probability = 0.001
kind = "static"

[[class]]
name = "output_low"
probability = 0.95005
kind = "fast"

[[class]]
name = "always"
probability = 1.0
kind = "fast"

[[class]]
name = "never"
probability = 0.0
kind = "fast"
