years = 15
supply = 1.8
cycle_hours = 24
gated = 0.5
bins = [[125, 0.5], [25, 0.5]]
default_pin = {probability = 0.5, toggles = 1e6}
clock = {probability = 0.5, toggles = 1e8}

[pins.nokit_latch]
GATE = {probability = 0, toggles = 0}
