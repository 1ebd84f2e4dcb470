.. Written by make results (build/circuitsettle results) from the committed models and the
   sweeps they were fitted to.

Balance offset, tau and window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

=============== ====== ==== =========== ======= ======== ============= ================== ====== ======== ======== ========
Cell            Corner Edge delta0 (ps) Side    tau (ps) tau_deep (ps) Band (s)           Points RMS (ps) T0 (s)   Tw (s)
=============== ====== ==== =========== ======= ======== ============= ================== ====== ======== ======== ========
sg13g2_dfrbp_1  tt     rise -102.281    capture 64.83    65.37         5.6e-14 to 1e-21   32     1.97     6.78e-12 1.16e-11
\               \      \    \           miss    65.64    66.33         1.8e-12 to 1.8e-21 37     1.82     4.86e-12 \
sg13g2_dfrbp_1  tt     fall -97.156     capture 65.66    65.78         1.8e-13 to 1e-21   34     0.53     1.23e-11 1.99e-11
\               \      \    \           miss    66.55    65.78         5.6e-13 to 1e-21   36     1.01     7.67e-12 \
sg13g2_dfrbpq_2 tt     rise -100.381    capture 61.75    62.69         1.8e-13 to 1e-21   34     1.67     9.34e-12 1.81e-11
\               \      \    \           miss    62.41    62.54         3.2e-12 to 1e-21   39     0.72     8.79e-12 \
sg13g2_dfrbpq_2 tt     fall -93.837     capture 62.20    62.19         1.8e-12 to 1e-21   38     0.22     1.85e-11 3.08e-11
\               \      \    \           miss    62.12    62.38         1.8e-12 to 1e-21   38     0.66     1.22e-11 \
sg13g2_dlhq_1   tt     rise -106.040    capture 57.04    57.19         3.2e-12 to 1e-21   39     0.61     2.46e-10 3.38e-10
\               \      \    \           miss    57.48    57.19         1.8e-12 to 1e-21   38     0.66     9.2e-11  \
sg13g2_dlhq_1   tt     fall -34.359     capture 56.87    57.21         3.2e-12 to 1e-21   39     1.09     1.61e-10 5.05e-10
\               \      \    \           miss    56.99    56.86         1.8e-12 to 1e-21   38     0.72     3.44e-10 \
sg13g2_dllrq_1  tt     rise -67.714     capture 61.26    61.48         1e-11 to 1e-21     41     1.04     3.93e-10 5.36e-10
\               \      \    \           miss    61.82    61.18         1.8e-12 to 1e-21   38     0.89     1.43e-10 \
sg13g2_dllrq_1  tt     fall -102.893    capture 61.28    61.17         3.2e-12 to 1e-21   39     0.22     6.91e-11 2.25e-10
\               \      \    \           miss    61.25    61.50         1e-11 to 1e-21     41     1.04     1.56e-10 \
sg13g2_sdfbbp_1 tt     rise -113.088    capture 59.49    59.86         5.6e-13 to 1e-21   36     1.31     1.83e-11 1.92e-11
\               \      \    \           miss    59.75    59.61         5.6e-12 to 1e-21   40     0.29     9.17e-13 \
sg13g2_sdfbbp_1 tt     fall -116.731    capture 51.83    50.51         1.8e-12 to 1e-16   18     0.90     6.31e-11 6.58e-11
\               \      \    \           miss    60.00    59.95         1e-11 to 1e-19     33     0.49     2.72e-12 \
sg13g2_dfrbp_1  ss     rise -163.164    capture 117.93   120.30        1.8e-13 to 1e-21   34     3.93     1.36e-11 2.29e-11
\               \      \    \           miss    119.57   119.56        3.2e-12 to 1e-21   39     2.65     9.37e-12 \
sg13g2_dfrbp_1  ss     fall -154.295    capture 119.38   117.91        1e-13 to 1e-21     33     1.05     2.11e-11 3.52e-11
\               \      \    \           miss    120.57   120.11        1e-12 to 1e-21     37     1.58     1.41e-11 \
sg13g2_dfrbpq_2 ss     rise -159.761    capture 113.36   116.22        5.6e-13 to 1e-21   36     3.53     1.78e-11 3.37e-11
\               \      \    \           miss    114.61   114.91        5.6e-12 to 1e-21   40     1.13     1.58e-11 \
sg13g2_dfrbpq_2 ss     fall -148.654    capture 114.23   114.58        1.8e-12 to 1e-21   38     0.35     3.07e-11 5.29e-11
\               \      \    \           miss    114.19   113.40        3.2e-12 to 1e-21   39     1.18     2.22e-11 \
sg13g2_dlhq_1   ss     rise -156.777    capture 107.71   108.54        1e-11 to 1e-21     41     1.01     2.11e-10 3.13e-10
\               \      \    \           miss    108.02   107.81        1e-11 to 1e-21     41     0.97     1.02e-10 \
sg13g2_dlhq_1   ss     fall -57.747     capture 107.46   108.18        1.8e-12 to 1e-21   38     1.77     1.21e-10 3.38e-10
\               \      \    \           miss    107.76   107.60        3.2e-12 to 1e-21   39     0.97     2.17e-10 \
sg13g2_dllrq_1  ss     rise -105.363    capture 114.85   115.01        5.6e-12 to 1e-21   40     1.83     2.84e-10 4.06e-10
\               \      \    \           miss    115.78   115.17        3.2e-12 to 1e-21   39     1.16     1.22e-10 \
sg13g2_dllrq_1  ss     fall -147.729    capture 114.86   113.87        3.2e-12 to 1e-21   39     1.82     6.59e-11 1.85e-10
\               \      \    \           miss    115.26   116.78        5.6e-12 to 1e-21   40     1.44     1.19e-10 \
sg13g2_sdfbbp_1 ss     rise -180.223    capture 110.27   110.62        1.8e-12 to 1e-21   38     2.68     3.37e-11 3.62e-11
\               \      \    \           miss    110.76   109.91        5.6e-12 to 1e-21   40     0.45     2.5e-12  \
sg13g2_sdfbbp_1 ss     fall -187.245    capture 98.27    95.57         3.2e-12 to 5.6e-17 20     1.88     8.97e-11 9.51e-11
\               \      \    \           miss    111.21   111.10        1e-11 to 1e-19     33     1.02     5.4e-12  \
sg13g2_dfrbp_1  ff     rise -73.716     capture 37.65    38.19         1.8e-14 to 1e-21   30     1.24     3.76e-12 6.76e-12
\               \      \    \           miss    38.06    38.11         1.8e-12 to 1e-21   38     1.16     2.99e-12 \
sg13g2_dfrbp_1  ff     fall -63.329     capture 38.17    38.24         3.2e-13 to 1e-21   35     0.31     6.74e-12 1.14e-11
\               \      \    \           miss    38.64    38.44         3.2e-13 to 1e-21   35     0.71     4.68e-12 \
sg13g2_dfrbpq_2 ff     rise -72.503     capture 35.30    35.58         5.6e-14 to 1e-21   32     0.96     5.08e-12 1.03e-11
\               \      \    \           miss    35.69    35.58         1.8e-12 to 1e-21   38     0.42     5.21e-12 \
sg13g2_dfrbpq_2 ff     fall -61.339     capture 35.57    35.43         1.8e-12 to 1e-21   38     0.36     1.1e-11  1.94e-11
\               \      \    \           miss    35.47    35.71         1e-12 to 1e-21     37     0.43     8.45e-12 \
sg13g2_dlhq_1   ff     rise -74.958     capture 31.20    31.15         1.8e-12 to 1e-21   38     0.22     4.03e-10 5.49e-10
\               \      \    \           miss    31.47    31.21         1.8e-12 to 1e-21   38     0.56     1.46e-10 \
sg13g2_dlhq_1   ff     fall -23.806     capture 31.04    31.10         3.2e-12 to 1e-21   39     0.34     3.46e-10 1.14e-09
\               \      \    \           miss    31.04    31.11         5.6e-12 to 1e-21   40     0.42     7.94e-10 \
sg13g2_dllrq_1  ff     rise -44.038     capture 34.04    33.98         5.6e-12 to 1e-21   40     0.16     6.66e-10 9.03e-10
\               \      \    \           miss    34.36    34.01         1.8e-12 to 1e-21   38     0.74     2.38e-10 \
sg13g2_dllrq_1  ff     fall -73.624     capture 33.92    33.86         1.8e-12 to 1e-21   38     0.09     9.24e-11 3.06e-10
\               \      \    \           miss    33.88    34.01         1e-11 to 1e-21     41     0.45     2.14e-10 \
sg13g2_sdfbbp_1 ff     rise -81.793     capture 33.47    33.53         5.6e-13 to 1e-21   36     0.81     1.03e-11 1.07e-11
\               \      \    \           miss    33.64    33.80         1e-11 to 1e-21     41     0.18     3.47e-13 \
sg13g2_sdfbbp_1 ff     fall -74.995     capture 33.71    33.85         5.6e-18 to 1e-21   16     0.10     1.86e-12 3.13e-12
\               \      \    \           miss    33.89    33.92         1e-11 to 1.8e-15   16     0.18     1.28e-12 \
sg13g2_dfrbp_1  sf     rise -105.897    capture 62.93    63.37         5.6e-14 to 1e-21   32     2.10     7.28e-12 1.16e-11
\               \      \    \           miss    63.99    64.11         1e-12 to 1e-21     37     1.50     4.31e-12 \
sg13g2_dfrbp_1  sf     fall -83.298     capture 63.99    63.73         1.8e-15 to 1e-21   26     0.28     9.35e-12 1.92e-11
\               \      \    \           miss    63.94    63.85         1e-12 to 1e-21     37     0.61     9.88e-12 \
sg13g2_dfrbpq_2 sf     rise -103.953    capture 60.05    60.45         1.8e-13 to 1e-21   34     1.90     9.73e-12 1.75e-11
\               \      \    \           miss    60.88    60.90         1.8e-12 to 1e-21   38     0.50     7.75e-12 \
sg13g2_dfrbpq_2 sf     fall -79.910     capture 60.57    60.76         1.8e-13 to 1e-21   34     0.22     1.57e-11 3.1e-11
\               \      \    \           miss    60.54    60.60         1.8e-12 to 1e-21   38     0.52     1.54e-11 \
sg13g2_dlhq_1   sf     rise -107.992    capture 55.92    56.03         3.2e-16 to 1e-21   23     0.12     1.87e-10 2.74e-10
\               \      \    \           miss    56.44    55.88         1.8e-12 to 1e-21   38     1.27     8.74e-11 \
sg13g2_dlhq_1   sf     fall -39.823     capture 55.77    55.98         5.6e-12 to 1e-21   40     0.71     2.06e-10 5.47e-10
\               \      \    \           miss    55.86    55.75         5.6e-12 to 1e-21   40     0.71     3.41e-10 \
sg13g2_dllrq_1  sf     rise -61.646     capture 60.03    60.41         1e-11 to 1e-21     41     1.24     3.65e-10 5.27e-10
\               \      \    \           miss    60.60    60.19         1.8e-12 to 1e-21   38     0.74     1.62e-10 \
sg13g2_dllrq_1  sf     fall -98.094     capture 60.16    60.22         3.2e-12 to 1e-21   39     0.21     8.36e-11 2.35e-10
\               \      \    \           miss    60.14    60.20         3.2e-12 to 1e-21   39     0.94     1.51e-10 \
sg13g2_sdfbbp_1 sf     rise -117.110    capture 58.00    58.16         5.6e-13 to 1e-21   36     1.31     1.68e-11 1.77e-11
\               \      \    \           miss    58.32    58.62         1e-11 to 1e-21     41     0.46     8.49e-13 \
sg13g2_sdfbbp_1 sf     fall -99.992     capture 51.74    52.15         1.8e-12 to 1.8e-15 13     0.87     6.32e-11 6.56e-11
\               \      \    \           miss    58.17    58.49         1e-11 to 3.2e-20   35     0.89     2.36e-12 \
sg13g2_dfrbp_1  fs     rise -99.238     capture 69.72    70.22         5.6e-14 to 1e-21   32     2.05     6.02e-12 1.13e-11
\               \      \    \           miss    70.32    70.29         1.8e-12 to 1e-21   38     1.87     5.23e-12 \
sg13g2_dfrbp_1  fs     fall -109.196    capture 70.36    71.05         3.2e-12 to 1e-21   39     1.24     1.5e-11  2.29e-11
\               \      \    \           miss    71.72    73.23         1.8e-12 to 1e-21   38     1.60     7.84e-12 \
sg13g2_dfrbpq_2 fs     rise -97.366     capture 64.88    65.80         1.8e-13 to 1e-21   34     1.65     8.79e-12 1.86e-11
\               \      \    \           miss    65.32    65.10         1e-11 to 1e-21     41     1.33     9.82e-12 \
sg13g2_dfrbpq_2 fs     fall -105.930    capture 65.12    65.39         3.2e-15 to 1e-21   27     0.24     2.12e-11 3.16e-11
\               \      \    \           miss    65.51    67.49         1.8e-12 to 1e-21   38     1.50     1.04e-11 \
sg13g2_dlhq_1   fs     rise -105.474    capture 58.13    58.07         5.6e-12 to 1e-21   40     0.92     3.74e-10 4.93e-10
\               \      \    \           miss    58.32    57.98         5.6e-12 to 1e-21   40     0.53     1.19e-10 \
sg13g2_dlhq_1   fs     fall -35.412     capture 57.79    57.90         1.8e-12 to 1e-21   38     0.80     1.66e-10 6.4e-10
\               \      \    \           miss    57.82    57.93         5.6e-12 to 1e-21   40     0.93     4.74e-10 \
sg13g2_dllrq_1  fs     rise -73.510     capture 62.35    62.29         1e-11 to 1e-21     41     0.70     4.22e-10 5.47e-10
\               \      \    \           miss    62.90    62.49         1.8e-12 to 1e-21   38     0.94     1.25e-10 \
sg13g2_dllrq_1  fs     fall -107.746    capture 62.30    62.70         1.8e-12 to 1e-21   38     0.35     5.76e-11 2.2e-10
\               \      \    \           miss    62.22    62.12         1e-11 to 1e-21     41     0.92     1.62e-10 \
sg13g2_sdfbbp_1 fs     rise -109.878    capture 60.90    61.39         1e-12 to 1e-21     37     1.45     2.01e-11 2.11e-11
\               \      \    \           miss    61.20    61.51         5.6e-12 to 1e-21   40     0.18     9.98e-13 \
sg13g2_sdfbbp_1 fs     fall -131.823    capture 52.45    51.19         1.8e-12 to 1.8e-16 17     0.85     5.97e-11 6.27e-11
\               \      \    \           miss    61.41    61.25         1e-11 to 3.2e-19   31     0.54     3.04e-12 \
=============== ====== ==== =========== ======= ======== ============= ================== ====== ======== ======== ========

