# sg13g2_dfrbp_1 with the slave storage node misspelt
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

# The slave latch (net5, net2) holds while the clock is low: XN9 and XP9 are off and the
# clocked inverter XN10, XP11 drives net5 from net2.
[slave]
loop_nets = ["net5", "net2"]
storage_node = "net55"
