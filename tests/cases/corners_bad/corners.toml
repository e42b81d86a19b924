[[corner]]
name = "tt_025C_1v80"
library = "ifaged_hd__tt_025C_1v80"
process = "tt"
voltage = 1.80
temperature = 25.0
age = "fresh"
kit_lib = "nokit_tt_025C_1v80"
