.. written by python3 -m vernal_tick.studies.crossings (make crossings); do not edit

The kit's keys set the MIM capacitor's area density to 1.78, 2 and 2.23 fF/um2
(cap low, typical and high) and grow each side of the plate by 0.055, 0.15 and
0.245 um. The keys bench read the 9.1 um tile and one Osc A stage with its
output held at VDD/2 (make crossings, the run of commit 74fede1), as the table
below gives. Each tile lies within 0.5 % of the kit's formula, and the stage's
currents at every crossing equal those at its typical twin.

===============  ========  =======  ==============  ==========  ==========
point            passives  tile fF  kit formula fF  starved pA  pull-up nA
===============  ========  =======  ==============  ==========  ==========
fs, 0 C, 1.0 V   high      194.74   194.74          1.187       279.7
fs, 0 C, 1.0 V   typical   171.12   171.13          1.187       279.7
ss, 0 C, 1.0 V   high      194.74   194.74          1.718       76.72
ss, 0 C, 1.0 V   typical   171.12   171.13          1.718       76.72
sf, 60 C, 1.8 V  low       149.19   149.19          385.5       9099
sf, 60 C, 1.8 V  typical   171.12   171.13          385.5       9099
ff, 60 C, 1.8 V  low       149.19   149.19          287.3       1.195e+04
ff, 60 C, 1.8 V  typical   171.12   171.13          287.3       1.195e+04
fs, 0 C, 1.8 V   high      194.74   194.74          1.312       1.185e+04
fs, 0 C, 1.8 V   typical   171.12   171.13          1.312       1.185e+04
fs, 0 C, 1.8 V   low       149.19   149.19          1.312       1.185e+04
ff, 60 C, 1.0 V  low       149.19   149.19          263         494.2
ff, 60 C, 1.0 V  typical   171.12   171.13          263         494.2
sf, 60 C, 1.0 V  low       149.19   149.19          353.5       180.7
sf, 60 C, 1.0 V  typical   171.12   171.13          353.5       180.7
tt, 27 C, 1.2 V  high      194.74   194.74          22.64       1311
tt, 27 C, 1.2 V  typical   171.12   171.13          22.64       1311
tt, 27 C, 1.2 V  low       149.19   149.19          22.64       1311
===============  ========  =======  ==============  ==========  ==========

The table below gives ``wake_osc`` at each crossing and at the same transistor
corner with typical passives (make crossings, the run of commit 74fede1, one
signoff sim call a block and point). Low and high are the buffer input's
levels from the ring bench, trip is the long buffer's input at which OUT
crosses VDD/2, and swing is the lesser distance of the two levels from the
trip.

