# A description whose pin table is cut short
cell = "sg13g2_dlhq_1"
group = "latch"
loop_nets = ["qint", "qint_b"]
storage_node = "qint"

[pins]
GATE = "clock"
D = "data"
