# Made-up values in the table file format, for the Liberty writer's tests; no ngspice run made them
cell = "sg13g2_dfrbp_1"
corner = "tt"
kind = "pin_capacitance"
vdd = 1.2
temperature = 25
deck_sha256 = []
transients = 3
cpu_seconds = 0

[[capacitance]]
pin = "CLK"
rise = 2.1e-15
fall = 1.9e-15

[[capacitance]]
pin = "D"
rise = 1.5e-15
fall = 1.7e-15

[[capacitance]]
pin = "RESET_B"
rise = 3.2e-15
fall = 3.05e-15