Where each line ends
~~~~~~~~~~~~~~~~~~~~

=============== ====== ==== =========== ======= =================== ========= ============ ============= ========== ===============
Cell            Corner Edge Bracket (s) Side    Deepest on line (s) Run below Usable below Off line (ps) In bracket Unusable points
=============== ====== ==== =========== ======= =================== ========= ============ ============= ========== ===============
sg13g2_dfrbp_1  tt     rise 6e-24       capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1.8e-21             1         1            4.78          0          none
sg13g2_dfrbp_1  tt     fall 6e-24       capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_dfrbpq_2 tt     rise 6e-24       capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_dfrbpq_2 tt     fall 6e-24       capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_dlhq_1   tt     rise 5e-24       capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_dlhq_1   tt     fall 5e-24       capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_dllrq_1  tt     rise 5e-24       capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_dllrq_1  tt     fall 6e-24       capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_sdfbbp_1 tt     rise 6e-24       capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_sdfbbp_1 tt     fall 6e-24       capture 1e-16               20        20           32.31         0          none
\               \      \    \           miss    1e-19               8         8            159.67        0          none
sg13g2_dfrbp_1  ss     rise 6e-24       capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_dfrbp_1  ss     fall 5e-24       capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_dfrbpq_2 ss     rise 4.5e-23     capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_dfrbpq_2 ss     fall 5e-24       capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_dlhq_1   ss     rise 5e-24       capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_dlhq_1   ss     fall 6e-24       capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_dllrq_1  ss     rise 6e-24       capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_dllrq_1  ss     fall 6e-24       capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_sdfbbp_1 ss     rise 6e-24       capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_sdfbbp_1 ss     fall 6e-24       capture 5.6e-17             19        19           50.28         0          none
\               \      \    \           miss    1e-19               8         8            245.47        0          none
sg13g2_dfrbp_1  ff     rise 6e-24       capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_dfrbp_1  ff     fall 5.7e-24     capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_dfrbpq_2 ff     rise 6e-24       capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_dfrbpq_2 ff     fall 6e-24       capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_dlhq_1   ff     rise 6e-24       capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_dlhq_1   ff     fall 5.7e-24     capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_dllrq_1  ff     rise 5e-24       capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_dllrq_1  ff     fall 6e-24       capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_sdfbbp_1 ff     rise 6e-24       capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_sdfbbp_1 ff     fall 6e-24       capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1.8e-15             25        25           108.80        0          none
sg13g2_dfrbp_1  sf     rise 6e-24       capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_dfrbp_1  sf     fall 6e-24       capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_dfrbpq_2 sf     rise 6e-24       capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_dfrbpq_2 sf     fall 6e-24       capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_dlhq_1   sf     rise 6e-24       capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_dlhq_1   sf     fall 6e-24       capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_dllrq_1  sf     rise 6e-24       capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_dllrq_1  sf     fall 6e-24       capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_sdfbbp_1 sf     rise 5e-24       capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_sdfbbp_1 sf     fall 5e-24       capture 1.8e-15             25        25           45.76         0          none
\               \      \    \           miss    3.2e-20             6         6            145.15        0          none
sg13g2_dfrbp_1  fs     rise 6e-24       capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_dfrbp_1  fs     fall 6e-24       capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_dfrbpq_2 fs     rise 6e-24       capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_dfrbpq_2 fs     fall 5e-24       capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_dlhq_1   fs     rise 6e-24       capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_dlhq_1   fs     fall 6e-24       capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_dllrq_1  fs     rise 6e-24       capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_dllrq_1  fs     fall 6e-24       capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_sdfbbp_1 fs     rise 5.7e-24     capture 1e-21               0         0            \             0          none
\               \      \    \           miss    1e-21               0         0            \             0          none
sg13g2_sdfbbp_1 fs     fall 6e-24       capture 1.8e-16             21        21           57.02         0          none
\               \      \    \           miss    3.2e-19             10        10           167.35        0          none
=============== ====== ==== =========== ======= =================== ========= ============ ============= ========== ===============

