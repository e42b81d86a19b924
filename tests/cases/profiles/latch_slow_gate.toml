# dlxtp_1 with GATE held for hours (60 toggles a day) and D fast
years = 15
supply = 1.8
cycle_hours = 24
gated = 0.5
bins = [[150, 0.05], [125, 0.25], [85, 0.5], [25, 0.2]]
default_pin = {probability = 0.5, toggles = 1e6}
clock = {probability = 0.5, toggles = 1e8}

[pins.dlxtp_1]
GATE = {probability = 0.5, toggles = 6.944e-4}
D = {probability = 0.5, toggles = 1e6}
