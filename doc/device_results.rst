.. Written by make results (build/circuitsettle device-results) from models/CORNER/devices.toml.

Errors by corner
~~~~~~~~~~~~~~~~

RMS and worst relative current error over both paths of every device, for each set of fitted
points. "Paths apart" is the largest difference between the linearised and the charge-sheet RMS
of one device in any region.

======  =======  ========  ==============  ==========================================  ================  ====================  ===============
Corner  Fit      Fits      Strong RMS (%)  Strong worst (%), device                    Moderate RMS (%)  Subthreshold RMS (%)  Paths apart (%)
======  =======  ========  ==============  ==========================================  ================  ====================  ===============
tt      strong   22 of 22  1.21 to 3.23    10.8, nmos_w550n_l130n (linearised)         33.5 to 52.8      85.6 to 93.4          0.05
tt      balance  22 of 22  1.28 to 7.02    22.9, pmos_w2240n_l130n_ng2 (linearised)    13.3 to 60.2      55.0 to 95.7          0.10
ss      strong   22 of 22  1.12 to 1.79    8.58, nmos_w420n_l130n (linearised)         20.2 to 38.5      65.2 to 74.0          0.06
ss      balance  22 of 22  1.45 to 6.57    18.2, nmos_w420n_l130n (charge sheet)       5.48 to 35.9      25.7 to 72.1          0.07
ff      strong   22 of 22  1.62 to 3.34    24.9, nmos_w420n_l130n (linearised)         39.1 to 70.1      91.5 to 96.6          0.23
ff      balance  22 of 22  1.75 to 7.38    23.9, pmos_w2240n_l130n_ng2 (charge sheet)  23.5 to 68.3      79.5 to 96.2          0.14
sf      strong   22 of 22  1.22 to 3.49    9.21, nmos_w420n_l130n (charge sheet)       39.4 to 55.4      82.1 to 93.5          0.06
sf      balance  22 of 22  2.28 to 7.70    23.5, pmos_w2240n_l130n_ng2 (linearised)    12.8 to 61.8      40.8 to 93.7          0.20
fs      strong   22 of 22  1.18 to 2.80    11.8, nmos_w420n_l130n (linearised)         30.3 to 57.7      80.9 to 93.5          0.09
fs      balance  22 of 22  1.25 to 6.26    18.4, nmos_w420n_l130n (charge sheet)       11.5 to 63.4      45.2 to 95.9          0.09
======  =======  ========  ==============  ==========================================  ================  ====================  ===============

Errors at the balance bias
~~~~~~~~~~~~~~~~~~~~~~~~~~

Largest relative error (model - kit) / |kit| of the drain current, gm and gds over every
transistor of a size at its own loop's balance and over both paths, with its sign and the
transistor (cell, loop, instance). "Window" gives the transistors of the size and the sweep
points in its balance window, and "Kit gm" the kit's gm of the transistor with the worst gm.

