.. Written by make study (build/circuitsettle study) from models/CORNER/CELL.toml and the
   small-signal estimates under build/study.

Transient tau
~~~~~~~~~~~~~

Each side gives the slope of its band and of the band's deepest decade (ps). A slave's sides
are the means of its two handoff sweeps. The reference is the mean of the four deep slopes, and
the spread is their range over it.

=============== ====== ====== =============== =============== =============== =============== ============== ==========
Cell            Corner Loop   Rise capture    Rise miss       Fall capture    Fall miss       Reference (ps) Spread (%)
=============== ====== ====== =============== =============== =============== =============== ============== ==========
sg13g2_dfrbp_1  tt     master 64.83 / 65.37   65.64 / 66.33   65.66 / 65.78   66.55 / 65.78   65.82          1.5
sg13g2_dfrbp_1  tt     slave  92.66 / 91.80   91.04 / 91.57   91.79 / 92.21   91.57 / 91.54   91.78          0.7
sg13g2_dfrbp_1  ss     master 117.93 / 120.30 119.57 / 119.56 119.38 / 117.91 120.57 / 120.11 119.47         2.0
sg13g2_dfrbp_1  ss     slave  176.26 / 174.75 173.29 / 175.30 175.18 / 175.57 175.28 / 176.31 175.48         0.9
sg13g2_dfrbp_1  ff     master 37.65 / 38.19   38.06 / 38.11   38.17 / 38.24   38.64 / 38.44   38.25          0.9
sg13g2_dfrbp_1  ff     slave  50.72 / 50.36   49.63 / 50.05   49.97 / 50.07   49.98 / 50.19   50.17          0.6
sg13g2_dfrbp_1  sf     master 62.93 / 63.37   63.99 / 64.11   63.99 / 63.73   63.94 / 63.85   63.77          1.2
sg13g2_dfrbp_1  sf     slave  90.82 / 90.53   89.00 / 89.83   89.92 / 90.22   89.92 / 89.94   90.13          0.8
sg13g2_dfrbp_1  fs     master 69.72 / 70.22   70.32 / 70.29   70.36 / 71.05   71.72 / 73.23   71.20          4.2
sg13g2_dfrbp_1  fs     slave  93.87 / 93.06   91.97 / 92.52   92.81 / 92.93   92.58 / 92.67   92.80          0.6
sg13g2_dfrbpq_2 tt     master 61.75 / 62.69   62.41 / 62.54   62.20 / 62.19   62.12 / 62.38   62.45          0.8
sg13g2_dfrbpq_2 tt     slave  61.15 / 60.67   60.20 / 60.42   59.18 / 59.61   59.24 / 60.92   60.40          2.2
sg13g2_dfrbpq_2 ss     master 113.36 / 116.22 114.61 / 114.91 114.23 / 114.58 114.19 / 113.40 114.78         2.5
sg13g2_dfrbpq_2 ss     slave  116.26 / 115.72 114.91 / 115.77 112.99 / 114.37 113.57 / 116.17 115.51         1.6
sg13g2_dfrbpq_2 ff     master 35.30 / 35.58   35.69 / 35.58   35.57 / 35.43   35.47 / 35.71   35.57          0.8
sg13g2_dfrbpq_2 ff     slave  33.13 / 33.18   33.08 / 33.02   32.32 / 32.62   32.56 / 33.28   33.02          2.0
sg13g2_dfrbpq_2 sf     master 60.05 / 60.45   60.88 / 60.90   60.57 / 60.76   60.54 / 60.60   60.68          0.7
sg13g2_dfrbpq_2 sf     slave  59.53 / 59.39   58.73 / 59.06   57.41 / 57.86   57.50 / 58.86   58.79          2.6
sg13g2_dfrbpq_2 fs     master 64.88 / 65.80   65.32 / 65.10   65.12 / 65.39   65.51 / 67.49   65.95          3.6
sg13g2_dfrbpq_2 fs     slave  61.70 / 61.76   61.59 / 61.75   60.35 / 60.98   61.12 / 61.80   61.57          1.3
sg13g2_dlhq_1   tt     latch  57.04 / 57.19   57.48 / 57.19   56.87 / 57.21   56.99 / 56.86   57.11          0.6
sg13g2_dlhq_1   ss     latch  107.71 / 108.54 108.02 / 107.81 107.46 / 108.18 107.76 / 107.60 108.03         0.9
sg13g2_dlhq_1   ff     latch  31.20 / 31.15   31.47 / 31.21   31.04 / 31.10   31.04 / 31.11   31.14          0.4
sg13g2_dlhq_1   sf     latch  55.92 / 56.03   56.44 / 55.88   55.77 / 55.98   55.86 / 55.75   55.91          0.5
sg13g2_dlhq_1   fs     latch  58.13 / 58.07   58.32 / 57.98   57.79 / 57.90   57.82 / 57.93   57.97          0.3
sg13g2_dllrq_1  tt     latch  61.26 / 61.48   61.82 / 61.18   61.28 / 61.17   61.25 / 61.50   61.33          0.5
sg13g2_dllrq_1  ss     latch  114.85 / 115.01 115.78 / 115.17 114.86 / 113.87 115.26 / 116.78 115.21         2.5
sg13g2_dllrq_1  ff     latch  34.04 / 33.98   34.36 / 34.01   33.92 / 33.86   33.88 / 34.01   33.97          0.4
sg13g2_dllrq_1  sf     latch  60.03 / 60.41   60.60 / 60.19   60.16 / 60.22   60.14 / 60.20   60.26          0.4
sg13g2_dllrq_1  fs     latch  62.35 / 62.29   62.90 / 62.49   62.30 / 62.70   62.22 / 62.12   62.40          0.9
sg13g2_sdfbbp_1 tt     master 59.49 / 59.86   59.75 / 59.61   51.83 / 50.51   60.00 / 59.95   57.48          16.4
sg13g2_sdfbbp_1 ss     master 110.27 / 110.62 110.76 / 109.91 98.27 / 95.57   111.21 / 111.10 106.80         14.5
sg13g2_sdfbbp_1 ff     master 33.47 / 33.53   33.64 / 33.80   33.71 / 33.85   33.89 / 33.92   33.77          1.1
sg13g2_sdfbbp_1 sf     master 58.00 / 58.16   58.32 / 58.62   51.74 / 52.15   58.17 / 58.49   56.85          11.4
sg13g2_sdfbbp_1 fs     master 60.90 / 61.39   61.20 / 61.51   52.45 / 51.19   61.41 / 61.25   58.84          17.5
=============== ====== ====== =============== =============== =============== =============== ============== ==========

