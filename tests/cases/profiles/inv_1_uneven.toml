# default mission with the inverter's input low 0.7 of the time
years = 15
supply = 1.8
cycle_hours = 24
gated = 0.5
bins = [[150, 0.05], [125, 0.25], [85, 0.5], [25, 0.2]]
default_pin = {probability = 0.5, toggles = 1e6}
clock = {probability = 0.5, toggles = 1e8}

[pins.inv_1]
A = {probability = 0.3, toggles = 1e6}