===============  ========  =====  ========  =====  ======  ======  =====  =====  =====  ======  ======  ========  ===========
point            passives  Hz     nW        VOL %  VOH %   duty %  start  rises  low V  high V  trip V  swing mV  rows missed
===============  ========  =====  ========  =====  ======  ======  =====  =====  =====  ======  ======  ========  ===========
fs, 0 C, 1.0 V   high      1.235  0.004109  0.000  100.00  34.8    0.849  1      0.000  1.000   0.387   387       none
fs, 0 C, 1.0 V   typical   1.293  0.004144  0.000  100.00  34.2    0.853  1      0.000  1.000   0.387   387       none
ss, 0 C, 1.0 V   high      1.553  0.004332  0.000  100.00  37.3    1.031  1      0.000  1.000   0.350   350       none
ss, 0 C, 1.0 V   typical   1.627  0.004358  0.000  100.00  36.8    0.871  1      0.000  1.000   0.350   350       none
sf, 60 C, 1.8 V  low       326.3  8.339     0.000  99.83   27.8    0.941  1      0.028  1.800   0.666   638       none
sf, 60 C, 1.8 V  typical   310.3  8.09      0.000  99.89   28.8    0.937  1      0.010  1.800   0.666   655       none
ff, 60 C, 1.8 V  low       277.7  10.92     0.000  99.27   23.2    0.966  1      0.254  1.800   0.703   449       none
ff, 60 C, 1.8 V  typical   264.2  10.49     0.000  99.46   24.5    0.956  1      0.201  1.800   0.703   503       none
fs, 0 C, 1.8 V   high      1.479  5.456     0.000  98.17   13.6    1.011  1      0.565  1.800   0.743   179       none
fs, 0 C, 1.8 V   low       1.627  6.169     0.001  96.86   9.7     0.931  1      0.644  1.800   0.743   99        none
fs, 0 C, 1.8 V   typical   1.553  5.823     0.000  97.61   11.7    0.963  1      0.604  1.800   0.743   139       none
ff, 60 C, 1.0 V  low       249.9  0.6011    0.000  99.99   37.6    1.025  1      0.000  1.000   0.343   344       none
ff, 60 C, 1.0 V  typical   238.2  0.5996    0.000  100.00  38.1    1.027  1      0.000  1.000   0.343   344       none
sf, 60 C, 1.0 V  low       299    0.6548    0.000  100.00  39.1    1.024  1      0.000  1.000   0.302   302       none
sf, 60 C, 1.0 V  typical   284.7  0.654     0.000  100.00  39.6    1.024  1      0.000  1.000   0.302   302       none
tt, 27 C, 1.2 V  high      19.98  0.09991   0.000  100.00  34.7    1.020  1      0.000  1.200   0.431   431       none
tt, 27 C, 1.2 V  low       21.97  0.1016    0.000  100.00  33.3    0.923  1      0.000  1.200   0.431   431       none
tt, 27 C, 1.2 V  typical   20.97  0.1008    0.000  100.00  34.0    0.973  1      0.000  1.200   0.431   431       none
===============  ========  =====  ========  =====  ======  ======  =====  =====  =====  ======  ======  ========  ===========

The least swing margin is 99 mV at the crossings (fs, cap low, 0 C, 1.8 V) and
139 mV at the 20 corner points and the typical point with typical passives
(fs, 0 C, 1.8 V), against the 150 mV that the sizing model's swing rule asks
for at every point.

Each binding row's least margin at the crossings is set beside its least
margin at the 20 corner points and the typical point with typical passives
(make crossings, the run of commit 74fede1) in the table below.

================  =================  =========================  =============  =============  ==================  =============  =============
row               limit              worst crossing             value          margin         worst corner point  value          margin
================  =================  =========================  =============  =============  ==================  =============  =============
freq_range        0.5 to 20000 Hz    fs, cap high, 0 C, 1.0 V   1.235 Hz       0.7353 Hz      fs, 0 C, 1.0 V      1.293 Hz       0.7932 Hz
vol               at most 10 %       fs, cap low, 0 C, 1.8 V    0.0006192 %    9.999 %        fs, 60 C, 1.8 V     0.001379 %     9.999 %
voh               at least 90 %      fs, cap low, 0 C, 1.8 V    96.86 %        6.865 %        fs, 0 C, 1.8 V      97.61 %        7.613 %
startup           at most 3 periods  ss, cap high, 0 C, 1.0 V   1.031 periods  1.969 periods  tt, 0 C, 1.0 V      1.038 periods  1.962 periods
edges_per_period  exactly 1 rises    fs, cap high, 0 C, 1.0 V   1 rises        met            tt, 0 C, 1.0 V      1 rises        met
power_ff_hot      at most 50 nW      ff, cap low, 60 C, 1.8 V   10.92 nW       39.08 nW       ff, 60 C, 1.8 V     10.49 nW       39.51 nW
freq_tt           10 to 1000 Hz      tt, cap high, 27 C, 1.2 V  19.98 Hz       9.981 Hz       tt, 27 C, 1.2 V     20.97 Hz       10.97 Hz
power_tt          at most 1 nW       tt, cap low, 27 C, 1.2 V   0.1016 nW      0.8984 nW      tt, 27 C, 1.2 V     0.1008 nW      0.8992 nW
================  =================  =========================  =============  =============  ==================  =============  =============

At the slowest crossing (fs, cap high, 0 C, 1.0 V), ``wake_osc`` started 0.259
periods after the ramp (at most 3 in startup_slow_ramp_fs), at 1.236 Hz and
0.004113 nW from a supply ramp of 1 s (make crossings, the run of commit
74fede1).