Small-signal tau of master and latch loops
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each method gives tau_ss (ps) and, in brackets, its error against the transient reference (%).

=============== ====== ====== ========= ============= ================= =================== ================== ====================
Cell            Corner Loop   Reference Kit           Linearised strong Charge-sheet strong Linearised balance Charge-sheet balance
=============== ====== ====== ========= ============= ================= =================== ================== ====================
sg13g2_dfrbp_1  tt     master 65.82     66.16 (+0.5)  59.46 (-9.7)      59.47 (-9.6)        67.57 (+2.7)       67.55 (+2.6)
sg13g2_dfrbp_1  ss     master 119.47    120.41 (+0.8) 112.16 (-6.1)     112.18 (-6.1)       118.18 (-1.1)      118.18 (-1.1)
sg13g2_dfrbp_1  ff     master 38.25     38.39 (+0.4)  36.44 (-4.7)      36.44 (-4.7)        39.26 (+2.6)       39.25 (+2.6)
sg13g2_dfrbp_1  sf     master 63.77     64.40 (+1.0)  57.93 (-9.2)      57.93 (-9.1)        65.16 (+2.2)       65.15 (+2.2)
sg13g2_dfrbp_1  fs     master 71.20     70.94 (-0.4)  65.18 (-8.5)      65.20 (-8.4)        71.83 (+0.9)       71.82 (+0.9)
sg13g2_dfrbpq_2 tt     master 62.45     62.66 (+0.3)  57.04 (-8.7)      57.05 (-8.6)        63.55 (+1.8)       63.54 (+1.7)
sg13g2_dfrbpq_2 ss     master 114.78    115.14 (+0.3) 108.46 (-5.5)     108.48 (-5.5)       112.84 (-1.7)      112.84 (-1.7)
sg13g2_dfrbpq_2 ff     master 35.57     35.82 (+0.7)  34.19 (-3.9)      34.20 (-3.9)        36.39 (+2.3)       36.38 (+2.3)
sg13g2_dfrbpq_2 sf     master 60.68     61.03 (+0.6)  55.50 (-8.5)      55.50 (-8.5)        61.54 (+1.4)       61.52 (+1.4)
sg13g2_dfrbpq_2 fs     master 65.95     65.70 (-0.4)  60.86 (-7.7)      60.88 (-7.7)        66.17 (+0.3)       66.17 (+0.3)
sg13g2_dlhq_1   tt     latch  57.11     57.49 (+0.7)  53.43 (-6.5)      53.44 (-6.4)        57.08 (-0.1)       57.07 (-0.1)
sg13g2_dlhq_1   ss     latch  108.03    108.71 (+0.6) 104.89 (-2.9)     104.91 (-2.9)       105.82 (-2.0)      105.82 (-2.0)
sg13g2_dlhq_1   ff     latch  31.14     31.30 (+0.5)  30.08 (-3.4)      30.08 (-3.4)        31.48 (+1.1)       31.47 (+1.1)
sg13g2_dlhq_1   sf     latch  55.91     56.31 (+0.7)  52.20 (-6.6)      52.20 (-6.6)        56.03 (+0.2)       56.02 (+0.2)
sg13g2_dlhq_1   fs     latch  57.97     58.38 (+0.7)  54.70 (-5.6)      54.72 (-5.6)        57.70 (-0.5)       57.70 (-0.5)
sg13g2_dllrq_1  tt     latch  61.33     61.31 (-0.0)  57.55 (-6.2)      57.56 (-6.2)        61.65 (+0.5)       61.64 (+0.5)
sg13g2_dllrq_1  ss     latch  115.21    115.20 (-0.0) 112.06 (-2.7)     112.08 (-2.7)       113.56 (-1.4)      113.56 (-1.4)
sg13g2_dllrq_1  ff     latch  33.97     33.88 (-0.3)  32.89 (-3.2)      32.89 (-3.2)        34.21 (+0.7)       34.20 (+0.7)
sg13g2_dllrq_1  sf     latch  60.26     60.17 (-0.1)  56.29 (-6.6)      56.29 (-6.6)        60.23 (-0.0)       60.23 (-0.0)
sg13g2_dllrq_1  fs     latch  62.40     62.29 (-0.2)  58.96 (-5.5)      58.97 (-5.5)        62.67 (+0.4)       62.67 (+0.4)
sg13g2_sdfbbp_1 tt     master 57.48     60.14 (+4.6)  56.13 (-2.4)      56.14 (-2.3)        59.48 (+3.5)       59.47 (+3.5)
sg13g2_sdfbbp_1 ss     master 106.80    111.65 (+4.5) 108.38 (+1.5)     108.40 (+1.5)       109.36 (+2.4)      109.36 (+2.4)
sg13g2_sdfbbp_1 ff     master 33.77     33.82 (+0.1)  32.37 (-4.1)      32.37 (-4.1)        33.37 (-1.2)       33.37 (-1.2)
sg13g2_sdfbbp_1 sf     master 56.85     58.66 (+3.2)  54.60 (-4.0)      54.60 (-4.0)        57.94 (+1.9)       57.94 (+1.9)
sg13g2_sdfbbp_1 fs     master 58.84     61.58 (+4.7)  57.83 (-1.7)      57.84 (-1.7)        60.67 (+3.1)       60.67 (+3.1)
=============== ====== ====== ========= ============= ================= =================== ================== ====================