======  =====================  ========  =======  ======  ===========================  =======  ==========  ===========================  =======  ===========================
Corner  Device                 Window    Fit      Id (%)  Transistor                   gm (%)   Kit gm (S)  Transistor                   gds (%)  Transistor
======  =====================  ========  =======  ======  ===========================  =======  ==========  ===========================  =======  ===========================
tt      nmos_w1480n_l130n_ng2  2 / 135   strong   -5.59   sg13g2_dfrbpq_2 master XN15  -8.18    6.81e-07    sg13g2_dfrbpq_2 slave XN15   -5.59    sg13g2_dfrbpq_2 master XN15
tt                                       balance  -3.88   sg13g2_dfrbpq_2 master XN15  -6.08    6.81e-07    sg13g2_dfrbpq_2 slave XN15   -3.88    sg13g2_dfrbpq_2 master XN15
tt      nmos_w420n_l130n       66 / 330  strong   -100.0  sg13g2_dfrbp_1 master XN4    264.7    -1.04e-11   sg13g2_dfrbp_1 slave XN1     -100.0   sg13g2_dfrbp_1 master XN4
tt                                       balance  -100.0  sg13g2_dfrbp_1 master XN4    241.9    -1.04e-11   sg13g2_dfrbp_1 master XN1    -100.0   sg13g2_dfrbp_1 master XN4
tt      nmos_w550n_l130n       14 / 258  strong   -98.0   sg13g2_sdfbbp_1 slave XN14   100.5    -3.89e-15   sg13g2_sdfbbp_1 slave XN11   -98.9    sg13g2_sdfbbp_1 slave XN14
tt                                       balance  -69.2   sg13g2_sdfbbp_1 slave XN14   103.5    -3.89e-15   sg13g2_sdfbbp_1 slave XN11   -64.5    sg13g2_sdfbbp_1 slave XN15
tt      nmos_w640n_l130n       4 / 174   strong   -97.6   sg13g2_dllrq_1 latch XN3     197.1    -2.57e-11   sg13g2_dllrq_1 latch XN4     -98.4    sg13g2_dllrq_1 latch XN3
tt                                       balance  -66.4   sg13g2_dllrq_1 latch XN3     191.8    -2.57e-11   sg13g2_dllrq_1 latch XN4     -60.9    sg13g2_dllrq_1 latch XN3
tt      nmos_w740n_l130n       47 / 390  strong   -178.8  sg13g2_dfrbp_1 master XN9    1627.5   4.17e-12    sg13g2_dlhq_1 latch XN1      -98.7    sg13g2_sdfbbp_1 slave XN20
tt                                       balance  -212.3  sg13g2_dfrbp_1 master XN9    1455.2   4.17e-12    sg13g2_dlhq_1 latch XN1      1105.3   sg13g2_dfrbp_1 slave XN9
tt      pmos_w1000n_l130n      22 / 276  strong   102.8   sg13g2_dlhq_1 latch XP4      -103.6   2.24e-10    sg13g2_dlhq_1 latch XP4      -100.0   sg13g2_dfrbp_1 slave XP9
tt                                       balance  128.3   sg13g2_dlhq_1 latch XP4      -132.3   2.24e-10    sg13g2_dlhq_1 latch XP4      954.8    sg13g2_dlhq_1 latch XP4
tt      pmos_w1120n_l130n      25 / 258  strong   96.2    sg13g2_dfrbp_1 master XP2    3575.5   -9e-13      sg13g2_dfrbpq_2 master XP3   -97.1    sg13g2_dfrbp_1 master XP2
tt                                       balance  67.4    sg13g2_dfrbp_1 master XP2    4262.2   -9e-13      sg13g2_dfrbpq_2 master XP3   -69.7    sg13g2_dfrbp_1 master XP2
tt      pmos_w2240n_l130n_ng2  2 / 87    strong   69.5    sg13g2_dfrbpq_2 master XP15  -60.9    3.49e-06    sg13g2_dfrbpq_2 master XP15  -69.7    sg13g2_dfrbpq_2 master XP15
tt                                       balance  -3.83   sg13g2_dfrbpq_2 slave XP15   12.5     6.21e-06    sg13g2_dfrbpq_2 slave XP15   15.7     sg13g2_dfrbpq_2 slave XP15
tt      pmos_w420n_l130n       52 / 309  strong   201.5   sg13g2_dfrbp_1 slave XP4     464.1    2.34e-12    sg13g2_sdfbbp_1 master XP16  -98.6    sg13g2_sdfbbp_1 master XP17
tt                                       balance  199.7   sg13g2_dfrbp_1 slave XP4     533.3    2.34e-12    sg13g2_sdfbbp_1 master XP16  112.6    sg13g2_dfrbp_1 master XP4
tt      pmos_w640n_l130n       14 / 90   strong   201.9   sg13g2_sdfbbp_1 slave XP8    -456.5   7.34e-12    sg13g2_sdfbbp_1 slave XP8    -98.3    sg13g2_sdfbbp_1 master XP1
tt                                       balance  201.0   sg13g2_sdfbbp_1 slave XP8    -453.0   7.34e-12    sg13g2_sdfbbp_1 slave XP8    -97.4    sg13g2_sdfbbp_1 master XP1
tt      pmos_w840n_l130n       18 / 237  strong   97.1    sg13g2_dlhq_1 latch XP1      637.5    3.82e-12    sg13g2_dllrq_1 latch XP1     -97.8    sg13g2_dlhq_1 latch XP1
tt                                       balance  90.4    sg13g2_sdfbbp_1 slave XP15   682.5    3.82e-12    sg13g2_dllrq_1 latch XP1     -90.2    sg13g2_dlhq_1 latch XP1
ss      nmos_w1480n_l130n_ng2  2 / 135   strong   -2.39   sg13g2_dfrbpq_2 master XN15  -5.22    1.21e-06    sg13g2_dfrbpq_2 slave XN15   -2.38    sg13g2_dfrbpq_2 master XN15
ss                                       balance  -2.48   sg13g2_dfrbpq_2 master XN15  -4.44    1.21e-06    sg13g2_dfrbpq_2 slave XN15   -2.47    sg13g2_dfrbpq_2 master XN15
ss      nmos_w420n_l130n       66 / 471  strong   -94.1   sg13g2_sdfbbp_1 master XN8   101.4    -1.5e-15    sg13g2_dfrbp_1 slave XN4     -100.0   sg13g2_sdfbbp_1 master XN8
ss                                       balance  -79.5   sg13g2_sdfbbp_1 master XN8   101.7    -1.5e-15    sg13g2_dfrbp_1 slave XN4     -100.0   sg13g2_dfrbpq_2 master XN4
ss      nmos_w550n_l130n       14 / 315  strong   -81.7   sg13g2_dlhq_1 latch XN2      -80.6    1.74e-09    sg13g2_dlhq_1 latch XN2      -93.3    sg13g2_sdfbbp_1 slave XN14
ss                                       balance  -37.4   sg13g2_sdfbbp_1 slave XN14   -35.1    3.8e-10     sg13g2_sdfbbp_1 slave XN14   -39.8    sg13g2_sdfbbp_1 slave XN14
ss      nmos_w640n_l130n       4 / 180   strong   -78.8   sg13g2_dllrq_1 latch XN3     -77.8    1.39e-09    sg13g2_dllrq_1 latch XN3     -90.8    sg13g2_dllrq_1 latch XN3
ss                                       balance  20.2    sg13g2_dllrq_1 latch XN3     17.2     1e-10       sg13g2_dllrq_1 latch XN4     19.7     sg13g2_dfrbpq_2 master XN14
ss      nmos_w740n_l130n       47 / 399  strong   -172.4  sg13g2_dfrbp_1 master XN9    -190.1   9.62e-10    sg13g2_dfrbp_1 master XN9    473.1    sg13g2_dfrbp_1 slave XN9
ss                                       balance  -201.6  sg13g2_dfrbp_1 master XN9    -206.1   9.59e-10    sg13g2_dfrbpq_2 master XN9   1614.2   sg13g2_dfrbp_1 slave XN9
ss      pmos_w1000n_l130n      22 / 288  strong   118.7   sg13g2_dlhq_1 latch XP4      -121.4   1.72e-09    sg13g2_dlhq_1 latch XP4      196.4    sg13g2_dlhq_1 latch XP4
ss                                       balance  175.8   sg13g2_dlhq_1 latch XP4      -178.4   1.72e-09    sg13g2_dlhq_1 latch XP4      1048.9   sg13g2_dlhq_1 latch XP4
ss      pmos_w1120n_l130n      25 / 261  strong   80.4    sg13g2_dfrbp_1 master XP2    -77.3    6.73e-09    sg13g2_dfrbp_1 master XP2    -90.5    sg13g2_dfrbp_1 master XP2
ss                                       balance  23.3    sg13g2_dfrbp_1 master XP2    31.6     1.44e-10    sg13g2_sdfbbp_1 master XP21  -51.1    sg13g2_dfrbp_1 master XP2
ss      pmos_w2240n_l130n_ng2  2 / 87    strong   47.2    sg13g2_dfrbpq_2 master XP15  -38.5    5.86e-06    sg13g2_dfrbpq_2 master XP15  -55.5    sg13g2_dfrbpq_2 master XP15
ss                                       balance  -2.40   sg13g2_dfrbpq_2 slave XP15   5.46     6.57e-06    sg13g2_dfrbpq_2 slave XP15   3.31     sg13g2_dfrbpq_2 slave XP15
ss      pmos_w420n_l130n       52 / 315  strong   200.9   sg13g2_dfrbp_1 slave XP4     -232.9   2.42e-11    sg13g2_dfrbp_1 slave XP4     305.9    sg13g2_dfrbp_1 master XP4
ss                                       balance  198.6   sg13g2_dfrbp_1 slave XP4     -241.2   2.42e-11    sg13g2_dfrbp_1 slave XP4     785.4    sg13g2_dfrbp_1 master XP4
ss      pmos_w640n_l130n       14 / 90   strong   201.0   sg13g2_sdfbbp_1 slave XP8    -247.7   2.01e-11    sg13g2_sdfbbp_1 slave XP8    347.7    sg13g2_sdfbbp_1 master XP8
ss                                       balance  200.6   sg13g2_sdfbbp_1 slave XP8    329.8    -3.04e-14   sg13g2_sdfbbp_1 master XP5   1884.0   sg13g2_sdfbbp_1 master XP8
ss      pmos_w840n_l130n       18 / 246  strong   81.9    sg13g2_dllrq_1 latch XP0     -78.8    5.04e-09    sg13g2_dlhq_1 latch XP1      -91.4    sg13g2_dllrq_1 latch XP0
ss                                       balance  32.2    sg13g2_sdfbbp_1 slave XP15   -29.3    3.34e-09    sg13g2_sdfbbp_1 slave XP15   -54.9    sg13g2_sdfbbp_1 slave XP10
ff      nmos_w1480n_l130n_ng2  2 / 135   strong   -6.47   sg13g2_dfrbpq_2 slave XN15   -7.16    2.84e-06    sg13g2_dfrbpq_2 slave XN15   -6.47    sg13g2_dfrbpq_2 slave XN15
ff                                       balance  -4.87   sg13g2_dfrbpq_2 slave XN15   -5.31    2.84e-06    sg13g2_dfrbpq_2 slave XN15   -4.87    sg13g2_dfrbpq_2 slave XN15
ff      nmos_w420n_l130n       66 / 318  strong   -100.0  sg13g2_dfrbp_1 master XN4    2248.4   5.52e-12    sg13g2_sdfbbp_1 slave XN1    -100.0   sg13g2_dfrbp_1 slave XN4
ff                                       balance  -100.0  sg13g2_dfrbp_1 master XN4    2338.2   5.52e-12    sg13g2_sdfbbp_1 slave XN1    -100.0   sg13g2_dfrbpq_2 slave XN4
ff      nmos_w550n_l130n       14 / 246  strong   -99.4   sg13g2_sdfbbp_1 slave XN14   1570.6   1.33e-11    sg13g2_sdfbbp_1 slave XN10   -99.8    sg13g2_sdfbbp_1 slave XN14
ff                                       balance  -97.6   sg13g2_sdfbbp_1 slave XN14   1532.0   1.33e-11    sg13g2_sdfbbp_1 slave XN10   -98.5    sg13g2_sdfbbp_1 slave XN14
ff      nmos_w640n_l130n       4 / 165   strong   -99.2   sg13g2_dllrq_1 latch XN3     131.2    -1.52e-10   sg13g2_dllrq_1 latch XN4     -99.5    sg13g2_dllrq_1 latch XN3
ff                                       balance  -97.9   sg13g2_dllrq_1 latch XN3     132.5    -1.52e-10   sg13g2_dllrq_1 latch XN4     -98.2    sg13g2_dllrq_1 latch XN3
ff      nmos_w740n_l130n       47 / 384  strong   -194.4  sg13g2_dfrbp_1 master XN9    292.3    -9.4e-11    sg13g2_sdfbbp_1 master XN2   -99.7    sg13g2_dfrbp_1 master XN3
ff                                       balance  -209.0  sg13g2_dfrbp_1 master XN9    293.1    -9.4e-11    sg13g2_sdfbbp_1 master XN2   -96.9    sg13g2_sdfbbp_1 slave XN20
ff      pmos_w1000n_l130n      22 / 267  strong   100.2   sg13g2_dlhq_1 latch XP4      -100.3   1.01e-10    sg13g2_dlhq_1 latch XP4      -100.0   sg13g2_dfrbp_1 slave XP9
ff                                       balance  106.3   sg13g2_dlhq_1 latch XP4      -108.2   1.01e-10    sg13g2_dlhq_1 latch XP4      110.4    sg13g2_dlhq_1 latch XP4
ff      pmos_w1120n_l130n      25 / 255  strong   99.5    sg13g2_dfrbp_1 master XP2    278.3    3.32e-11    sg13g2_sdfbbp_1 slave XP2    -99.6    sg13g2_dfrbpq_2 slave XP3
ff                                       balance  89.0    sg13g2_dfrbp_1 master XP2    373.4    3.32e-11    sg13g2_sdfbbp_1 slave XP2    -89.5    sg13g2_sdfbbp_1 master XP2
ff      pmos_w2240n_l130n_ng2  2 / 87    strong   71.5    sg13g2_dfrbpq_2 master XP15  -59.6    1.39e-05    sg13g2_dfrbpq_2 master XP15  -63.3    sg13g2_dfrbpq_2 master XP15
ff                                       balance  -24.6   sg13g2_dfrbpq_2 slave XP15   31.0     1.39e-05    sg13g2_dfrbpq_2 master XP15  49.4     sg13g2_dfrbpq_2 master XP15
ff      pmos_w420n_l130n       52 / 252  strong   197.7   sg13g2_dfrbp_1 slave XP4     440.6    -5.46e-12   sg13g2_dfrbp_1 master XP1    -98.4    sg13g2_dfrbp_1 master XP0
ff                                       balance  200.9   sg13g2_dfrbp_1 slave XP4     500.8    -5.46e-12   sg13g2_dfrbp_1 master XP1    -99.6    sg13g2_dfrbp_1 master XP0
ff      pmos_w640n_l130n       14 / 84   strong   201.3   sg13g2_sdfbbp_1 slave XP8    567.7    8.35e-12    sg13g2_sdfbbp_1 master XP6   -99.8    sg13g2_sdfbbp_1 master XP5
ff                                       balance  200.7   sg13g2_sdfbbp_1 slave XP8    565.6    8.35e-12    sg13g2_sdfbbp_1 master XP6   -99.8    sg13g2_sdfbbp_1 slave XP5
ff      pmos_w840n_l130n       18 / 234  strong   99.7    sg13g2_sdfbbp_1 slave XP15   291.2    -1.94e-11   sg13g2_sdfbbp_1 slave XP9    -99.7    sg13g2_dlhq_1 latch XP1
ff                                       balance  99.4    sg13g2_sdfbbp_1 slave XP15   302.1    -1.94e-11   sg13g2_sdfbbp_1 slave XP9    -99.3    sg13g2_dlhq_1 latch XP1
sf      nmos_w1480n_l130n_ng2  2 / 132   strong   -5.31   sg13g2_dfrbpq_2 slave XN15   -9.44    3.19e-06    sg13g2_dfrbpq_2 master XN15  -5.30    sg13g2_dfrbpq_2 slave XN15
sf                                       balance  -3.62   sg13g2_dfrbpq_2 slave XN15   -7.16    3.19e-06    sg13g2_dfrbpq_2 master XN15  -3.62    sg13g2_dfrbpq_2 slave XN15
sf      nmos_w420n_l130n       66 / 327  strong   -100.0  sg13g2_dfrbp_1 master XN4    173.6    -7.85e-12   sg13g2_dfrbp_1 master XN1    -100.0   sg13g2_dfrbp_1 master XN4
sf                                       balance  -100.0  sg13g2_dfrbp_1 master XN4    161.3    -7.85e-12   sg13g2_dfrbp_1 master XN1    -100.0   sg13g2_dfrbp_1 master XN4
sf      nmos_w550n_l130n       14 / 309  strong   -97.2   sg13g2_sdfbbp_1 slave XN14   101.1    -1.65e-15   sg13g2_sdfbbp_1 slave XN11   -98.7    sg13g2_sdfbbp_1 slave XN14
sf                                       balance  -76.3   sg13g2_sdfbbp_1 slave XN14   104.3    -1.65e-15   sg13g2_sdfbbp_1 slave XN11   -77.4    sg13g2_sdfbbp_1 slave XN14
sf      nmos_w640n_l130n       4 / 177   strong   -96.8   sg13g2_dllrq_1 latch XN3     162.5    -1.54e-11   sg13g2_dllrq_1 latch XN4     -98.0    sg13g2_dllrq_1 latch XN3
sf                                       balance  -44.9   sg13g2_dllrq_1 latch XN3     158.6    -1.54e-11   sg13g2_dllrq_1 latch XN4     -41.1    sg13g2_dllrq_1 latch XN3
sf      nmos_w740n_l130n       47 / 387  strong   -150.7  sg13g2_dfrbp_1 master XN9    -176.3   1.66e-10    sg13g2_dfrbpq_2 master XN9   -98.5    sg13g2_dfrbpq_2 slave XN2
sf                                       balance  -213.5  sg13g2_dfrbp_1 master XN9    -221.7   1.66e-10    sg13g2_dfrbpq_2 master XN9   2044.8   sg13g2_dfrbp_1 slave XN9
sf      pmos_w1000n_l130n      22 / 276  strong   102.6   sg13g2_dlhq_1 latch XP4      -103.4   7.18e-10    sg13g2_dlhq_1 latch XP4      -100.0   sg13g2_dfrbp_1 slave XP9
sf                                       balance  125.7   sg13g2_dlhq_1 latch XP4      -130.0   7.18e-10    sg13g2_dlhq_1 latch XP4      911.9    sg13g2_dlhq_1 latch XP4
sf      pmos_w1120n_l130n      25 / 255  strong   96.3    sg13g2_dfrbp_1 master XP2    384.0    -1.4e-11    sg13g2_dfrbpq_2 slave XP2    -96.8    sg13g2_dfrbp_1 master XP2
sf                                       balance  63.3    sg13g2_dfrbp_1 master XP2    446.4    -1.4e-11    sg13g2_dfrbpq_2 slave XP2    -60.2    sg13g2_dfrbp_1 master XP2
sf      pmos_w2240n_l130n_ng2  2 / 84    strong   57.7    sg13g2_dfrbpq_2 slave XP15   -44.9    1.66e-05    sg13g2_dfrbpq_2 slave XP15   -56.4    sg13g2_dfrbpq_2 slave XP15
sf                                       balance  -12.2   sg13g2_dfrbpq_2 master XP15  16.0     1.66e-05    sg13g2_dfrbpq_2 slave XP15   24.6     sg13g2_dfrbpq_2 slave XP15
sf      pmos_w420n_l130n       52 / 312  strong   201.2   sg13g2_dfrbp_1 slave XP4     -960.4   2.51e-12    sg13g2_dfrbp_1 slave XP4     -98.4    sg13g2_sdfbbp_1 master XP17
sf                                       balance  199.0   sg13g2_dfrbp_1 slave XP4     -1039.7  2.51e-12    sg13g2_dfrbp_1 slave XP4     127.8    sg13g2_dfrbp_1 master XP4
sf      pmos_w640n_l130n       14 / 90   strong   201.4   sg13g2_sdfbbp_1 slave XP8    309.3    1.08e-11    sg13g2_sdfbbp_1 slave XP7    -97.6    sg13g2_sdfbbp_1 master XP1
sf                                       balance  201.1   sg13g2_sdfbbp_1 slave XP8    326.9    1.08e-11    sg13g2_sdfbbp_1 slave XP7    1201.1   sg13g2_sdfbbp_1 master XP8
sf      pmos_w840n_l130n       18 / 288  strong   96.8    sg13g2_sdfbbp_1 slave XP15   542.4    -7.38e-12   sg13g2_dlhq_1 latch XP0      -97.2    sg13g2_dlhq_1 latch XP1
sf                                       balance  82.3    sg13g2_sdfbbp_1 slave XP15   593.9    -7.38e-12   sg13g2_dlhq_1 latch XP0      -80.7    sg13g2_dlhq_1 latch XP1
fs      nmos_w1480n_l130n_ng2  2 / 138   strong   -5.20   sg13g2_dfrbpq_2 master XN15  -6.91    2.45e-07    sg13g2_dfrbpq_2 slave XN15   -5.20    sg13g2_dfrbpq_2 master XN15
fs                                       balance  -3.66   sg13g2_dfrbpq_2 master XN15  -5.00    2.45e-07    sg13g2_dfrbpq_2 slave XN15   -3.66    sg13g2_dfrbpq_2 master XN15
fs      nmos_w420n_l130n       66 / 384  strong   -100.0  sg13g2_dfrbp_1 master XN4    443.9    -1.25e-11   sg13g2_sdfbbp_1 master XN1   -100.0   sg13g2_dfrbp_1 master XN4
fs                                       balance  -112.4  sg13g2_sdfbbp_1 slave XN8    407.7    -1.25e-11   sg13g2_sdfbbp_1 master XN1   -100.0   sg13g2_dfrbp_1 master XN4
fs      nmos_w550n_l130n       14 / 309  strong   -97.3   sg13g2_sdfbbp_1 slave XN14   1461.4   6.3e-12     sg13g2_sdfbbp_1 slave XN10   -98.5    sg13g2_sdfbbp_1 slave XN14
fs                                       balance  -69.9   sg13g2_sdfbbp_1 slave XN14   1275.5   6.3e-12     sg13g2_sdfbbp_1 slave XN10   -66.4    sg13g2_sdfbbp_1 slave XN14
fs      nmos_w640n_l130n       4 / 171   strong   -96.7   sg13g2_dllrq_1 latch XN3     211.3    -4.78e-11   sg13g2_dllrq_1 latch XN4     -97.8    sg13g2_dllrq_1 latch XN3
fs                                       balance  -71.4   sg13g2_dllrq_1 latch XN3     210.6    -4.78e-11   sg13g2_dllrq_1 latch XN4     -66.8    sg13g2_dllrq_1 latch XN3
fs      nmos_w740n_l130n       47 / 444  strong   -103.2  sg13g2_dfrbp_1 slave XN9     295.6    -4.26e-11   sg13g2_dfrbp_1 slave XN8     -98.2    sg13g2_sdfbbp_1 slave XN20
fs                                       balance  -138.9  sg13g2_dfrbp_1 slave XN9     283.4    -4.26e-11   sg13g2_dfrbp_1 slave XN8     1128.2   sg13g2_dfrbp_1 slave XN9
fs      pmos_w1000n_l130n      22 / 276  strong   173.6   sg13g2_dfrbp_1 master XP9    -206.9   1.37e-11    sg13g2_dfrbp_1 master XP9    -100.0   sg13g2_dfrbp_1 slave XP9
fs                                       balance  210.5   sg13g2_dfrbp_1 master XP9    -228.9   1.37e-11    sg13g2_dfrbp_1 master XP9    1068.8   sg13g2_dlhq_1 latch XP4
fs      pmos_w1120n_l130n      25 / 312  strong   96.2    sg13g2_dfrbp_1 master XP2    -95.2    2.97e-10    sg13g2_dfrbp_1 master XP2    -97.6    sg13g2_dfrbp_1 master XP2
fs                                       balance  67.2    sg13g2_dfrbp_1 master XP2    101.6    3.53e-11    sg13g2_sdfbbp_1 master XP21  -76.2    sg13g2_dfrbp_1 master XP2
fs      pmos_w2240n_l130n_ng2  2 / 90    strong   79.4    sg13g2_dfrbpq_2 master XP15  -74.2    5.55e-07    sg13g2_dfrbpq_2 master XP15  -81.1    sg13g2_dfrbpq_2 master XP15
fs                                       balance  20.9    sg13g2_dfrbpq_2 master XP15  -12.1    5.55e-07    sg13g2_dfrbpq_2 master XP15  -19.0    sg13g2_dfrbpq_2 master XP15
fs      pmos_w420n_l130n       52 / 363  strong   201.6   sg13g2_dfrbp_1 slave XP4     487.7    -1.15e-12   sg13g2_sdfbbp_1 master XP16  -98.2    sg13g2_sdfbbp_1 master XP17
fs                                       balance  199.6   sg13g2_dfrbp_1 slave XP4     529.7    -1.15e-12   sg13g2_sdfbbp_1 master XP16  153.2    sg13g2_dfrbp_1 master XP4
fs      pmos_w640n_l130n       14 / 90   strong   202.0   sg13g2_sdfbbp_1 slave XP8    -254.5   3.03e-11    sg13g2_sdfbbp_1 slave XP8    -98.2    sg13g2_sdfbbp_1 master XP1
fs                                       balance  201.0   sg13g2_sdfbbp_1 slave XP8    -250.6   3.03e-11    sg13g2_sdfbbp_1 slave XP8    -98.4    sg13g2_sdfbbp_1 master XP1
fs      pmos_w840n_l130n       18 / 288  strong   96.7    sg13g2_dlhq_1 latch XP1      856.5    -1.5e-12    sg13g2_sdfbbp_1 slave XP14   -97.9    sg13g2_dlhq_1 latch XP1
fs                                       balance  90.8    sg13g2_sdfbbp_1 slave XP15   902.2    -1.5e-12    sg13g2_sdfbbp_1 slave XP14   -92.9    sg13g2_dllrq_1 latch XP0
======  =====================  ========  =======  ======  ===========================  =======  ==========  ===========================  =======  ===========================

