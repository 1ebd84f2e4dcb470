# sg13g2_dfrbp_1 described without its slave latch
cell = "sg13g2_dfrbp_1"
group = "ff"
loop_nets = ["net6", "net4"]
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
