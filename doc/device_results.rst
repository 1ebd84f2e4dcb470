.. Written by make results (build/circuitsettle device-results) from models/CORNER/devices.toml.

Errors by corner
~~~~~~~~~~~~~~~~

RMS and worst relative current error over both paths of every device. "Paths apart" is the
largest difference between the linearised and the charge-sheet RMS of one device in any region.

======  ========  ==============  ===================================  ================  ====================  ===============
Corner  Fits      Strong RMS (%)  Strong worst (%), device             Moderate RMS (%)  Subthreshold RMS (%)  Paths apart (%)
======  ========  ==============  ===================================  ================  ====================  ===============
tt      18 of 18  1.21 to 2.22    11.0, nmos_w420n_l130n (linearised)  33.5 to 52.8      85.6 to 93.0          0.05
ss      18 of 18  1.12 to 1.47    8.32, nmos_w420n_l130n (linearised)  20.2 to 37.1      65.2 to 73.0          0.06
ff      18 of 18  1.62 to 2.59    18.5, nmos_w420n_l130n (linearised)  39.1 to 67.1      91.5 to 96.3          0.23
sf      18 of 18  1.22 to 2.29    9.11, nmos_w420n_l130n (linearised)  39.4 to 55.4      88.2 to 93.5          0.04
fs      18 of 18  1.18 to 2.03    11.6, nmos_w420n_l130n (linearised)  30.3 to 57.7      80.9 to 93.2          0.10
======  ========  ==============  ===================================  ================  ====================  ===============

Every fit
~~~~~~~~~