Sizes whose balance fit misses gm by more than 5 % at some transistor:

* tt: nmos_w1480n_l130n_ng2 (-6.08 %, sg13g2_dfrbpq_2 slave XN15), nmos_w420n_l130n (241.9 %, sg13g2_dfrbp_1 master XN1), nmos_w550n_l130n (103.5 %, sg13g2_sdfbbp_1 slave XN11), nmos_w640n_l130n (191.8 %, sg13g2_dllrq_1 latch XN4), nmos_w740n_l130n (1455.2 %, sg13g2_dlhq_1 latch XN1), pmos_w1000n_l130n (-132.3 %, sg13g2_dlhq_1 latch XP4), pmos_w1120n_l130n (4262.2 %, sg13g2_dfrbpq_2 master XP3), pmos_w2240n_l130n_ng2 (12.5 %, sg13g2_dfrbpq_2 slave XP15), pmos_w420n_l130n (533.3 %, sg13g2_sdfbbp_1 master XP16), pmos_w640n_l130n (-453.0 %, sg13g2_sdfbbp_1 slave XP8), pmos_w840n_l130n (682.5 %, sg13g2_dllrq_1 latch XP1)
* ss: nmos_w420n_l130n (101.7 %, sg13g2_dfrbp_1 slave XN4), nmos_w550n_l130n (-35.1 %, sg13g2_sdfbbp_1 slave XN14), nmos_w640n_l130n (17.2 %, sg13g2_dllrq_1 latch XN4), nmos_w740n_l130n (-206.1 %, sg13g2_dfrbpq_2 master XN9), pmos_w1000n_l130n (-178.4 %, sg13g2_dlhq_1 latch XP4), pmos_w1120n_l130n (31.6 %, sg13g2_sdfbbp_1 master XP21), pmos_w2240n_l130n_ng2 (5.46 %, sg13g2_dfrbpq_2 slave XP15), pmos_w420n_l130n (-241.2 %, sg13g2_dfrbp_1 slave XP4), pmos_w640n_l130n (329.8 %, sg13g2_sdfbbp_1 master XP5), pmos_w840n_l130n (-29.3 %, sg13g2_sdfbbp_1 slave XP15)
* ff: nmos_w1480n_l130n_ng2 (-5.31 %, sg13g2_dfrbpq_2 slave XN15), nmos_w420n_l130n (2338.2 %, sg13g2_sdfbbp_1 slave XN1), nmos_w550n_l130n (1532.0 %, sg13g2_sdfbbp_1 slave XN10), nmos_w640n_l130n (132.5 %, sg13g2_dllrq_1 latch XN4), nmos_w740n_l130n (293.1 %, sg13g2_sdfbbp_1 master XN2), pmos_w1000n_l130n (-108.2 %, sg13g2_dlhq_1 latch XP4), pmos_w1120n_l130n (373.4 %, sg13g2_sdfbbp_1 slave XP2), pmos_w2240n_l130n_ng2 (31.0 %, sg13g2_dfrbpq_2 master XP15), pmos_w420n_l130n (500.8 %, sg13g2_dfrbp_1 master XP1), pmos_w640n_l130n (565.6 %, sg13g2_sdfbbp_1 master XP6), pmos_w840n_l130n (302.1 %, sg13g2_sdfbbp_1 slave XP9)
* sf: nmos_w1480n_l130n_ng2 (-7.16 %, sg13g2_dfrbpq_2 master XN15), nmos_w420n_l130n (161.3 %, sg13g2_dfrbp_1 master XN1), nmos_w550n_l130n (104.3 %, sg13g2_sdfbbp_1 slave XN11), nmos_w640n_l130n (158.6 %, sg13g2_dllrq_1 latch XN4), nmos_w740n_l130n (-221.7 %, sg13g2_dfrbpq_2 master XN9), pmos_w1000n_l130n (-130.0 %, sg13g2_dlhq_1 latch XP4), pmos_w1120n_l130n (446.4 %, sg13g2_dfrbpq_2 slave XP2), pmos_w2240n_l130n_ng2 (16.0 %, sg13g2_dfrbpq_2 slave XP15), pmos_w420n_l130n (-1039.7 %, sg13g2_dfrbp_1 slave XP4), pmos_w640n_l130n (326.9 %, sg13g2_sdfbbp_1 slave XP7), pmos_w840n_l130n (593.9 %, sg13g2_dlhq_1 latch XP0)
* fs: nmos_w420n_l130n (407.7 %, sg13g2_sdfbbp_1 master XN1), nmos_w550n_l130n (1275.5 %, sg13g2_sdfbbp_1 slave XN10), nmos_w640n_l130n (210.6 %, sg13g2_dllrq_1 latch XN4), nmos_w740n_l130n (283.4 %, sg13g2_dfrbp_1 slave XN8), pmos_w1000n_l130n (-228.9 %, sg13g2_dfrbp_1 master XP9), pmos_w1120n_l130n (101.6 %, sg13g2_sdfbbp_1 master XP21), pmos_w2240n_l130n_ng2 (-12.1 %, sg13g2_dfrbpq_2 master XP15), pmos_w420n_l130n (529.7 %, sg13g2_sdfbbp_1 master XP16), pmos_w640n_l130n (-250.6 %, sg13g2_sdfbbp_1 slave XP8), pmos_w840n_l130n (902.2 %, sg13g2_sdfbbp_1 slave XP14)

