# Made-up values in the table file format, for the Liberty writer's tests; no ngspice run made them
cell = "sg13g2_dlhq_1"
corner = "tt"
kind = "pin_capacitance"
vdd = 1.2
temperature = 25
deck_sha256 = []
transients = 2
cpu_seconds = 0

[[capacitance]]
pin = "D"
rise = 1.62e-15
fall = 1.71e-15

[[capacitance]]
pin = "GATE"
rise = 1.83e-15
fall = 1.77e-15
