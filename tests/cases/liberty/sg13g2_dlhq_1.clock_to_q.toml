# Made-up values in the table file format, for the Liberty writer's tests; no ngspice run made them
cell = "sg13g2_dlhq_1"
corner = "tt"
kind = "clock_to_q"
vdd = 1.2
temperature = 25
deck_sha256 = []
transients = 4
cpu_seconds = 0

[[arc]]
pin = "Q"
related_pin = "GATE"
timing_type = "rising_edge"
timing_sense = "non_unate"
variable_1 = "input_net_transition"
variable_2 = "total_output_net_capacitance"
index_1 = [1.86e-11, 9.66e-11]
index_2 = [1e-15, 2.34e-14]
transients = 4
cell_rise = [
  [1.512e-10, 2.286e-10],
  [1.689e-10, 2.463e-10],
]
cell_fall = [
  [1.473e-10, 2.078e-10],
  [1.651e-10, 2.254e-10],
]
rise_transition = [
  [3.05e-11, 2.201e-10],
  [3.22e-11, 2.219e-10],
]
fall_transition = [
  [2.64e-11, 1.551e-10],
  [2.81e-11, 1.566e-10],
]