======  =================  ============  =====  ====================  ======================  ==========================  ==========
Corner  Device             Path          Steps  Strong RMS/worst (%)  Moderate RMS/worst (%)  Subthreshold RMS/worst (%)  L_cv/L_eff
======  =================  ============  =====  ====================  ======================  ==========================  ==========
tt      nmos_w420n_l130n   linearised    24     2.22 / 11.0           52.0 / 91.2             91.7 / 99.5                 0.666
tt      nmos_w420n_l130n   charge sheet  25     2.21 / 11.0           52.0 / 91.2             91.7 / 99.5
tt      nmos_w550n_l130n   linearised    32     2.17 / 10.8           52.4 / 91.6             92.3 / 99.5                 0.669
tt      nmos_w550n_l130n   charge sheet  31     2.17 / 10.8           52.4 / 91.5             92.3 / 99.5
tt      nmos_w640n_l130n   linearised    31     2.14 / 10.7           52.6 / 91.7             92.7 / 99.5                 0.671
tt      nmos_w640n_l130n   charge sheet  32     2.14 / 10.7           52.6 / 91.7             92.7 / 99.5
tt      nmos_w740n_l130n   linearised    29     2.11 / 10.6           52.8 / 91.8             93.0 / 99.6                 0.673
tt      nmos_w740n_l130n   charge sheet  28     2.11 / 10.5           52.8 / 91.8             93.0 / 99.6
tt      pmos_w1000n_l130n  linearised    30     1.23 / 4.66           34.2 / 70.0             86.0 / 98.7                 0.242
tt      pmos_w1000n_l130n  charge sheet  29     1.23 / 4.66           34.2 / 70.0             86.0 / 98.7
tt      pmos_w1120n_l130n  linearised    29     1.22 / 4.49           33.5 / 68.8             85.6 / 98.6                 0.241
tt      pmos_w1120n_l130n  charge sheet  33     1.22 / 4.48           33.6 / 68.8             85.6 / 98.6
tt      pmos_w420n_l130n   linearised    30     1.28 / 5.26           40.7 / 77.7             89.3 / 99.4                 0.249
tt      pmos_w420n_l130n   charge sheet  38     1.28 / 5.25           40.7 / 77.8             89.3 / 99.4
tt      pmos_w640n_l130n   linearised    39     1.22 / 4.51           38.6 / 77.4             88.2 / 99.2                 0.245
tt      pmos_w640n_l130n   charge sheet  35     1.21 / 4.51           38.6 / 77.4             88.2 / 99.2
tt      pmos_w840n_l130n   linearised    31     1.23 / 5.42           36.8 / 73.3             87.4 / 98.9                 0.243
tt      pmos_w840n_l130n   charge sheet  36     1.22 / 5.42           36.8 / 73.4             87.4 / 98.9
ss      nmos_w420n_l130n   linearised    16     1.47 / 8.32           37.1 / 75.6             73.0 / 91.6                 0.669
ss      nmos_w420n_l130n   charge sheet  16     1.46 / 8.31           37.1 / 75.6             72.9 / 91.6
ss      nmos_w550n_l130n   linearised    20     1.45 / 7.95           36.6 / 76.2             72.8 / 91.8                 0.672
ss      nmos_w550n_l130n   charge sheet  18     1.45 / 7.93           36.6 / 76.1             72.8 / 91.8
ss      nmos_w640n_l130n   linearised    19     1.44 / 7.72           36.3 / 76.3             72.7 / 91.8                 0.674
ss      nmos_w640n_l130n   charge sheet  18     1.43 / 7.70           36.3 / 76.3             72.7 / 91.8
ss      nmos_w740n_l130n   linearised    22     1.43 / 7.49           36.3 / 78.5             72.5 / 91.9                 0.675
ss      nmos_w740n_l130n   charge sheet  20     1.42 / 7.48           36.3 / 78.5             72.5 / 91.9
ss      pmos_w1000n_l130n  linearised    34     1.14 / 3.87           20.5 / 47.1             65.7 / 98.2                 0.249
ss      pmos_w1000n_l130n  charge sheet  23     1.14 / 3.87           20.6 / 47.2             65.8 / 98.2
ss      pmos_w1120n_l130n  linearised    20     1.15 / 3.70           20.2 / 46.1             65.2 / 98.1                 0.249
ss      pmos_w1120n_l130n  charge sheet  20     1.15 / 3.70           20.3 / 46.1             65.3 / 98.1
ss      pmos_w420n_l130n   linearised    24     1.22 / 3.72           25.3 / 51.9             71.7 / 98.7                 0.256
ss      pmos_w420n_l130n   charge sheet  27     1.21 / 3.72           25.4 / 51.9             71.7 / 98.7
ss      pmos_w640n_l130n   linearised    22     1.13 / 3.51           22.1 / 51.5             68.0 / 98.3                 0.252
ss      pmos_w640n_l130n   charge sheet  20     1.13 / 3.50           22.1 / 51.5             68.0 / 98.3
ss      pmos_w840n_l130n   linearised    16     1.12 / 3.40           20.8 / 48.7             66.3 / 98.2                 0.250
ss      pmos_w840n_l130n   charge sheet  25     1.12 / 3.38           20.9 / 48.7             66.3 / 98.2
ff      nmos_w420n_l130n   linearised    22     2.48 / 18.5           67.1 / 97.5             93.0 / 100.0                0.667
ff      nmos_w420n_l130n   charge sheet  28     2.47 / 18.4           67.1 / 97.5             93.0 / 100.0
ff      nmos_w550n_l130n   linearised    26     2.47 / 18.2           67.1 / 97.5             93.7 / 100.0                0.670
ff      nmos_w550n_l130n   charge sheet  26     2.47 / 18.2           67.1 / 97.5             93.7 / 100.0
ff      nmos_w640n_l130n   linearised    25     2.46 / 18.0           67.1 / 97.5             94.0 / 100.0                0.672
ff      nmos_w640n_l130n   charge sheet  30     2.45 / 17.9           67.1 / 97.5             94.0 / 100.0
ff      nmos_w740n_l130n   linearised    26     2.44 / 17.7           67.0 / 97.5             94.3 / 100.0                0.673
ff      nmos_w740n_l130n   charge sheet  28     2.43 / 17.7           67.0 / 97.5             94.3 / 100.0
ff      pmos_w1000n_l130n  linearised    64     1.64 / 4.38           47.9 / 90.4             96.2 / 100.0                0.237
ff      pmos_w1000n_l130n  charge sheet  68     1.63 / 4.36           47.9 / 90.4             96.2 / 100.0
ff      pmos_w1120n_l130n  linearised    50     1.63 / 4.42           47.2 / 90.0             96.1 / 100.0                0.236
ff      pmos_w1120n_l130n  charge sheet  56     1.62 / 4.39           47.3 / 90.0             96.1 / 100.0
ff      pmos_w420n_l130n   linearised    67     2.58 / 7.24           39.3 / 80.9             91.6 / 99.8                 0.243
ff      pmos_w420n_l130n   charge sheet  63     2.59 / 7.24           39.1 / 80.7             91.5 / 99.8
ff      pmos_w640n_l130n   linearised    63     1.71 / 4.99           50.7 / 92.1             96.3 / 100.0                0.240
ff      pmos_w640n_l130n   charge sheet  64     1.71 / 4.98           50.7 / 92.1             96.3 / 100.0
ff      pmos_w840n_l130n   linearised    61     1.66 / 4.43           48.9 / 91.0             96.2 / 100.0                0.238
ff      pmos_w840n_l130n   charge sheet  64     1.66 / 4.41           48.9 / 91.0             96.2 / 100.0
sf      nmos_w420n_l130n   linearised    28     2.29 / 9.11           55.2 / 89.8             88.3 / 98.4                 0.670
sf      nmos_w420n_l130n   charge sheet  40     2.29 / 9.11           55.2 / 89.8             88.2 / 98.4
sf      nmos_w550n_l130n   linearised    19     2.22 / 8.86           55.4 / 90.2             89.4 / 98.9                 0.673
sf      nmos_w550n_l130n   charge sheet  18     2.22 / 8.86           55.4 / 90.2             89.4 / 98.9
sf      nmos_w640n_l130n   linearised    18     2.18 / 8.67           55.4 / 90.3             90.0 / 98.9                 0.675
sf      nmos_w640n_l130n   charge sheet  14     2.17 / 8.67           55.4 / 90.3             90.0 / 98.9
sf      nmos_w740n_l130n   linearised    29     2.13 / 8.48           55.3 / 90.4             90.5 / 99.2                 0.677
sf      nmos_w740n_l130n   charge sheet  20     2.13 / 8.48           55.3 / 90.4             90.5 / 99.2
sf      pmos_w1000n_l130n  linearised    32     1.23 / 5.84           39.9 / 74.2             90.5 / 98.8                 0.239
sf      pmos_w1000n_l130n  charge sheet  26     1.23 / 5.83           39.9 / 74.2             90.5 / 98.8
sf      pmos_w1120n_l130n  linearised    20     1.22 / 5.74           39.4 / 73.5             90.2 / 98.7                 0.239
sf      pmos_w1120n_l130n  charge sheet  26     1.22 / 5.73           39.4 / 73.5             90.2 / 98.7
sf      pmos_w420n_l130n   linearised    50     1.39 / 7.29           45.6 / 81.8             93.5 / 99.3                 0.246
sf      pmos_w420n_l130n   charge sheet  55     1.39 / 7.28           45.6 / 81.8             93.5 / 99.3
sf      pmos_w640n_l130n   linearised    48     1.30 / 6.33           42.4 / 77.7             92.1 / 99.1                 0.242
sf      pmos_w640n_l130n   charge sheet  37     1.30 / 6.31           42.5 / 77.7             92.1 / 99.1
sf      pmos_w840n_l130n   linearised    39     1.25 / 6.01           40.7 / 75.5             91.1 / 98.9                 0.240
sf      pmos_w840n_l130n   charge sheet  31     1.25 / 6.00           40.7 / 75.5             91.1 / 98.9
fs      nmos_w420n_l130n   linearised    29     2.03 / 11.6           57.3 / 91.2             92.3 / 99.3                 0.663
fs      nmos_w420n_l130n   charge sheet  25     2.03 / 11.6           57.2 / 91.2             92.2 / 99.3
fs      nmos_w550n_l130n   linearised    26     2.02 / 11.5           57.6 / 91.5             92.8 / 99.4                 0.667
fs      nmos_w550n_l130n   charge sheet  29     2.02 / 11.4           57.5 / 91.5             92.7 / 99.4
fs      nmos_w640n_l130n   linearised    29     2.00 / 11.3           57.7 / 91.7             93.0 / 99.4                 0.669
fs      nmos_w640n_l130n   charge sheet  22     2.00 / 11.3           57.6 / 91.6             93.0 / 99.4
fs      nmos_w740n_l130n   linearised    18     1.98 / 11.2           57.7 / 91.8             93.2 / 99.4                 0.670
fs      nmos_w740n_l130n   charge sheet  22     1.98 / 11.2           57.7 / 91.8             93.2 / 99.4
fs      pmos_w1000n_l130n  linearised    30     1.19 / 4.30           30.9 / 62.7             81.3 / 98.9                 0.244
fs      pmos_w1000n_l130n  charge sheet  24     1.18 / 4.29           31.0 / 62.8             81.3 / 98.9
fs      pmos_w1120n_l130n  linearised    28     1.18 / 4.30           30.3 / 61.7             80.9 / 98.8                 0.244
fs      pmos_w1120n_l130n  charge sheet  28     1.18 / 4.30           30.3 / 61.7             80.9 / 98.8
fs      pmos_w420n_l130n   linearised    33     1.27 / 4.48           37.9 / 72.9             85.3 / 98.8                 0.251
fs      pmos_w420n_l130n   charge sheet  32     1.27 / 4.48           37.9 / 73.0             85.4 / 98.8
fs      pmos_w640n_l130n   linearised    28     1.21 / 4.23           33.8 / 67.5             83.3 / 98.7                 0.247
fs      pmos_w640n_l130n   charge sheet  23     1.21 / 4.23           33.8 / 67.6             83.3 / 98.7
fs      pmos_w840n_l130n   linearised    27     1.19 / 4.28           32.0 / 64.5             82.1 / 99.0                 0.245
fs      pmos_w840n_l130n   charge sheet  27     1.19 / 4.27           32.1 / 64.5             82.1 / 99.0
======  =================  ============  =====  ====================  ======================  ==========================  ==========
