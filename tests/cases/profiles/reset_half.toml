# default mission with dfrtp_1's RESET_B held low half the days
years = 15
supply = 1.8
cycle_hours = 24
gated = 0.5
bins = [[150, 0.05], [125, 0.25], [85, 0.5], [25, 0.2]]
default_pin = {probability = 0.5, toggles = 1e6}
clock = {probability = 0.5, toggles = 1e8}

[pins.dfrtp_1]
D = {probability = 0.05, toggles = 2e6}
RESET_B = {probability = 0.5, toggles = 0}
