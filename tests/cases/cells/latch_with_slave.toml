# sg13g2_dlhq_1 given a slave latch, which a latch does not have
cell = "sg13g2_dlhq_1"
group = "latch"
loop_nets = ["qint", "qint_b"]
storage_node = "qint"

[pins]
GATE = "clock"
D = "data"
Q = "output"
VDD = "power"
VSS = "ground"

[clock]
edge = "fall"

[slave]
loop_nets = ["qint", "qint_b"]
storage_node = "qint"
