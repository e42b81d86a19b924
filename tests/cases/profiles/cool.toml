# default pins with every powered hour at 25 C
years = 15
supply = 1.8
cycle_hours = 24
gated = 0.5
bins = [[25, 1.0]]
default_pin = {probability = 0.5, toggles = 1e6}
clock = {probability = 0.5, toggles = 1e8}

[pins.dfrtp_1]
D = {probability = 0.05, toggles = 2e6}
RESET_B = {probability = 0.999, toggles = 0}