The same over the transistors with the gate on one of the loop's two nets, whose gm takes
part in the loop gain. "Transistors" counts them over every cell and loop.

======  =====================  =======  ===========  ======  ===========================  ======  ===========================  =======  ===========================
Corner  Device                 Fit      Transistors  Id (%)  Transistor                   gm (%)  Transistor                   gds (%)  Transistor
======  =====================  =======  ===========  ======  ===========================  ======  ===========================  =======  ===========================
tt      nmos_w1480n_l130n_ng2  strong   0
tt                             balance
tt      nmos_w420n_l130n       strong   10           -5.74   sg13g2_dfrbp_1 master XN6    9.98    sg13g2_dfrbp_1 slave XN12    -2.99    sg13g2_dfrbp_1 master XN6
tt                             balance               4.95    sg13g2_dfrbp_1 slave XN11    7.08    sg13g2_dfrbp_1 master XN6    -6.13    sg13g2_dfrbp_1 slave XN11
tt      nmos_w550n_l130n       strong   3            -15.6   sg13g2_sdfbbp_1 master XN15  8.74    sg13g2_sdfbbp_1 slave XN22   -18.8    sg13g2_sdfbbp_1 master XN15
tt                             balance               6.59    sg13g2_sdfbbp_1 slave XN22   3.58    sg13g2_sdfbbp_1 slave XN22   47.8     sg13g2_sdfbbp_1 slave XN22
tt      nmos_w640n_l130n       strong   1            -14.1   sg13g2_dfrbpq_2 slave XN14   9.06    sg13g2_dfrbpq_2 slave XN14   -10.6    sg13g2_dfrbpq_2 slave XN14
tt                             balance               2.72    sg13g2_dfrbpq_2 slave XN14   5.66    sg13g2_dfrbpq_2 slave XN14   32.3     sg13g2_dfrbpq_2 slave XN14
tt      nmos_w740n_l130n       strong   10           -16.5   sg13g2_dllrq_1 latch XN9     8.98    sg13g2_dfrbp_1 slave XN14    -21.9    sg13g2_sdfbbp_1 slave XN18
tt                             balance               8.05    sg13g2_dllrq_1 latch XN9     6.61    sg13g2_dllrq_1 latch XN9     51.6     sg13g2_dllrq_1 latch XN9
tt      pmos_w1000n_l130n      strong   5            2.80    sg13g2_sdfbbp_1 slave XP19   3.34    sg13g2_sdfbbp_1 slave XP19   -8.10    sg13g2_dfrbpq_2 slave XP14
tt                             balance               3.14    sg13g2_dfrbpq_2 slave XP14   -8.04   sg13g2_dfrbpq_2 slave XP14   17.4     sg13g2_dllrq_1 latch XP7
tt      pmos_w1120n_l130n      strong   6            1.78    sg13g2_dlhq_1 latch XP7      4.88    sg13g2_dllrq_1 latch XP9     -23.7    sg13g2_dllrq_1 latch XP9
tt                             balance               2.44    sg13g2_dfrbp_1 slave XP14    -6.23   sg13g2_dfrbp_1 slave XP14    -27.1    sg13g2_dllrq_1 latch XP9
tt      pmos_w2240n_l130n_ng2  strong   0
tt                             balance
tt      pmos_w420n_l130n       strong   10           4.66    sg13g2_dfrbp_1 master XP5    4.05    sg13g2_dfrbp_1 slave XP12    3.71     sg13g2_dfrbpq_2 slave XP10
tt                             balance               -1.15   sg13g2_dfrbp_1 slave XP12    -1.50   sg13g2_dllrq_1 latch XP5     6.85     sg13g2_dfrbp_1 slave XP12
tt      pmos_w640n_l130n       strong   0
tt                             balance
tt      pmos_w840n_l130n       strong   3            4.86    sg13g2_sdfbbp_1 master XP10  7.12    sg13g2_sdfbbp_1 master XP14  -30.9    sg13g2_sdfbbp_1 slave XP22
tt                             balance               -5.03   sg13g2_sdfbbp_1 master XP14  3.23    sg13g2_sdfbbp_1 slave XP22   -29.6    sg13g2_sdfbbp_1 slave XP22
ss      nmos_w1480n_l130n_ng2  strong   0
ss                             balance
ss      nmos_w420n_l130n       strong   10           -20.2   sg13g2_dfrbp_1 slave XN12    -1.70   sg13g2_dfrbp_1 master XN6    -30.4    sg13g2_dfrbp_1 master XN6
ss                             balance               3.67    sg13g2_dfrbp_1 slave XN11    5.11    sg13g2_dfrbp_1 master XN6    1.78     sg13g2_dfrbp_1 slave XN12
ss      nmos_w550n_l130n       strong   3            -27.7   sg13g2_sdfbbp_1 slave XN22   -5.12   sg13g2_sdfbbp_1 master XN15  -37.4    sg13g2_sdfbbp_1 master XN15
ss                             balance               3.51    sg13g2_sdfbbp_1 slave XN22   4.70    sg13g2_sdfbbp_1 master XN15  10.00    sg13g2_sdfbbp_1 slave XN22
ss      nmos_w640n_l130n       strong   1            -26.3   sg13g2_dfrbpq_2 slave XN14   -2.77   sg13g2_dfrbpq_2 slave XN14   -33.0    sg13g2_dfrbpq_2 slave XN14
ss                             balance               -0.15   sg13g2_dfrbpq_2 slave XN14   5.16    sg13g2_dfrbpq_2 slave XN14   19.4     sg13g2_dfrbpq_2 slave XN14
ss      nmos_w740n_l130n       strong   10           -27.6   sg13g2_dlhq_1 latch XN8      -4.18   sg13g2_sdfbbp_1 slave XN18   -38.9    sg13g2_sdfbbp_1 slave XN18
ss                             balance               4.53    sg13g2_dlhq_1 latch XN8      8.30    sg13g2_dlhq_1 latch XN8      12.1     sg13g2_dlhq_1 latch XN8
ss      pmos_w1000n_l130n      strong   5            5.36    sg13g2_sdfbbp_1 slave XP19   2.03    sg13g2_dfrbp_1 master XP8    -8.29    sg13g2_dfrbpq_2 slave XP14
ss                             balance               3.20    sg13g2_dfrbpq_2 slave XP14   -4.77   sg13g2_dfrbpq_2 slave XP14   17.9     sg13g2_dllrq_1 latch XP7
ss      pmos_w1120n_l130n      strong   6            4.67    sg13g2_dlhq_1 latch XP7      2.27    sg13g2_dlhq_1 latch XP8      -12.2    sg13g2_dlhq_1 latch XP8
ss                             balance               1.28    sg13g2_dfrbp_1 slave XP14    -2.91   sg13g2_dfrbp_1 slave XP15    -13.7    sg13g2_dlhq_1 latch XP8
ss      pmos_w2240n_l130n_ng2  strong   0
ss                             balance
ss      pmos_w420n_l130n       strong   10           5.97    sg13g2_dfrbp_1 master XP5    2.44    sg13g2_dfrbp_1 slave XP12    1.89     sg13g2_dfrbp_1 slave XP10
ss                             balance               -1.18   sg13g2_dfrbp_1 slave XP12    -0.64   sg13g2_sdfbbp_1 master XP12  10.5     sg13g2_dfrbp_1 slave XP12
ss      pmos_w640n_l130n       strong   0
ss                             balance
ss      pmos_w840n_l130n       strong   3            6.06    sg13g2_sdfbbp_1 master XP10  7.77    sg13g2_sdfbbp_1 master XP14  -26.2    sg13g2_sdfbbp_1 slave XP22
ss                             balance               -4.23   sg13g2_sdfbbp_1 master XP14  5.20    sg13g2_sdfbbp_1 master XP14  -23.4    sg13g2_sdfbbp_1 slave XP22
ff      nmos_w1480n_l130n_ng2  strong   0
ff                             balance
ff      nmos_w420n_l130n       strong   10           -3.21   sg13g2_dfrbp_1 master XN6    10.2    sg13g2_dfrbp_1 slave XN12    2.93     sg13g2_dfrbp_1 slave XN12
ff                             balance               4.03    sg13g2_dfrbp_1 slave XN11    6.63    sg13g2_dfrbp_1 master XN6    -9.19    sg13g2_dfrbp_1 slave XN11
ff      nmos_w550n_l130n       strong   3            -2.82   sg13g2_sdfbbp_1 master XN9   10.4    sg13g2_sdfbbp_1 slave XN22   19.1     sg13g2_sdfbbp_1 slave XN22
ff                             balance               4.18    sg13g2_sdfbbp_1 slave XN22   0.92    sg13g2_sdfbbp_1 slave XN22   36.5     sg13g2_sdfbbp_1 slave XN22
ff      nmos_w640n_l130n       strong   1            -0.17   sg13g2_dfrbpq_2 slave XN14   9.33    sg13g2_dfrbpq_2 slave XN14   15.1     sg13g2_dfrbpq_2 slave XN14
ff                             balance               1.80    sg13g2_dfrbpq_2 slave XN14   4.43    sg13g2_dfrbpq_2 slave XN14   24.2     sg13g2_dfrbpq_2 slave XN14
ff      nmos_w740n_l130n       strong   10           -3.78   sg13g2_sdfbbp_1 slave XN18   10.7    sg13g2_dllrq_1 latch XN9     18.5     sg13g2_dllrq_1 latch XN9
ff                             balance               5.86    sg13g2_dllrq_1 latch XN9     -1.47   sg13g2_dlhq_1 latch XN7      42.8     sg13g2_dllrq_1 latch XN9
ff      pmos_w1000n_l130n      strong   5            1.15    sg13g2_dfrbpq_2 slave XP14   3.56    sg13g2_sdfbbp_1 slave XP19   13.2     sg13g2_dfrbp_1 master XP8
ff                             balance               -2.97   sg13g2_sdfbbp_1 slave XP19   -8.45   sg13g2_dfrbpq_2 slave XP14   14.1     sg13g2_dfrbp_1 master XP8
ff      pmos_w1120n_l130n      strong   6            -2.53   sg13g2_dllrq_1 latch XP9     8.60    sg13g2_dllrq_1 latch XP9     -28.0    sg13g2_sdfbbp_1 slave XP21
ff                             balance               4.45    sg13g2_dfrbp_1 slave XP14    -8.64   sg13g2_dfrbp_1 slave XP14    -34.4    sg13g2_sdfbbp_1 slave XP21
ff      pmos_w2240n_l130n_ng2  strong   0
ff                             balance
ff      pmos_w420n_l130n       strong   10           1.92    sg13g2_dllrq_1 latch XP5     -2.51   sg13g2_dllrq_1 latch XP5     23.0     sg13g2_dfrbp_1 slave XP12
ff                             balance               -0.78   sg13g2_dfrbp_1 slave XP12    -0.99   sg13g2_dllrq_1 latch XP5     12.3     sg13g2_dfrbp_1 slave XP12
ff      pmos_w640n_l130n       strong   0
ff                             balance
ff      pmos_w840n_l130n       strong   3            -4.28   sg13g2_sdfbbp_1 master XP14  8.96    sg13g2_sdfbbp_1 slave XP22   -26.1    sg13g2_sdfbbp_1 slave XP22
ff                             balance               -4.35   sg13g2_sdfbbp_1 master XP14  6.08    sg13g2_sdfbbp_1 slave XP22   -22.7    sg13g2_sdfbbp_1 slave XP22
sf      nmos_w1480n_l130n_ng2  strong   0
sf                             balance
sf      nmos_w420n_l130n       strong   10           -1.74   sg13g2_dfrbp_1 master XN6    9.98    sg13g2_dfrbp_1 slave XN12    6.08     sg13g2_dfrbp_1 slave XN12
sf                             balance               5.13    sg13g2_dfrbp_1 slave XN11    5.45    sg13g2_dfrbp_1 master XN6    -10.9    sg13g2_dfrbp_1 slave XN11
sf      nmos_w550n_l130n       strong   3            -12.9   sg13g2_sdfbbp_1 master XN15  9.25    sg13g2_sdfbbp_1 slave XN22   -16.7    sg13g2_sdfbbp_1 master XN15
sf                             balance               4.85    sg13g2_sdfbbp_1 slave XN22   1.84    sg13g2_sdfbbp_1 slave XN22   28.2     sg13g2_sdfbbp_1 slave XN22
sf      nmos_w640n_l130n       strong   1            -11.9   sg13g2_dfrbpq_2 slave XN14   9.52    sg13g2_dfrbpq_2 slave XN14   -10.2    sg13g2_dfrbpq_2 slave XN14
sf                             balance               3.13    sg13g2_dfrbpq_2 slave XN14   5.28    sg13g2_dfrbpq_2 slave XN14   30.4     sg13g2_dfrbpq_2 slave XN14
sf      nmos_w740n_l130n       strong   10           -14.0   sg13g2_sdfbbp_1 slave XN18   9.53    sg13g2_dfrbp_1 slave XN14    -19.6    sg13g2_sdfbbp_1 slave XN18
sf                             balance               7.96    sg13g2_dllrq_1 latch XN9     4.29    sg13g2_dllrq_1 latch XN9     51.2     sg13g2_dllrq_1 latch XN9
sf      pmos_w1000n_l130n      strong   5            2.80    sg13g2_sdfbbp_1 slave XP19   4.10    sg13g2_sdfbbp_1 slave XP19   -7.84    sg13g2_dfrbpq_2 slave XP14
sf                             balance               -3.05   sg13g2_sdfbbp_1 slave XP19   -5.55   sg13g2_dfrbpq_2 slave XP14   16.5     sg13g2_dllrq_1 latch XP7
sf      pmos_w1120n_l130n      strong   6            1.89    sg13g2_dlhq_1 latch XP7      4.48    sg13g2_dllrq_1 latch XP9     -14.8    sg13g2_dllrq_1 latch XP9
sf                             balance               2.12    sg13g2_dfrbp_1 slave XP14    -5.93   sg13g2_dfrbp_1 slave XP14    -19.4    sg13g2_dllrq_1 latch XP9
sf      pmos_w2240n_l130n_ng2  strong   0
sf                             balance
sf      pmos_w420n_l130n       strong   10           3.10    sg13g2_dfrbp_1 master XP5    4.85    sg13g2_dfrbp_1 slave XP12    6.68     sg13g2_dfrbp_1 slave XP12
sf                             balance               -1.48   sg13g2_dfrbp_1 slave XP12    -0.48   sg13g2_dllrq_1 latch XP5     10.1     sg13g2_dfrbp_1 slave XP12
sf      pmos_w640n_l130n       strong   0
sf                             balance
sf      pmos_w840n_l130n       strong   3            -4.95   sg13g2_sdfbbp_1 master XP14  8.93    sg13g2_sdfbbp_1 master XP14  -23.6    sg13g2_sdfbbp_1 slave XP22
sf                             balance               -6.87   sg13g2_sdfbbp_1 master XP14  1.49    sg13g2_sdfbbp_1 master XP14  -24.1    sg13g2_sdfbbp_1 slave XP22
fs      nmos_w1480n_l130n_ng2  strong   0
fs                             balance
fs      nmos_w420n_l130n       strong   10           -10.8   sg13g2_dfrbp_1 master XN6    8.87    sg13g2_dllrq_1 latch XN6     -9.76    sg13g2_dfrbp_1 master XN6
fs                             balance               8.73    sg13g2_dfrbp_1 slave XN11    7.78    sg13g2_dfrbp_1 master XN6    1.20     sg13g2_dfrbp_1 slave XN12
fs      nmos_w550n_l130n       strong   3            -17.4   sg13g2_sdfbbp_1 master XN15  7.81    sg13g2_sdfbbp_1 slave XN22   -20.0    sg13g2_sdfbbp_1 master XN15
fs                             balance               7.94    sg13g2_sdfbbp_1 slave XN22   3.51    sg13g2_sdfbbp_1 slave XN22   37.3     sg13g2_sdfbbp_1 slave XN22
fs      nmos_w640n_l130n       strong   1            -15.2   sg13g2_dfrbpq_2 slave XN14   8.25    sg13g2_dfrbpq_2 slave XN14   -10.8    sg13g2_dfrbpq_2 slave XN14
fs                             balance               2.41    sg13g2_dfrbpq_2 slave XN14   5.73    sg13g2_dfrbpq_2 slave XN14   31.9     sg13g2_dfrbpq_2 slave XN14
fs      nmos_w740n_l130n       strong   10           -18.1   sg13g2_dllrq_1 latch XN9     8.11    sg13g2_dfrbp_1 slave XN14    -23.4    sg13g2_sdfbbp_1 slave XN18
fs                             balance               9.93    sg13g2_dllrq_1 latch XN9     7.17    sg13g2_dllrq_1 latch XN9     42.4     sg13g2_dllrq_1 latch XN9
fs      pmos_w1000n_l130n      strong   5            4.03    sg13g2_sdfbbp_1 slave XP19   2.80    sg13g2_dllrq_1 latch XP7     -7.67    sg13g2_dfrbpq_2 slave XP14
fs                             balance               5.39    sg13g2_dfrbpq_2 slave XP14   -8.23   sg13g2_dfrbpq_2 slave XP14   17.9     sg13g2_dllrq_1 latch XP7
fs      pmos_w1120n_l130n      strong   6            3.13    sg13g2_dlhq_1 latch XP7      5.84    sg13g2_dllrq_1 latch XP9     -31.1    sg13g2_dllrq_1 latch XP9
fs                             balance               1.47    sg13g2_dfrbp_1 slave XP14    -5.21   sg13g2_dfrbp_1 slave XP14    -32.3    sg13g2_dllrq_1 latch XP9
fs      pmos_w2240n_l130n_ng2  strong   0
fs                             balance
fs      pmos_w420n_l130n       strong   10           3.69    sg13g2_dfrbp_1 master XP5    3.70    sg13g2_dfrbp_1 slave XP12    4.10     sg13g2_dfrbp_1 slave XP10
fs                             balance               -1.34   sg13g2_dfrbp_1 slave XP12    -2.08   sg13g2_dllrq_1 latch XP5     4.75     sg13g2_dfrbp_1 slave XP12
fs      pmos_w640n_l130n       strong   0
fs                             balance
fs      pmos_w840n_l130n       strong   3            4.72    sg13g2_sdfbbp_1 master XP10  7.04    sg13g2_sdfbbp_1 slave XP22   -33.7    sg13g2_sdfbbp_1 slave XP22
fs                             balance               -5.11   sg13g2_sdfbbp_1 master XP14  4.62    sg13g2_sdfbbp_1 slave XP22   -30.3    sg13g2_sdfbbp_1 slave XP22
======  =====================  =======  ===========  ======  ===========================  ======  ===========================  =======  ===========================