The table below gives ``wake_osc_b`` (Osc B) at the same points (make
crossings, the run of commit 74fede1), judged against the binding rows of
``wake_osc``.

===============  ========  =============  =======  =====  =====  ======  =====  =====  =====  ======  =============================================================
point            passives  Hz             nW       VOL %  VOH %  duty %  start  rises  low V  high V  rows missed
===============  ========  =============  =======  =====  =====  ======  =====  =====  =====  ======  =============================================================
fs, 0 C, 1.0 V   high      9.278          0.01059  0.156  98.06  15.7    0.595  1      0.368  1.000   none
fs, 0 C, 1.0 V   typical   no full swing                                               0.387  1.000   edges_per_period, freq_range, startup, voh, vol
ss, 0 C, 1.0 V   high      11.7           0.01102  0.057  97.33  11.9    1.035  1      0.337  1.000   none
ss, 0 C, 1.0 V   typical   13.39          0.01128  0.114  81.85  10.6    0.857  1      0.344  1.000   voh
sf, 60 C, 1.8 V  low       no full swing                                               0.917  1.800   edges_per_period, freq_range, startup, voh, vol
sf, 60 C, 1.8 V  typical   no full swing                                               0.847  1.800   edges_per_period, freq_range, startup, voh, vol
ff, 60 C, 1.8 V  low       no full swing                                               1.127  1.800   edges_per_period, freq_range, power_ff_hot, startup, voh, vol
ff, 60 C, 1.8 V  typical   no full swing                                               1.084  1.799   edges_per_period, freq_range, power_ff_hot, startup, voh, vol
fs, 0 C, 1.8 V   high      no full swing                                               1.158  1.800   edges_per_period, freq_range, startup, voh, vol
fs, 0 C, 1.8 V   low       no full swing                                               1.243  1.800   edges_per_period, freq_range, startup, voh, vol
fs, 0 C, 1.8 V   typical   no full swing                                               1.191  1.800   edges_per_period, freq_range, startup, voh, vol
ff, 60 C, 1.0 V  low       no full swing                                               0.309  0.999   edges_per_period, freq_range, startup, voh, vol
ff, 60 C, 1.0 V  typical   1077           1.27     0.005  99.43  17.6    1.074  1      0.254  1.000   none
sf, 60 C, 1.0 V  low       981.9          1.322    0.000  99.93  33.0    1.038  1      0.051  1.000   none
sf, 60 C, 1.0 V  typical   825.1          1.236    0.000  99.95  35.8    1.028  1      0.015  1.000   none
tt, 27 C, 1.2 V  high      no full swing                                               0.514  1.199   edges_per_period, freq_tt, power_tt
tt, 27 C, 1.2 V  low       no full swing                                               0.577  1.200   edges_per_period, freq_tt, power_tt
tt, 27 C, 1.2 V  typical   no full swing                                               0.551  1.200   edges_per_period, freq_tt, power_tt
===============  ========  =============  =======  =====  =====  ======  =====  =====  =====  ======  =============================================================

The table below gives ``wake_osc_noheader`` (Osc A without header) at the same
points (make crossings, the run of commit 74fede1), judged against the binding
rows of ``wake_osc``.

