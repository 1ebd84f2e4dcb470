# Made-up values in the table file format, for the Liberty writer's tests; no ngspice run made them
cell = "sg13g2_dlhq_1"
corner = "tt"
kind = "constraint"
vdd = 1.2
temperature = 25
deck_sha256 = []
transients = 32
cpu_seconds = 0

[[arc]]
pin = "D"
related_pin = "GATE"
timing_type = "setup_falling"
variable_1 = "constrained_pin_transition"
variable_2 = "related_pin_transition"
index_1 = [1.86e-11, 5.1636e-10]
index_2 = [1.86e-11, 5.1636e-10]
transients = 16
rise_constraint = [
  [1.103e-10, 1.346e-10],
  [2.412e-10, 2.668e-10],
]
fall_constraint = [
  [8.71e-11, 1.122e-10],
  [2.035e-10, 2.297e-10],
]

[[arc]]
pin = "D"
related_pin = "GATE"
timing_type = "hold_falling"
variable_1 = "constrained_pin_transition"
variable_2 = "related_pin_transition"
index_1 = [1.86e-11, 5.1636e-10]
index_2 = [1.86e-11, 5.1636e-10]
transients = 16
rise_constraint = [
  [-2.31e-11, -4.47e-11],
  [-1.52e-12, -2.38e-11],
]
fall_constraint = [
  [-1.86e-11, -3.92e-11],
  [3.4e-12, -1.77e-11],
]
