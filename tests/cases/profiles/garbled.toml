years = 15
supply = 1.8
bins = [[150, 0.05], [125, 0.25]