===============  ========  =====  ========  =====  ======  ======  =====  =====  =====  ======  ===========
point            passives  Hz     nW        VOL %  VOH %   duty %  start  rises  low V  high V  rows missed
===============  ========  =====  ========  =====  ======  ======  =====  =====  =====  ======  ===========
fs, 0 C, 1.0 V   high      1.237  0.004112  0.000  100.00  34.9    0.849  1      0.000  1.000   none
fs, 0 C, 1.0 V   typical   1.294  0.004144  0.000  100.00  34.2    0.853  1      0.000  1.000   none
ss, 0 C, 1.0 V   high      1.554  0.00433   0.000  100.00  37.3    0.893  1      0.000  1.000   none
ss, 0 C, 1.0 V   typical   1.628  0.004354  0.000  100.00  36.8    0.861  1      0.000  1.000   none
sf, 60 C, 1.8 V  low       326.6  8.339     0.000  99.83   27.8    0.940  1      0.028  1.800   none
sf, 60 C, 1.8 V  typical   310.5  8.09      0.000  99.89   28.8    0.936  1      0.010  1.800   none
ff, 60 C, 1.8 V  low       277.9  10.93     0.000  99.27   23.2    0.966  1      0.254  1.800   none
ff, 60 C, 1.8 V  typical   264.4  10.49     0.000  99.46   24.5    0.956  1      0.201  1.800   none
fs, 0 C, 1.8 V   high      1.482  5.456     0.000  98.18   13.6    0.993  1      0.565  1.800   none
fs, 0 C, 1.8 V   low       1.627  6.159     0.001  96.88   9.8     0.922  1      0.644  1.800   none
fs, 0 C, 1.8 V   typical   1.556  5.825     0.000  97.62   11.7    0.951  1      0.606  1.800   none
ff, 60 C, 1.0 V  low       250.1  0.6011    0.000  99.99   37.6    1.024  1      0.000  1.000   none
ff, 60 C, 1.0 V  typical   238.4  0.5997    0.000  100.00  38.1    1.026  1      0.000  1.000   none
sf, 60 C, 1.0 V  low       299.2  0.6548    0.000  100.00  39.1    1.024  1      0.000  1.000   none
sf, 60 C, 1.0 V  typical   284.9  0.6541    0.000  100.00  39.6    1.024  1      0.000  1.000   none
tt, 27 C, 1.2 V  high      19.99  0.0999    0.000  100.00  34.7    1.016  1      0.000  1.200   none
tt, 27 C, 1.2 V  low       21.99  0.1016    0.000  100.00  33.3    0.914  1      0.000  1.200   none
tt, 27 C, 1.2 V  typical   20.98  0.1008    0.000  100.00  34.0    0.956  1      0.000  1.200   none
===============  ========  =====  ========  =====  ======  ======  =====  =====  =====  ======  ===========

The table below gives ``wake_osc_schmitt`` (Osc A with Schmitt trigger) at the
same points (make crossings, the run of commit 74fede1), judged against the
binding rows of ``wake_osc``.

===============  ========  =====  ========  =====  ======  ======  =====  =====  =====  ======  ===========
point            passives  Hz     nW        VOL %  VOH %   duty %  start  rises  low V  high V  rows missed
===============  ========  =====  ========  =====  ======  ======  =====  =====  =====  ======  ===========
fs, 0 C, 1.0 V   high      1.243  0.008385  0.000  100.00  34.4    0.861  1      0.000  1.000   none
fs, 0 C, 1.0 V   typical   1.303  0.008472  0.000  100.00  33.7    0.866  1      0.000  1.000   none
ss, 0 C, 1.0 V   high      1.562  0.008014  0.000  100.00  36.7    1.046  1      0.000  1.000   none
ss, 0 C, 1.0 V   typical   1.638  0.008057  0.000  100.00  36.1    0.885  1      0.000  1.000   none
sf, 60 C, 1.8 V  low       328.9  11.02     0.000  100.00  28.0    0.945  1      0.021  1.800   none
sf, 60 C, 1.8 V  typical   312.7  10.68     0.000  100.00  29.0    0.940  1      0.008  1.800   none
ff, 60 C, 1.8 V  low       279.9  14.74     0.000  100.00  23.7    0.966  1      0.241  1.800   none
ff, 60 C, 1.8 V  typical   266.2  14.09     0.000  100.00  25.0    0.955  1      0.186  1.800   none
fs, 0 C, 1.8 V   high      1.49   9.082     0.000  100.00  13.4    1.013  1      0.557  1.800   none
fs, 0 C, 1.8 V   low       1.641  10.46     0.000  100.00  9.7     0.940  1      0.638  1.800   none
fs, 0 C, 1.8 V   typical   1.564  9.753     0.000  100.00  11.6    0.971  1      0.599  1.800   none
ff, 60 C, 1.0 V  low       251.6  0.6538    0.000  100.00  35.7    1.056  1      0.000  1.000   none
ff, 60 C, 1.0 V  typical   239.8  0.6502    0.000  100.00  36.4    1.056  1      0.000  1.000   none
sf, 60 C, 1.0 V  low       301.1  0.7152    0.000  100.00  37.1    1.056  1      0.000  1.000   none
sf, 60 C, 1.0 V  typical   286.6  0.7119    0.000  100.00  37.7    1.054  1      0.000  1.000   none
tt, 27 C, 1.2 V  high      20.11  0.1548    0.000  100.00  34.4    1.034  1      0.000  1.200   none
tt, 27 C, 1.2 V  low       22.13  0.1575    0.000  100.00  32.9    0.937  1      0.000  1.200   none
tt, 27 C, 1.2 V  typical   21.11  0.1561    0.000  100.00  33.7    0.985  1      0.000  1.200   none
===============  ========  =====  ========  =====  ======  ======  =====  =====  =====  ======  ===========

