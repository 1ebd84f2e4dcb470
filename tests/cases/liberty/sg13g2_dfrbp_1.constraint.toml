# Made-up values in the table file format, for the Liberty writer's tests; no ngspice run made them
cell = "sg13g2_dfrbp_1"
corner = "tt"
kind = "constraint"
vdd = 1.2
temperature = 25
deck_sha256 = []
transients = 32
cpu_seconds = 0

[[arc]]
pin = "D"
related_pin = "CLK"
timing_type = "setup_rising"
variable_1 = "constrained_pin_transition"
variable_2 = "related_pin_transition"
index_1 = [1.86e-11, 5.1636e-10]
index_2 = [1.86e-11, 5.1636e-10]
transients = 16
rise_constraint = [
  [7.21e-11, 4.13e-11],
  [1.842e-10, 1.517e-10],
]
fall_constraint = [
  [9.64e-11, 6.02e-11],
  [2.316e-10, 1.958e-10],
]

[[arc]]
pin = "D"
related_pin = "CLK"
timing_type = "hold_rising"
variable_1 = "constrained_pin_transition"
variable_2 = "related_pin_transition"
index_1 = [1.86e-11, 5.1636e-10]
index_2 = [1.86e-11, 5.1636e-10]
transients = 16
rise_constraint = [
  [-4.12e-11, -1.23e-11],
  [-1.236e-10, -9.07e-11],
]
fall_constraint = [
  [-6.87e-11, -3.96e-11],
  [-1.604e-10, -1.288e-10],
]