Sizes whose balance fit misses gm by more than 5 % at a transistor with the gate on a loop net:

* tt: nmos_w420n_l130n (7.08 %, sg13g2_dfrbp_1 master XN6), nmos_w640n_l130n (5.66 %, sg13g2_dfrbpq_2 slave XN14), nmos_w740n_l130n (6.61 %, sg13g2_dllrq_1 latch XN9), pmos_w1000n_l130n (-8.04 %, sg13g2_dfrbpq_2 slave XP14), pmos_w1120n_l130n (-6.23 %, sg13g2_dfrbp_1 slave XP14)
* ss: nmos_w420n_l130n (5.11 %, sg13g2_dfrbp_1 master XN6), nmos_w640n_l130n (5.16 %, sg13g2_dfrbpq_2 slave XN14), nmos_w740n_l130n (8.30 %, sg13g2_dlhq_1 latch XN8), pmos_w840n_l130n (5.20 %, sg13g2_sdfbbp_1 master XP14)
* ff: nmos_w420n_l130n (6.63 %, sg13g2_dfrbp_1 master XN6), pmos_w1000n_l130n (-8.45 %, sg13g2_dfrbpq_2 slave XP14), pmos_w1120n_l130n (-8.64 %, sg13g2_dfrbp_1 slave XP14), pmos_w840n_l130n (6.08 %, sg13g2_sdfbbp_1 slave XP22)
* sf: nmos_w420n_l130n (5.45 %, sg13g2_dfrbp_1 master XN6), nmos_w640n_l130n (5.28 %, sg13g2_dfrbpq_2 slave XN14), pmos_w1000n_l130n (-5.55 %, sg13g2_dfrbpq_2 slave XP14), pmos_w1120n_l130n (-5.93 %, sg13g2_dfrbp_1 slave XP14)
* fs: nmos_w420n_l130n (7.78 %, sg13g2_dfrbp_1 master XN6), nmos_w640n_l130n (5.73 %, sg13g2_dfrbpq_2 slave XN14), nmos_w740n_l130n (7.17 %, sg13g2_dllrq_1 latch XN9), pmos_w1000n_l130n (-8.23 %, sg13g2_dfrbpq_2 slave XP14), pmos_w1120n_l130n (-5.21 %, sg13g2_dfrbp_1 slave XP14)