The table below gives ``wake_osc_latch`` (Osc A with rise latch) at the same
points (make crossings, the run of commit 74fede1), judged against the binding
rows of ``wake_osc``.

===============  ========  =====  ========  =====  ======  ======  =====  =====  =====  ======  ===========
point            passives  Hz     nW        VOL %  VOH %   duty %  start  rises  low V  high V  rows missed
===============  ========  =====  ========  =====  ======  ======  =====  =====  =====  ======  ===========
fs, 0 C, 1.0 V   high      1.077  0.005642  0.000  100.00  50.5    0.078  1      0.000  1.000   none
fs, 0 C, 1.0 V   typical   1.118  0.005636  0.000  100.00  49.7    1.035  1      0.000  1.000   none
ss, 0 C, 1.0 V   high      1.348  0.005407  0.000  100.00  50.7    1.118  1      0.000  1.000   none
ss, 0 C, 1.0 V   typical   1.401  0.005375  0.000  100.00  50.0    1.088  1      0.000  1.000   none
sf, 60 C, 1.8 V  low       269.8  18.18     0.000  100.00  49.5    1.038  1      0.000  1.800   none
sf, 60 C, 1.8 V  typical   259.4  18.48     0.000  100.00  50.3    1.040  1      0.000  1.800   none
ff, 60 C, 1.8 V  low       219.9  35.26     0.000  100.00  48.0    1.005  1      0.000  1.800   none
ff, 60 C, 1.8 V  typical   211.8  36.07     0.000  100.00  48.9    1.008  1      0.000  1.800   none
fs, 0 C, 1.8 V   high      1.246  15.45     0.000  100.00  44.2    1.071  1      0.101  1.801   none
fs, 0 C, 1.8 V   low       1.345  18.02     0.000  100.00  41.8    1.079  1      0.200  1.801   none
fs, 0 C, 1.8 V   typical   1.293  16.51     0.000  100.00  43.1    0.000  1      0.150  1.801   none
ff, 60 C, 1.0 V  low       211.8  0.6437    0.000  100.00  49.2    1.131  1      0.000  1.000   none
ff, 60 C, 1.0 V  typical   203.7  0.6429    0.000  100.00  50.0    1.128  1      0.000  1.000   none
sf, 60 C, 1.0 V  low       253.2  0.7028    0.000  100.00  49.8    1.143  1      0.000  1.000   none
sf, 60 C, 1.0 V  typical   243.3  0.7019    0.000  100.00  50.6    1.141  1      0.000  1.000   none
tt, 27 C, 1.2 V  high      17.18  0.1335    0.000  100.00  50.6    1.112  1      0.000  1.200   none
tt, 27 C, 1.2 V  low       18.56  0.1336    0.000  100.00  49.1    1.111  1      0.000  1.200   none
tt, 27 C, 1.2 V  typical   17.87  0.134     0.000  100.00  49.8    1.107  1      0.000  1.200   none
===============  ========  =====  ========  =====  ======  ======  =====  =====  =====  ======  ===========

The 153 signoff sim calls took 57.7 minutes (make crossings, the run of commit
74fede1).