Small-signal tau of slave loops
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The slave's tau_ss is taken with the clock at its idle level. Its reference comes from the
handoff sweeps, and a row without them shows none.

=============== ====== ========= ============= ================= =================== ================== ====================
Cell            Corner Reference Kit           Linearised strong Charge-sheet strong Linearised balance Charge-sheet balance
=============== ====== ========= ============= ================= =================== ================== ====================
sg13g2_dfrbp_1  tt     91.78     92.03 (+0.3)  87.35 (-4.8)      87.34 (-4.8)        88.25 (-3.8)       88.25 (-3.8)
sg13g2_dfrbp_1  ss     175.48    175.57 (+0.0) 173.32 (-1.2)     173.35 (-1.2)       172.47 (-1.7)      172.48 (-1.7)
sg13g2_dfrbp_1  ff     50.17     50.24 (+0.1)  49.03 (-2.3)      49.04 (-2.2)        47.95 (-4.4)       47.95 (-4.4)
sg13g2_dfrbp_1  sf     90.13     90.21 (+0.1)  85.89 (-4.7)      85.90 (-4.7)        86.53 (-4.0)       86.53 (-4.0)
sg13g2_dfrbp_1  fs     92.80     93.05 (+0.3)  88.73 (-4.4)      88.73 (-4.4)        90.08 (-2.9)       90.09 (-2.9)
sg13g2_dfrbpq_2 tt     60.40     60.87 (+0.8)  56.98 (-5.7)      56.98 (-5.7)        59.32 (-1.8)       59.31 (-1.8)
sg13g2_dfrbpq_2 ss     115.51    116.24 (+0.6) 112.75 (-2.4)     112.77 (-2.4)       113.56 (-1.7)      113.56 (-1.7)
sg13g2_dfrbpq_2 ff     33.02     33.24 (+0.6)  32.27 (-2.3)      32.27 (-2.3)        32.32 (-2.1)       32.32 (-2.1)
sg13g2_dfrbpq_2 sf     58.79     59.42 (+1.1)  55.65 (-5.3)      55.66 (-5.3)        58.06 (-1.3)       58.05 (-1.3)
sg13g2_dfrbpq_2 fs     61.57     61.82 (+0.4)  58.20 (-5.5)      58.21 (-5.5)        60.43 (-1.9)       60.43 (-1.9)
sg13g2_sdfbbp_1 tt     none      85.24         82.24             82.25               86.13              86.13
sg13g2_sdfbbp_1 ss     none      159.34        159.19            159.22              158.16             158.17
sg13g2_sdfbbp_1 ff     none      46.58         46.44             46.44               47.91              47.89
sg13g2_sdfbbp_1 sf     none      84.14         80.29             80.30               84.01              84.02
sg13g2_sdfbbp_1 fs     none      86.60         84.74             84.75               87.95              87.96
=============== ====== ========= ============= ================= =================== ================== ====================

