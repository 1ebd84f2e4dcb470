# Made-up values in the table file format, for the Liberty writer's tests; no ngspice run made them
cell = "sg13g2_dlhq_1"
corner = "tt"
kind = "d_to_q"
vdd = 1.2
temperature = 25
deck_sha256 = []
transients = 4
cpu_seconds = 0

[[arc]]
pin = "Q"
related_pin = "D"
timing_type = "combinational"
timing_sense = "positive_unate"
variable_1 = "input_net_transition"
variable_2 = "total_output_net_capacitance"
index_1 = [1.86e-11, 9.66e-11]
index_2 = [1e-15, 2.34e-14]
transients = 4
cell_rise = [
  [1.331e-10, 2.104e-10],
  [1.498e-10, 2.277e-10],
]
cell_fall = [
  [1.286e-10, 1.891e-10],
  [1.472e-10, 2.073e-10],
]
rise_transition = [
  [3.01e-11, 2.196e-10],
  [3.19e-11, 2.214e-10],
]
fall_transition = [
  [2.61e-11, 1.547e-10],
  [2.79e-11, 1.563e-10],
]