Every fit
~~~~~~~~~

======  =====================  =======  ============  =====  ====================  ======================  ==========================  ==========
Corner  Device                 Fit      Path          Steps  Strong RMS/worst (%)  Moderate RMS/worst (%)  Subthreshold RMS/worst (%)  L_cv/L_eff
======  =====================  =======  ============  =====  ====================  ======================  ==========================  ==========
tt      nmos_w1480n_l130n_ng2  strong   linearised    29     2.11 / 10.6           52.8 / 91.8             93.4 / 99.6                 0.673
tt      nmos_w1480n_l130n_ng2  strong   charge sheet  28     2.11 / 10.5           52.8 / 91.8             93.3 / 99.6
tt      nmos_w1480n_l130n_ng2  balance  linearised    14     2.28 / 13.3           60.1 / 94.4             95.7 / 99.8                 0.675
tt      nmos_w1480n_l130n_ng2  balance  charge sheet  13     2.28 / 13.3           60.2 / 94.4             95.7 / 99.8
tt      nmos_w420n_l130n       strong   linearised    13     3.23 / 9.54           48.9 / 90.9             88.6 / 99.4                 0.665
tt      nmos_w420n_l130n       strong   charge sheet  20     3.23 / 9.53           49.0 / 90.9             88.6 / 99.4
tt      nmos_w420n_l130n       balance  linearised    20     7.02 / 19.5           22.7 / 68.6             76.3 / 97.7                 0.664
tt      nmos_w420n_l130n       balance  charge sheet  20     7.02 / 19.5           22.6 / 68.5             76.3 / 97.7
tt      nmos_w550n_l130n       strong   linearised    32     2.17 / 10.8           52.4 / 91.6             92.3 / 99.5                 0.669
tt      nmos_w550n_l130n       strong   charge sheet  31     2.17 / 10.8           52.4 / 91.5             92.3 / 99.5
tt      nmos_w550n_l130n       balance  linearised    31     6.22 / 15.6           14.5 / 51.1             56.0 / 89.8                 0.664
tt      nmos_w550n_l130n       balance  charge sheet  32     6.20 / 15.6           14.5 / 51.1             56.0 / 89.8
tt      nmos_w640n_l130n       strong   linearised    31     2.14 / 10.7           52.6 / 91.7             92.7 / 99.5                 0.671
tt      nmos_w640n_l130n       strong   charge sheet  32     2.14 / 10.7           52.6 / 91.7             92.7 / 99.5
tt      nmos_w640n_l130n       balance  linearised    23     3.34 / 8.75           26.9 / 75.6             71.0 / 94.6                 0.666
tt      nmos_w640n_l130n       balance  charge sheet  24     3.34 / 8.76           26.9 / 75.5             71.0 / 94.5
tt      nmos_w740n_l130n       strong   linearised    29     2.11 / 10.6           52.8 / 91.8             93.0 / 99.6                 0.673
tt      nmos_w740n_l130n       strong   charge sheet  28     2.11 / 10.5           52.8 / 91.8             93.0 / 99.6
tt      nmos_w740n_l130n       balance  linearised    33     6.10 / 16.9           14.9 / 51.9             56.5 / 89.5                 0.667
tt      nmos_w740n_l130n       balance  charge sheet  25     6.09 / 16.9           14.9 / 51.9             56.6 / 89.5
tt      pmos_w1000n_l130n      strong   linearised    30     1.23 / 4.66           34.2 / 70.0             86.0 / 98.7                 0.242
tt      pmos_w1000n_l130n      strong   charge sheet  29     1.23 / 4.66           34.2 / 70.0             86.0 / 98.7
tt      pmos_w1000n_l130n      balance  linearised    31     3.60 / 8.64           13.3 / 38.0             55.0 / 91.3                 0.240
tt      pmos_w1000n_l130n      balance  charge sheet  30     3.58 / 8.67           13.3 / 38.0             55.0 / 91.3
tt      pmos_w1120n_l130n      strong   linearised    29     1.22 / 4.49           33.5 / 68.8             85.6 / 98.6                 0.241
tt      pmos_w1120n_l130n      strong   charge sheet  33     1.22 / 4.48           33.6 / 68.8             85.6 / 98.6
tt      pmos_w1120n_l130n      balance  linearised    23     4.79 / 17.0           24.1 / 60.2             65.7 / 95.0                 0.240
tt      pmos_w1120n_l130n      balance  charge sheet  23     4.78 / 17.0           24.0 / 60.2             65.7 / 95.0
tt      pmos_w2240n_l130n_ng2  strong   linearised    28     1.22 / 4.49           33.5 / 68.8             85.8 / 98.6                 0.241
tt      pmos_w2240n_l130n_ng2  strong   charge sheet  34     1.22 / 4.48           33.6 / 68.8             85.9 / 98.6
tt      pmos_w2240n_l130n_ng2  balance  linearised    30     6.55 / 22.9           29.0 / 66.5             67.1 / 95.1                 0.239
tt      pmos_w2240n_l130n_ng2  balance  charge sheet  30     6.55 / 22.9           28.9 / 66.4             67.0 / 95.1
tt      pmos_w420n_l130n       strong   linearised    30     1.28 / 5.26           40.7 / 77.7             89.3 / 99.4                 0.249
tt      pmos_w420n_l130n       strong   charge sheet  38     1.28 / 5.25           40.7 / 77.8             89.3 / 99.4
tt      pmos_w420n_l130n       balance  linearised    20     2.79 / 9.15           18.7 / 51.5             78.3 / 98.3                 0.248
tt      pmos_w420n_l130n       balance  charge sheet  18     2.79 / 9.17           18.7 / 51.4             78.3 / 98.3
tt      pmos_w640n_l130n       strong   linearised    39     1.22 / 4.51           38.6 / 77.4             88.2 / 99.2                 0.245
tt      pmos_w640n_l130n       strong   charge sheet  35     1.21 / 4.51           38.6 / 77.4             88.2 / 99.2
tt      pmos_w640n_l130n       balance  linearised    14     1.28 / 4.85           35.0 / 74.5             86.1 / 98.9                 0.245
tt      pmos_w640n_l130n       balance  charge sheet  14     1.28 / 4.85           35.1 / 74.5             86.1 / 98.9
tt      pmos_w840n_l130n       strong   linearised    31     1.23 / 5.42           36.8 / 73.3             87.4 / 98.9                 0.243
tt      pmos_w840n_l130n       strong   charge sheet  36     1.22 / 5.42           36.8 / 73.4             87.4 / 98.9
tt      pmos_w840n_l130n       balance  linearised    12     1.72 / 5.30           22.5 / 57.2             76.9 / 97.3                 0.242
tt      pmos_w840n_l130n       balance  charge sheet  12     1.72 / 5.33           22.5 / 57.2             76.8 / 97.3
ss      nmos_w1480n_l130n_ng2  strong   linearised    22     1.43 / 7.49           36.3 / 78.5             72.5 / 91.8                 0.675
ss      nmos_w1480n_l130n_ng2  strong   charge sheet  20     1.42 / 7.48           36.3 / 78.5             72.5 / 91.8
ss      nmos_w1480n_l130n_ng2  balance  linearised    9      1.45 / 7.45           35.9 / 77.0             72.1 / 91.2                 0.675
ss      nmos_w1480n_l130n_ng2  balance  charge sheet  9      1.45 / 7.44           35.9 / 77.0             72.1 / 91.2
ss      nmos_w420n_l130n       strong   linearised    22     1.79 / 8.58           38.5 / 76.9             73.9 / 94.3                 0.668
ss      nmos_w420n_l130n       strong   charge sheet  19     1.79 / 8.57           38.5 / 76.9             74.0 / 94.3
ss      nmos_w420n_l130n       balance  linearised    17     6.57 / 18.2           7.08 / 22.7             31.0 / 72.8                 0.663
ss      nmos_w420n_l130n       balance  charge sheet  24     6.56 / 18.2           7.08 / 22.7             30.9 / 72.7
ss      nmos_w550n_l130n       strong   linearised    20     1.45 / 7.95           36.6 / 76.2             72.8 / 91.8                 0.672
ss      nmos_w550n_l130n       strong   charge sheet  18     1.45 / 7.93           36.6 / 76.1             72.8 / 91.8
ss      nmos_w550n_l130n       balance  linearised    21     6.07 / 17.4           5.48 / 18.6             25.8 / 59.5                 0.666
ss      nmos_w550n_l130n       balance  charge sheet  20     6.06 / 17.4           5.48 / 18.6             25.7 / 59.5
ss      nmos_w640n_l130n       strong   linearised    19     1.44 / 7.72           36.3 / 76.3             72.7 / 91.8                 0.674
ss      nmos_w640n_l130n       strong   charge sheet  18     1.43 / 7.70           36.3 / 76.3             72.7 / 91.8
ss      nmos_w640n_l130n       balance  linearised    20     2.38 / 6.97           19.6 / 50.1             36.2 / 57.3                 0.665
ss      nmos_w640n_l130n       balance  charge sheet  20     2.38 / 6.95           19.6 / 50.1             36.2 / 57.1
ss      nmos_w740n_l130n       strong   linearised    22     1.43 / 7.49           36.3 / 78.5             72.5 / 91.9                 0.675
ss      nmos_w740n_l130n       strong   charge sheet  20     1.42 / 7.48           36.3 / 78.5             72.5 / 91.9
ss      nmos_w740n_l130n       balance  linearised    22     5.42 / 12.7           7.49 / 17.7             26.7 / 59.8                 0.670
ss      nmos_w740n_l130n       balance  charge sheet  22     5.41 / 12.7           7.49 / 17.7             26.7 / 59.8
ss      pmos_w1000n_l130n      strong   linearised    34     1.14 / 3.87           20.5 / 47.1             65.7 / 98.2                 0.249
ss      pmos_w1000n_l130n      strong   charge sheet  23     1.14 / 3.87           20.6 / 47.2             65.8 / 98.2
ss      pmos_w1000n_l130n      balance  linearised    54     2.72 / 7.80           5.52 / 15.9             34.8 / 94.1                 0.246
ss      pmos_w1000n_l130n      balance  charge sheet  47     2.70 / 7.79           5.52 / 15.9             34.8 / 94.1
ss      pmos_w1120n_l130n      strong   linearised    20     1.15 / 3.70           20.2 / 46.1             65.2 / 98.1                 0.249
ss      pmos_w1120n_l130n      strong   charge sheet  20     1.15 / 3.70           20.3 / 46.1             65.3 / 98.1
ss      pmos_w1120n_l130n      balance  linearised    23     2.76 / 8.11           7.88 / 30.5             41.0 / 94.7                 0.246
ss      pmos_w1120n_l130n      balance  charge sheet  21     2.76 / 8.11           7.87 / 30.4             40.9 / 94.7
ss      pmos_w2240n_l130n_ng2  strong   linearised    20     1.15 / 3.70           20.2 / 46.1             65.2 / 98.1                 0.249
ss      pmos_w2240n_l130n_ng2  strong   charge sheet  20     1.15 / 3.70           20.3 / 46.1             65.3 / 98.1
ss      pmos_w2240n_l130n_ng2  balance  linearised    16     2.78 / 8.78           8.76 / 32.7             41.5 / 94.8                 0.246
ss      pmos_w2240n_l130n_ng2  balance  charge sheet  18     2.78 / 8.81           8.71 / 32.6             41.4 / 94.8
ss      pmos_w420n_l130n       strong   linearised    12     1.21 / 3.49           23.4 / 50.6             69.7 / 98.6                 0.256
ss      pmos_w420n_l130n       strong   charge sheet  14     1.21 / 3.48           23.5 / 50.6             69.8 / 98.6
ss      pmos_w420n_l130n       balance  linearised    33     2.29 / 6.92           6.25 / 21.7             51.2 / 97.2                 0.254
ss      pmos_w420n_l130n       balance  charge sheet  32     2.28 / 6.94           6.24 / 21.7             51.2 / 97.2
ss      pmos_w640n_l130n       strong   linearised    22     1.13 / 3.51           22.1 / 51.5             68.0 / 98.3                 0.252
ss      pmos_w640n_l130n       strong   charge sheet  20     1.13 / 3.50           22.1 / 51.5             68.0 / 98.3
ss      pmos_w640n_l130n       balance  linearised    36     1.62 / 6.13           9.79 / 23.3             36.8 / 94.4                 0.249
ss      pmos_w640n_l130n       balance  charge sheet  37     1.61 / 6.13           9.76 / 23.3             36.8 / 94.4
ss      pmos_w840n_l130n       strong   linearised    16     1.12 / 3.40           20.8 / 48.7             66.3 / 98.2                 0.250
ss      pmos_w840n_l130n       strong   charge sheet  25     1.12 / 3.38           20.9 / 48.7             66.3 / 98.2
ss      pmos_w840n_l130n       balance  linearised    14     1.81 / 5.47           7.09 / 29.0             42.5 / 95.1                 0.248
ss      pmos_w840n_l130n       balance  charge sheet  23     1.80 / 5.47           7.07 / 29.0             42.5 / 95.1
ff      nmos_w1480n_l130n_ng2  strong   linearised    26     2.44 / 17.7           67.0 / 97.5             95.9 / 100.0                0.673
ff      nmos_w1480n_l130n_ng2  strong   charge sheet  29     2.43 / 17.7           67.0 / 97.5             95.9 / 100.0
ff      nmos_w1480n_l130n_ng2  balance  linearised    15     2.56 / 19.8           68.3 / 97.8             96.0 / 100.0                0.673
ff      nmos_w1480n_l130n_ng2  balance  charge sheet  15     2.56 / 19.8           68.3 / 97.8             96.0 / 100.0
ff      nmos_w420n_l130n       strong   linearised    10     3.34 / 24.9           70.1 / 98.9             92.5 / 100.0                0.668
ff      nmos_w420n_l130n       strong   charge sheet  10     3.33 / 24.8           70.1 / 98.9             92.5 / 100.0
ff      nmos_w420n_l130n       balance  linearised    16     4.71 / 13.7           56.6 / 96.7             91.1 / 100.0                0.668
ff      nmos_w420n_l130n       balance  charge sheet  17     4.71 / 13.7           56.6 / 96.7             91.1 / 100.0
ff      nmos_w550n_l130n       strong   linearised    26     2.47 / 18.2           67.1 / 97.5             93.7 / 100.0                0.670
ff      nmos_w550n_l130n       strong   charge sheet  26     2.47 / 18.2           67.1 / 97.5             93.7 / 100.0
ff      nmos_w550n_l130n       balance  linearised    22     4.63 / 12.1           47.0 / 87.9             87.9 / 99.9                 0.669
ff      nmos_w550n_l130n       balance  charge sheet  23     4.62 / 12.1           47.0 / 87.9             87.9 / 99.9
ff      nmos_w640n_l130n       strong   linearised    25     2.46 / 18.0           67.1 / 97.5             94.0 / 100.0                0.672
ff      nmos_w640n_l130n       strong   charge sheet  30     2.45 / 17.9           67.1 / 97.5             94.0 / 100.0
ff      nmos_w640n_l130n       balance  linearised    15     2.87 / 14.1           59.2 / 95.3             91.7 / 100.0                0.671
ff      nmos_w640n_l130n       balance  charge sheet  14     2.87 / 14.1           59.2 / 95.3             91.7 / 100.0
ff      nmos_w740n_l130n       strong   linearised    26     2.44 / 17.7           67.0 / 97.5             94.3 / 100.0                0.673
ff      nmos_w740n_l130n       strong   charge sheet  28     2.43 / 17.7           67.0 / 97.5             94.3 / 100.0
ff      nmos_w740n_l130n       balance  linearised    24     5.04 / 12.7           43.7 / 85.4             86.8 / 99.9                 0.672
ff      nmos_w740n_l130n       balance  charge sheet  24     5.02 / 12.7           43.7 / 85.4             86.8 / 99.9
ff      pmos_w1000n_l130n      strong   linearised    64     1.64 / 4.38           47.9 / 90.4             96.2 / 100.0                0.237
ff      pmos_w1000n_l130n      strong   charge sheet  68     1.63 / 4.36           47.9 / 90.4             96.2 / 100.0
ff      pmos_w1000n_l130n      balance  linearised    50     3.72 / 10.1           23.5 / 56.3             79.5 / 99.6                 0.235
ff      pmos_w1000n_l130n      balance  charge sheet  52     3.72 / 10.1           23.5 / 56.2             79.5 / 99.6
ff      pmos_w1120n_l130n      strong   linearised    50     1.63 / 4.42           47.2 / 90.0             96.1 / 100.0                0.236
ff      pmos_w1120n_l130n      strong   charge sheet  56     1.62 / 4.39           47.3 / 90.0             96.1 / 100.0
ff      pmos_w1120n_l130n      balance  linearised    27     5.87 / 19.0           34.6 / 75.4             84.0 / 99.7                 0.235
ff      pmos_w1120n_l130n      balance  charge sheet  23     5.87 / 19.0           34.4 / 75.2             84.0 / 99.7
ff      pmos_w2240n_l130n_ng2  strong   linearised    48     1.63 / 4.42           47.2 / 90.0             96.6 / 100.0                0.236
ff      pmos_w2240n_l130n_ng2  strong   charge sheet  56     1.62 / 4.39           47.3 / 90.0             96.6 / 100.0
ff      pmos_w2240n_l130n_ng2  balance  linearised    29     7.38 / 23.9           38.9 / 78.5             83.9 / 99.7                 0.235
ff      pmos_w2240n_l130n_ng2  balance  charge sheet  20     7.38 / 23.9           38.8 / 78.4             83.9 / 99.7
ff      pmos_w420n_l130n       strong   linearised    67     2.58 / 7.24           39.3 / 80.9             91.6 / 99.8                 0.243
ff      pmos_w420n_l130n       strong   charge sheet  63     2.59 / 7.24           39.1 / 80.7             91.5 / 99.8
ff      pmos_w420n_l130n       balance  linearised    11     2.18 / 7.30           44.5 / 88.5             94.9 / 100.0                0.244
ff      pmos_w420n_l130n       balance  charge sheet  11     2.18 / 7.32           44.5 / 88.5             94.9 / 100.0
ff      pmos_w640n_l130n       strong   linearised    63     1.71 / 4.99           50.7 / 92.1             96.3 / 100.0                0.240
ff      pmos_w640n_l130n       strong   charge sheet  64     1.71 / 4.98           50.7 / 92.1             96.3 / 100.0
ff      pmos_w640n_l130n       balance  linearised    13     1.75 / 5.41           50.4 / 91.2             96.2 / 100.0                0.240
ff      pmos_w640n_l130n       balance  charge sheet  13     1.75 / 5.40           50.4 / 91.2             96.2 / 100.0
ff      pmos_w840n_l130n       strong   linearised    61     1.66 / 4.43           48.9 / 91.0             96.2 / 100.0                0.238
ff      pmos_w840n_l130n       strong   charge sheet  64     1.66 / 4.41           48.9 / 91.0             96.2 / 100.0
ff      pmos_w840n_l130n       balance  linearised    9      1.85 / 5.68           41.9 / 86.3             94.9 / 99.9                 0.237
ff      pmos_w840n_l130n       balance  charge sheet  9      1.85 / 5.69           41.9 / 86.3             94.9 / 99.9
sf      nmos_w1480n_l130n_ng2  strong   linearised    24     2.13 / 8.48           55.3 / 90.4             91.4 / 99.5                 0.677
sf      nmos_w1480n_l130n_ng2  strong   charge sheet  20     2.13 / 8.48           55.3 / 90.4             91.5 / 99.5
sf      nmos_w1480n_l130n_ng2  balance  linearised    15     2.29 / 10.5           61.8 / 92.9             93.6 / 99.7                 0.678
sf      nmos_w1480n_l130n_ng2  balance  charge sheet  15     2.28 / 10.5           61.8 / 92.9             93.7 / 99.7
sf      nmos_w420n_l130n       strong   linearised    17     3.49 / 9.21           48.3 / 87.2             82.1 / 97.4                 0.667
sf      nmos_w420n_l130n       strong   charge sheet  18     3.48 / 9.21           48.3 / 87.2             82.1 / 97.4
sf      nmos_w420n_l130n       balance  linearised    22     7.70 / 21.6           21.9 / 60.7             68.5 / 92.9                 0.668
sf      nmos_w420n_l130n       balance  charge sheet  22     7.70 / 21.6           21.9 / 60.6             68.5 / 92.9
sf      nmos_w550n_l130n       strong   linearised    19     2.22 / 8.86           55.4 / 90.2             89.4 / 98.9                 0.673
sf      nmos_w550n_l130n       strong   charge sheet  18     2.22 / 8.86           55.4 / 90.2             89.4 / 98.9
sf      nmos_w550n_l130n       balance  linearised    36     6.79 / 19.4           15.8 / 48.4             56.8 / 86.4                 0.669
sf      nmos_w550n_l130n       balance  charge sheet  36     6.78 / 19.4           15.8 / 48.4             56.8 / 86.3
sf      nmos_w640n_l130n       strong   linearised    18     2.18 / 8.67           55.4 / 90.3             90.0 / 98.9                 0.675
sf      nmos_w640n_l130n       strong   charge sheet  14     2.17 / 8.67           55.4 / 90.3             90.0 / 98.9
sf      nmos_w640n_l130n       balance  linearised    24     3.19 / 8.41           27.8 / 72.6             62.9 / 90.1                 0.669
sf      nmos_w640n_l130n       balance  charge sheet  24     3.19 / 8.42           27.7 / 72.5             62.9 / 90.1
sf      nmos_w740n_l130n       strong   linearised    29     2.13 / 8.48           55.3 / 90.4             90.5 / 99.2                 0.677
sf      nmos_w740n_l130n       strong   charge sheet  20     2.13 / 8.48           55.3 / 90.4             90.5 / 99.2
sf      nmos_w740n_l130n       balance  linearised    34     6.90 / 18.6           12.8 / 38.7             40.8 / 78.8                 0.670
sf      nmos_w740n_l130n       balance  charge sheet  33     6.88 / 18.6           12.8 / 38.7             40.8 / 78.8
sf      pmos_w1000n_l130n      strong   linearised    32     1.23 / 5.84           39.9 / 74.2             90.5 / 98.8                 0.239
sf      pmos_w1000n_l130n      strong   charge sheet  26     1.23 / 5.83           39.9 / 74.2             90.5 / 98.8
sf      pmos_w1000n_l130n      balance  linearised    24     3.29 / 8.28           17.0 / 37.3             62.7 / 91.8                 0.238
sf      pmos_w1000n_l130n      balance  charge sheet  18     3.29 / 8.36           17.0 / 37.3             62.6 / 91.8
sf      pmos_w1120n_l130n      strong   linearised    20     1.22 / 5.74           39.4 / 73.5             90.2 / 98.7                 0.239
sf      pmos_w1120n_l130n      strong   charge sheet  26     1.22 / 5.73           39.4 / 73.5             90.2 / 98.7
sf      pmos_w1120n_l130n      balance  linearised    18     5.53 / 20.2           32.5 / 65.2             69.9 / 94.8                 0.237
sf      pmos_w1120n_l130n      balance  charge sheet  23     5.53 / 20.2           32.4 / 65.0             69.8 / 94.8
sf      pmos_w2240n_l130n_ng2  strong   linearised    20     1.22 / 5.74           39.4 / 73.5             90.2 / 98.7                 0.239
sf      pmos_w2240n_l130n_ng2  strong   charge sheet  26     1.22 / 5.73           39.4 / 73.5             90.2 / 98.7
sf      pmos_w2240n_l130n_ng2  balance  linearised    19     6.26 / 23.5           35.6 / 69.2             70.1 / 95.1                 0.237
sf      pmos_w2240n_l130n_ng2  balance  charge sheet  22     6.25 / 23.5           35.5 / 69.0             70.1 / 95.1
sf      pmos_w420n_l130n       strong   linearised    50     1.39 / 7.29           45.6 / 81.8             93.5 / 99.3                 0.246
sf      pmos_w420n_l130n       strong   charge sheet  55     1.39 / 7.28           45.6 / 81.8             93.5 / 99.3
sf      pmos_w420n_l130n       balance  linearised    13     2.84 / 9.28           27.0 / 64.1             86.3 / 98.5                 0.246
sf      pmos_w420n_l130n       balance  charge sheet  14     2.83 / 9.28           27.0 / 64.1             86.3 / 98.5
sf      pmos_w640n_l130n       strong   linearised    48     1.30 / 6.33           42.4 / 77.7             92.1 / 99.1                 0.242
sf      pmos_w640n_l130n       strong   charge sheet  37     1.30 / 6.31           42.5 / 77.7             92.1 / 99.1
sf      pmos_w640n_l130n       balance  linearised    21     2.91 / 11.6           20.9 / 46.2             65.7 / 92.8                 0.241
sf      pmos_w640n_l130n       balance  charge sheet  21     2.92 / 11.6           20.8 / 46.6             65.5 / 92.7
sf      pmos_w840n_l130n       strong   linearised    39     1.25 / 6.01           40.7 / 75.5             91.1 / 98.9                 0.240
sf      pmos_w840n_l130n       strong   charge sheet  31     1.25 / 6.00           40.7 / 75.5             91.1 / 98.9
sf      pmos_w840n_l130n       balance  linearised    34     2.53 / 9.16           24.3 / 59.7             75.0 / 95.9                 0.239
sf      pmos_w840n_l130n       balance  charge sheet  33     2.52 / 9.15           24.2 / 59.6             75.0 / 95.9
fs      nmos_w1480n_l130n_ng2  strong   linearised    18     1.98 / 11.2           57.7 / 91.8             93.5 / 99.4                 0.670
fs      nmos_w1480n_l130n_ng2  strong   charge sheet  22     1.98 / 11.2           57.7 / 91.8             93.4 / 99.4
fs      nmos_w1480n_l130n_ng2  balance  linearised    16     2.15 / 14.1           63.4 / 94.3             95.9 / 99.7                 0.671
fs      nmos_w1480n_l130n_ng2  balance  charge sheet  17     2.15 / 14.1           63.4 / 94.3             95.8 / 99.7
fs      nmos_w420n_l130n       strong   linearised    15     2.80 / 11.8           54.7 / 92.6             92.0 / 99.8                 0.663
fs      nmos_w420n_l130n       strong   charge sheet  15     2.80 / 11.8           54.8 / 92.6             92.0 / 99.8
fs      nmos_w420n_l130n       balance  linearised    52     6.26 / 18.4           26.5 / 68.7             75.9 / 98.9                 0.661
fs      nmos_w420n_l130n       balance  charge sheet  53     6.26 / 18.4           26.5 / 68.6             75.8 / 98.9
fs      nmos_w550n_l130n       strong   linearised    26     2.02 / 11.5           57.6 / 91.5             92.8 / 99.4                 0.667
fs      nmos_w550n_l130n       strong   charge sheet  29     2.02 / 11.4           57.5 / 91.5             92.7 / 99.4
fs      nmos_w550n_l130n       balance  linearised    34     6.04 / 16.3           22.3 / 52.5             59.5 / 90.0                 0.662
fs      nmos_w550n_l130n       balance  charge sheet  31     6.03 / 16.3           22.2 / 52.5             59.5 / 90.0
fs      nmos_w640n_l130n       strong   linearised    29     2.00 / 11.3           57.7 / 91.7             93.0 / 99.4                 0.669
fs      nmos_w640n_l130n       strong   charge sheet  22     2.00 / 11.3           57.6 / 91.6             93.0 / 99.4
fs      nmos_w640n_l130n       balance  linearised    24     3.35 / 8.60           37.6 / 75.6             71.8 / 94.5                 0.664
fs      nmos_w640n_l130n       balance  charge sheet  24     3.35 / 8.62           37.5 / 75.6             71.8 / 94.5
fs      nmos_w740n_l130n       strong   linearised    18     1.98 / 11.2           57.7 / 91.8             93.2 / 99.4                 0.670
fs      nmos_w740n_l130n       strong   charge sheet  22     1.98 / 11.2           57.7 / 91.8             93.2 / 99.4
fs      nmos_w740n_l130n       balance  linearised    40     4.89 / 12.4           24.3 / 56.3             59.9 / 90.1                 0.665
fs      nmos_w740n_l130n       balance  charge sheet  39     4.88 / 12.5           24.2 / 56.3             59.8 / 90.1
fs      pmos_w1000n_l130n      strong   linearised    30     1.19 / 4.30           30.9 / 62.7             81.3 / 98.9                 0.244
fs      pmos_w1000n_l130n      strong   charge sheet  24     1.18 / 4.29           31.0 / 62.8             81.3 / 98.9
fs      pmos_w1000n_l130n      balance  linearised    31     3.40 / 7.75           11.5 / 36.7             45.2 / 91.4                 0.242
fs      pmos_w1000n_l130n      balance  charge sheet  32     3.39 / 7.70           11.5 / 36.8             45.2 / 91.4
fs      pmos_w1120n_l130n      strong   linearised    28     1.18 / 4.30           30.3 / 61.7             80.9 / 98.8                 0.244
fs      pmos_w1120n_l130n      strong   charge sheet  28     1.18 / 4.30           30.3 / 61.7             80.9 / 98.8
fs      pmos_w1120n_l130n      balance  linearised    38     3.69 / 12.9           13.4 / 52.2             59.5 / 95.6                 0.242
fs      pmos_w1120n_l130n      balance  charge sheet  28     3.69 / 12.8           13.4 / 52.2             59.5 / 95.6
fs      pmos_w2240n_l130n_ng2  strong   linearised    28     1.18 / 4.30           30.3 / 61.7             81.6 / 98.8                 0.244
fs      pmos_w2240n_l130n_ng2  strong   charge sheet  29     1.18 / 4.30           30.3 / 61.7             81.6 / 98.8
fs      pmos_w2240n_l130n_ng2  balance  linearised    33     4.64 / 16.5           16.4 / 56.7             61.1 / 95.5                 0.242
fs      pmos_w2240n_l130n_ng2  balance  charge sheet  32     4.64 / 16.5           16.4 / 56.6             61.1 / 95.5
fs      pmos_w420n_l130n       strong   linearised    33     1.27 / 4.48           37.9 / 72.9             85.3 / 98.8                 0.251
fs      pmos_w420n_l130n       strong   charge sheet  32     1.27 / 4.48           37.9 / 73.0             85.4 / 98.8
fs      pmos_w420n_l130n       balance  linearised    8      2.67 / 8.53           14.7 / 45.9             72.2 / 97.2                 0.250
fs      pmos_w420n_l130n       balance  charge sheet  9      2.67 / 8.55           14.7 / 45.9             72.2 / 97.2
fs      pmos_w640n_l130n       strong   linearised    28     1.21 / 4.23           33.8 / 67.5             83.3 / 98.7                 0.247
fs      pmos_w640n_l130n       strong   charge sheet  23     1.21 / 4.23           33.8 / 67.6             83.3 / 98.7
fs      pmos_w640n_l130n       balance  linearised    13     1.25 / 4.63           34.4 / 68.8             83.5 / 98.8                 0.247
fs      pmos_w640n_l130n       balance  charge sheet  13     1.25 / 4.63           34.5 / 68.8             83.6 / 98.8
fs      pmos_w840n_l130n       strong   linearised    27     1.19 / 4.28           32.0 / 64.5             82.1 / 99.0                 0.245
fs      pmos_w840n_l130n       strong   charge sheet  27     1.19 / 4.27           32.1 / 64.5             82.1 / 99.0
fs      pmos_w840n_l130n       balance  linearised    9      1.52 / 5.25           16.6 / 46.5             71.7 / 97.8                 0.245
fs      pmos_w840n_l130n       balance  charge sheet  9      1.52 / 5.28           16.6 / 46.5             71.7 / 97.8
======  =====================  =======  ============  =====  ====================  ======================  ==========================  ==========
