# a ten-day mission on the default bins, for command tests
years = 0.0273785
supply = 1.8
cycle_hours = 24
gated = 0.5
bins = [[150, 0.05], [125, 0.25], [85, 0.5], [25, 0.2]]
default_pin = {probability = 0.5, toggles = 1e6}
clock = {probability = 0.5, toggles = 1e8}