Sweep cost
~~~~~~~~~~

Transients and halvings are those of the last pass, and CPU is the sum over all passes.

=============== ====== ==== =========== ====== ========== ======= ======== =====================
Cell            Corner Edge Window (ns) Passes Transients CPU (s) Halvings Bisection end
=============== ====== ==== =========== ====== ========== ======= ======== =====================
sg13g2_dfrbp_1  tt     rise 4.0         1      130        406     43       bracket below 1e-23 s
sg13g2_dfrbp_1  tt     fall 4.0         1      129        427     43       bracket below 1e-23 s
sg13g2_dfrbpq_2 tt     rise 4.0         1      130        439     43       bracket below 1e-23 s
sg13g2_dfrbpq_2 tt     fall 4.0         1      129        430     43       bracket below 1e-23 s
sg13g2_dlhq_1   tt     rise 4.0         1      130        233     43       bracket below 1e-23 s
sg13g2_dlhq_1   tt     fall 4.0         1      128        227     43       bracket below 1e-23 s
sg13g2_dllrq_1  tt     rise 4.0         1      129        283     43       bracket below 1e-23 s
sg13g2_dllrq_1  tt     fall 4.0         1      130        265     43       bracket below 1e-23 s
sg13g2_sdfbbp_1 tt     rise 4.0         1      130        595     43       bracket below 1e-23 s
sg13g2_sdfbbp_1 tt     fall 4.0         1      130        584     43       bracket below 1e-23 s
sg13g2_dfrbp_1  ss     rise 4.5         2      131        880     43       bracket below 1e-23 s
sg13g2_dfrbp_1  ss     fall 4.5         2      131        861     43       bracket below 1e-23 s
sg13g2_dfrbpq_2 ss     rise 4.5         2      129        818     41       unresolved point
sg13g2_dfrbpq_2 ss     fall 4.5         2      130        808     43       bracket below 1e-23 s
sg13g2_dlhq_1   ss     rise 4.0         1      131        241     43       bracket below 1e-23 s
sg13g2_dlhq_1   ss     fall 4.0         1      129        186     43       bracket below 1e-23 s
sg13g2_dllrq_1  ss     rise 4.5         2      130        482     43       bracket below 1e-23 s
sg13g2_dllrq_1  ss     fall 4.0         1      130        261     43       bracket below 1e-23 s
sg13g2_sdfbbp_1 ss     rise 4.5         2      131        1197    43       bracket below 1e-23 s
sg13g2_sdfbbp_1 ss     fall 4.5         2      131        1191    43       bracket below 1e-23 s
sg13g2_dfrbp_1  ff     rise 4.0         1      129        415     43       bracket below 1e-23 s
sg13g2_dfrbp_1  ff     fall 4.0         1      129        418     43       bracket below 1e-23 s
sg13g2_dfrbpq_2 ff     rise 4.0         1      129        395     43       bracket below 1e-23 s
sg13g2_dfrbpq_2 ff     fall 4.0         1      129        393     43       bracket below 1e-23 s
sg13g2_dlhq_1   ff     rise 4.0         1      129        210     43       bracket below 1e-23 s
sg13g2_dlhq_1   ff     fall 4.0         1      128        197     43       bracket below 1e-23 s
sg13g2_dllrq_1  ff     rise 4.0         1      128        224     43       bracket below 1e-23 s
sg13g2_dllrq_1  ff     fall 4.0         1      129        213     43       bracket below 1e-23 s
sg13g2_sdfbbp_1 ff     rise 4.0         1      129        578     43       bracket below 1e-23 s
sg13g2_sdfbbp_1 ff     fall 4.0         1      129        617     43       bracket below 1e-23 s
sg13g2_dfrbp_1  sf     rise 4.0         1      130        434     43       bracket below 1e-23 s
sg13g2_dfrbp_1  sf     fall 4.0         1      129        437     43       bracket below 1e-23 s
sg13g2_dfrbpq_2 sf     rise 4.0         1      130        412     43       bracket below 1e-23 s
sg13g2_dfrbpq_2 sf     fall 4.0         1      129        406     43       bracket below 1e-23 s
sg13g2_dlhq_1   sf     rise 4.0         1      130        230     43       bracket below 1e-23 s
sg13g2_dlhq_1   sf     fall 4.0         1      128        180     43       bracket below 1e-23 s
sg13g2_dllrq_1  sf     rise 4.0         1      129        225     43       bracket below 1e-23 s
sg13g2_dllrq_1  sf     fall 4.0         1      129        216     43       bracket below 1e-23 s
sg13g2_sdfbbp_1 sf     rise 4.0         1      130        584     43       bracket below 1e-23 s
sg13g2_sdfbbp_1 sf     fall 4.0         1      129        587     43       bracket below 1e-23 s
sg13g2_dfrbp_1  fs     rise 4.0         1      129        389     43       bracket below 1e-23 s
sg13g2_dfrbp_1  fs     fall 4.0         1      130        398     43       bracket below 1e-23 s
sg13g2_dfrbpq_2 fs     rise 4.0         1      129        392     43       bracket below 1e-23 s
sg13g2_dfrbpq_2 fs     fall 4.0         1      130        395     43       bracket below 1e-23 s
sg13g2_dlhq_1   fs     rise 4.0         1      130        208     43       bracket below 1e-23 s
sg13g2_dlhq_1   fs     fall 4.0         1      128        217     43       bracket below 1e-23 s
sg13g2_dllrq_1  fs     rise 4.0         1      129        245     43       bracket below 1e-23 s
sg13g2_dllrq_1  fs     fall 4.0         1      130        224     43       bracket below 1e-23 s
sg13g2_sdfbbp_1 fs     rise 4.0         1      130        553     43       bracket below 1e-23 s
sg13g2_sdfbbp_1 fs     fall 4.0         1      130        566     43       bracket below 1e-23 s
=============== ====== ==== =========== ====== ========== ======= ======== =====================

