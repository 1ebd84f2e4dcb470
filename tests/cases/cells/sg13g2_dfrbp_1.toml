# The real description of sg13g2_dfrbp_1 with one loop net misspelt
cell = "sg13g2_dfrbp_1"
group = "ff"
loop_nets = ["net6", "net44"]
storage_node = "net6"

[pins]
CLK = "clock"
D = "data"
RESET_B = "reset"
Q = "output"
Q_N = "output_inverted"
VDD = "power"
VSS = "ground"

[clock]
edge = "rise"

[side_inputs]
RESET_B = 1

[slave]
loop_nets = ["net5", "net2"]
storage_node = "net5"
