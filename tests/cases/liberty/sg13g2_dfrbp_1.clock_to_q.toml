# Made-up values in the table file format, for the Liberty writer's tests; no ngspice run made them
cell = "sg13g2_dfrbp_1"
corner = "tt"
kind = "clock_to_q"
vdd = 1.2
temperature = 25
deck_sha256 = []
transients = 6
cpu_seconds = 0

[[arc]]
pin = "Q"
related_pin = "CLK"
timing_type = "rising_edge"
timing_sense = "non_unate"
variable_1 = "input_net_transition"
variable_2 = "total_output_net_capacitance"
index_1 = [1.86e-11, 9.66e-11, 1.74e-10]
index_2 = [1e-15, 2.34e-14]
transients = 6
cell_rise = [
  [1.234e-10, 2.011e-10],
  [1.402e-10, 2.187e-10],
  [1.569e-10, 2.355e-10],
]
cell_fall = [
  [1.188e-10, 1.792e-10],
  [1.351e-10, 1.960e-10],
  [1.517e-10, 2.126e-10],
]
rise_transition = [
  [3.12e-11, 2.215e-10],
  [3.31e-11, 2.232e-10],
  [3.49e-11, 2.251e-10],
]
fall_transition = [
  [2.71e-11, 1.564e-10],
  [2.86e-11, 1.577e-10],
  [3.02e-11, 1.593e-10],
]

[[arc]]
pin = "Q_N"
related_pin = "CLK"
timing_type = "rising_edge"
timing_sense = "non_unate"
variable_1 = "input_net_transition"
variable_2 = "total_output_net_capacitance"
index_1 = [1.86e-11, 9.66e-11, 1.74e-10]
index_2 = [1e-15, 2.34e-14]
transients = 6
cell_rise = [
  [1.105e-10, 1.701e-10],
  [1.268e-10, 1.866e-10],
  [1.433e-10, 2.031e-10],
]
cell_fall = [
  [1.047e-10, 1.492e-10],
  [1.211e-10, 1.655e-10],
  [1.376e-10, 1.822e-10],
]
rise_transition = [
  [3.44e-11, 2.398e-10],
  [3.61e-11, 2.413e-10],
  [3.79e-11, 2.431e-10],
]
fall_transition = [
  [2.52e-11, 1.489e-10],
  [2.67e-11, 1.502e-10],
  [2.83e-11, 1.518e-10],
]