Rise against fall balance offset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

\|delta0(rise) - delta0(fall)\| of each cell and corner.

=============== ======= ======= ======= ======= =======
Cell            tt (ps) ss (ps) ff (ps) sf (ps) fs (ps)
=============== ======= ======= ======= ======= =======
sg13g2_dfrbp_1  5.1     8.9     10.4    22.6    10.0
sg13g2_dfrbpq_2 6.5     11.1    11.2    24.0    8.6
sg13g2_dlhq_1   71.7    99.0    51.2    68.2    70.1
sg13g2_dllrq_1  35.2    42.4    29.6    36.4    34.2
sg13g2_sdfbbp_1 3.6     7.0     6.8     17.1    21.9
=============== ======= ======= ======= ======= =======

* tt: sg13g2_dlhq_1 differs most, by 71.7 ps
* ss: sg13g2_dlhq_1 differs most, by 99.0 ps
* ff: sg13g2_dlhq_1 differs most, by 51.2 ps
* sf: sg13g2_dlhq_1 differs most, by 68.2 ps
* fs: sg13g2_dlhq_1 differs most, by 70.1 ps

Tau by cell
~~~~~~~~~~~

Each cell and corner is taken at the largest tau of its four sides (two data edges, capture and miss).

=============== ================ ====== ================= ====== =====
Cell            Largest tau (ps) Corner Smallest tau (ps) Corner Ratio
=============== ================ ====== ================= ====== =====
sg13g2_dfrbp_1  120.57           ss     38.64             ff     3.12
sg13g2_dfrbpq_2 114.61           ss     35.69             ff     3.21
sg13g2_dlhq_1   108.02           ss     31.47             ff     3.43
sg13g2_dllrq_1  115.78           ss     34.36             ff     3.37
sg13g2_sdfbbp_1 111.21           ss     33.89             ff     3.28
=============== ================ ====== ================= ====== =====

Over all 25 cell-corners the largest tau is 120.57 ps (sg13g2_dfrbp_1 at ss) and the smallest 31.47 ps (sg13g2_dlhq_1 at ff), a ratio of 3.83.
