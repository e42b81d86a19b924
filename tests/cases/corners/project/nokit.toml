[[corner]]
name = "ss_090C_1v60"
library = "case_hd__ss_090C_1v60"
process = "ss"
voltage = 1.60
temperature = 90.0
age = "fresh"
kit_lib = "nokit"
