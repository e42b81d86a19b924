[[corner]]
name = "ss_090C_1v60"
library = "case_hd__ss_090C_1v60"
process = "ss"
voltage = 1.60
temperature = 90.0
age = "fresh"
kit_lib = "first"

[[corner]]
name = "ss_090C_1v61"
library = "case_hd__ss_090C_1v61"
process = "ss"
voltage = 1.61
temperature = 90.0
age = "fresh"
kit_lib = "first"

[[corner]]
name = "tt_090C_1v60"
library = "case_hd__tt_090C_1v60"
process = "tt"
voltage = 1.60
temperature = 90.0
age = "fresh"
kit_lib = "first"

[[corner]]
name = "ss_090p5C_1v60"
library = "case_hd__ss_090p5C_1v60"
process = "ss"
voltage = 1.60
temperature = 90.5
age = "fresh"
kit_lib = "first"

[[corner]]
name = "ss_075C_1v60"
library = "case_hd__ss_075C_1v60"
process = "ss"
voltage = 1.60
temperature = 75.0
age = "fresh"
kit_lib = "first"

[[corner]]
name = "ss_060C_1v60"
library = "case_hd__ss_060C_1v60"
process = "ss"
voltage = 1.60
temperature = 60.0
age = "fresh"
kit_lib = "first"

[[corner]]
name = "ss_059p5C_1v60"
library = "case_hd__ss_059p5C_1v60"
process = "ss"
voltage = 1.60
temperature = 59.5
age = "fresh"
kit_lib = "first"