Loop transconductance of the fits
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Sum of gm over the transistors whose gate is a loop net, against the kit's sum at the same bias (%).

=============== ====== ====== ================= =================== ================== ====================
Cell            Corner Loop   Linearised strong Charge-sheet strong Linearised balance Charge-sheet balance
=============== ====== ====== ================= =================== ================== ====================
sg13g2_dfrbp_1  tt     master +6.2              +6.2                -0.3               -0.3
sg13g2_dfrbp_1  tt     slave  +6.2              +6.2                +0.6               +0.7
sg13g2_dfrbp_1  ss     master +0.2              +0.2                +2.3               +2.3
sg13g2_dfrbp_1  ss     slave  -0.3              -0.3                +2.8               +2.8
sg13g2_dfrbp_1  ff     master +5.1              +5.1                -1.4               -1.4
sg13g2_dfrbp_1  ff     slave  +5.6              +5.6                -2.0               -2.0
sg13g2_dfrbp_1  sf     master +6.8              +6.8                -0.4               -0.4
sg13g2_dfrbp_1  sf     slave  +6.9              +6.9                -0.2               -0.1
sg13g2_dfrbp_1  fs     master +5.4              +5.4                +0.1               +0.1
sg13g2_dfrbp_1  fs     slave  +5.4              +5.4                +1.2               +1.2
sg13g2_dfrbpq_2 tt     master +6.2              +6.2                -0.3               -0.3
sg13g2_dfrbpq_2 tt     slave  +6.6              +6.6                +1.1               +1.1
sg13g2_dfrbpq_2 ss     master +0.2              +0.2                +2.3               +2.3
sg13g2_dfrbpq_2 ss     slave  -0.1              -0.1                +1.4               +1.4
sg13g2_dfrbpq_2 ff     master +5.1              +5.1                -1.4               -1.4
sg13g2_dfrbpq_2 ff     slave  +5.6              +5.6                +0.8               +0.8
sg13g2_dfrbpq_2 sf     master +6.8              +6.8                -0.4               -0.4
sg13g2_dfrbpq_2 sf     slave  +7.2              +7.2                +1.2               +1.2
sg13g2_dfrbpq_2 fs     master +5.4              +5.4                +0.1               +0.1
sg13g2_dfrbpq_2 fs     slave  +5.8              +5.8                +1.2               +1.2
sg13g2_dlhq_1   tt     latch  +6.6              +6.6                +0.6               +0.6
sg13g2_dlhq_1   ss     latch  +0.1              +0.1                +2.9               +2.9
sg13g2_dlhq_1   ff     latch  +6.8              +6.8                -1.6               -1.6
sg13g2_dlhq_1   sf     latch  +7.0              +7.0                -0.6               -0.5
sg13g2_dlhq_1   fs     latch  +6.1              +6.1                +1.8               +1.8
sg13g2_dllrq_1  tt     latch  +6.5              +6.5                +0.7               +0.7
sg13g2_dllrq_1  ss     latch  -0.4              -0.4                +2.8               +2.8
sg13g2_dllrq_1  ff     latch  +7.1              +7.1                -0.7               -0.7
sg13g2_dllrq_1  sf     latch  +6.9              +6.9                -0.0               +0.0
sg13g2_dllrq_1  fs     latch  +5.9              +5.9                +1.5               +1.5
sg13g2_sdfbbp_1 tt     master +6.2              +6.2                +1.5               +1.5
sg13g2_sdfbbp_1 tt     slave  +6.6              +6.6                +1.5               +1.5
sg13g2_sdfbbp_1 ss     master -0.0              -0.1                +3.0               +3.0
sg13g2_sdfbbp_1 ss     slave  -0.7              -0.7                +2.8               +2.8
sg13g2_sdfbbp_1 ff     master +5.8              +5.8                +1.2               +1.3
sg13g2_sdfbbp_1 ff     slave  +7.9              +7.9                +0.5               +0.5
sg13g2_sdfbbp_1 sf     master +7.1              +7.1                +1.2               +1.2
sg13g2_sdfbbp_1 sf     slave  +7.0              +7.0                +0.4               +0.4
sg13g2_sdfbbp_1 fs     master +5.3              +5.3                +2.1               +2.1
sg13g2_sdfbbp_1 fs     slave  +6.1              +6.1                +2.3               +2.3
=============== ====== ====== ================= =================== ================== ====================

