# constraint points of sky130_fd_sc_hd__dfrtp_1 at tt_025C_1v80 that the first history set
# (edge, hold, clear and dc with D low and the clock stopped) missed. bisected_ps is the value
# that bisection decks written apart from the project gave in the named history; table_ps is
# the entry of the tables built on the first set. level_v is the floating node of the master
# latch's clear feedback before the constrained edge in that history.
cell = "sky130_fd_sc_hd__dfrtp_1"
corner = "tt_025C_1v80"
node = "a_805_47"

[[row]]
arc = "removal_rising"
pin = "RESET_B"
table = "rise_constraint"
point = [0.01, 0.01]
history = "clear_D1"
described = "clear pulse with D held at 1"
table_ps = 263.81
bisected_ps = 290.31
level_v = -0.14

[[row]]
arc = "removal_rising"
pin = "RESET_B"
table = "rise_constraint"
point = [0.01, 0.01]
history = "dc_D1"
described = "clear held from the operating point, clock stopped"
table_ps = 263.81
bisected_ps = 276.94
level_v = 0.00

[[row]]
arc = "recovery_rising"
pin = "RESET_B"
table = "rise_constraint"
point = [0.01, 0.01]
history = "dc_D1_pulsed"
described = "clear held from the operating point, one clock pulse during the clear"
table_ps = -182.29
bisected_ps = -174.48
level_v = 1.00