Error of each method
~~~~~~~~~~~~~~~~~~~~

Over the master and latch rows with a transient reference.

==================== ==== ======= ========== ============ ========= ==================
Method               Rows Missing Median (%) Mean abs (%) Worst (%) Worst row
==================== ==== ======= ========== ============ ========= ==================
kit                  25   0       +0.5       1.1          +4.7      sg13g2_sdfbbp_1 fs
linearised_strong    25   0       -5.5       5.4          -9.7      sg13g2_dfrbp_1 tt
charge_sheet_strong  25   0       -5.5       5.4          -9.6      sg13g2_dfrbp_1 tt
linearised_balance   25   0       +0.7       1.4          +3.5      sg13g2_sdfbbp_1 tt
charge_sheet_balance 25   0       +0.7       1.4          +3.5      sg13g2_sdfbbp_1 tt
==================== ==== ======= ========== ============ ========= ==================

Error of each method on slave loops
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Over the slave rows with a reference from the handoff sweeps.

==================== ==== ======= ========== ============ ========= ==================
Method               Rows Missing Median (%) Mean abs (%) Worst (%) Worst row
==================== ==== ======= ========== ============ ========= ==================
kit                  10   0       +0.3       0.4          +1.1      sg13g2_dfrbpq_2 sf
linearised_strong    10   0       -4.5       3.9          -5.7      sg13g2_dfrbpq_2 tt
charge_sheet_strong  10   0       -4.5       3.8          -5.7      sg13g2_dfrbpq_2 tt
linearised_balance   10   0       -2.0       2.6          -4.4      sg13g2_dfrbp_1 ff
charge_sheet_balance 10   0       -2.0       2.6          -4.4      sg13g2_dfrbp_1 ff
==================== ==== ======= ========== ============ ========= ==================
