.. written by python3 -m vernal_tick.sizing (make sizing); do not edit

Design: starve 28x10/0.5, switch P 0.42/1 N 0.42/0.15, buffer P 1x0.42/17.5 N 2x0.42/17.5, load 9.1x9.1 um.

The model gives the figures below at every grid point.

======  ======  =====  =======  ========  ========  =========  ==========  ======  ======  =============  =====  ======  =========  =====
corner  temp_c  vdd_v  freq_hz  power_nw  ring_nw   buffer_nw  leakage_nw  trip_v  gain    buffer_trip_v  low_v  high_v  margin_mv  flags
======  ======  =====  =======  ========  ========  =========  ==========  ======  ======  =============  =====  ======  =========  =====
tt      0       1      3.249    0.007117  0.005253  0.0004973  0.00137     0.533   -86.2   0.340          0.005  1.000   335        -
tt      27      1      24.62    0.05093   0.03994   0.001693   0.0093      0.525   -75.7   0.344          0.005  1.000   339        -
tt      60      1      187.2    0.3746    0.3048    0.006686   0.0631      0.512   -68.6   0.349          0.005  1.000   344        -
tt      0       1.2    3.358    0.01742   0.007822  0.006365   0.00324     0.731   -93.2   0.426          0.005  1.200   421        -
tt      27      1.2    25.25    0.09726   0.05912   0.01526    0.0229      0.723   -83.5   0.431          0.005  1.200   426        -
tt      60      1.2    190.3    0.6454    0.4447    0.03931    0.161       0.709   -71.5   0.439          0.005  1.200   434        -
tt      0       1.5    3.55     0.2461    0.01203   0.2266     0.00746     1.029   -100.9  0.561          0.010  1.500   551        -
tt      27      1.5    26.37    0.5276    0.09248   0.3821     0.053       1.020   -89.2   0.568          0.005  1.500   563        -
tt      60      1.5    196.4    1.728     0.7097    0.641      0.377       1.006   -76.6   0.577          0.005  1.500   572        -
tt      0       1.8    3.809    3.914     0.01563   3.885      0.013       1.326   -104.7  0.697          0.273  1.800   425        -
tt      27      1.8    28.08    4.982     0.1207    4.765      0.0964      1.318   -93.2   0.704          0.208  1.800   496        -
tt      60      1.8    206.5    7.469     0.9408    5.841      0.687       1.303   -82.9   0.712          0.118  1.800   594        -
ss      0       1      1.973    0.004266  0.0033    0.0003838  0.000582    0.544   -88.3   0.350          0.005  1.000   345        -
ss      27      1      15.52    0.03136   0.02617   0.001183   0.004       0.534   -79.3   0.351          0.005  1.000   346        -
ss      60      1      123.2    0.2435    0.2093    0.00446    0.0298      0.520   -75.7   0.352          0.005  1.000   347        -
ss      0       1.2    2.039    0.01192   0.004909  0.005348   0.00167     0.742   -93.6   0.440          0.005  1.200   435        -
ss      27      1.2    15.91    0.06237   0.03848   0.01171    0.0122      0.732   -83.3   0.442          0.005  1.200   437        -
ss      60      1.2    124.9    0.4202    0.3018    0.02752    0.091       0.714   -73.0   0.446          0.005  1.200   441        -
ss      0       1.5    2.162    0.2074    0.007426  0.1958     0.00416     1.039   -101.5  0.578          0.022  1.500   556        -
ss      27      1.5    16.65    0.3959    0.05952   0.3057     0.0306      1.029   -90.3   0.581          0.006  1.500   576        -
ss      60      1.5    129      1.185     0.479     0.4769     0.229       1.011   -77.6   0.586          0.005  1.500   581        -
ss      0       1.8    2.324    3.401     0.0096    3.383      0.00778     1.337   -106.9  0.712          0.308  1.800   404        -
ss      27      1.8    17.77    4.083     0.07729   3.947      0.0583      1.327   -94.6   0.716          0.233  1.800   483        -
ss      60      1.8    136      5.65      0.6315    4.59       0.429       1.309   -80.6   0.721          0.135  1.800   586        -
ff      0       1      5.392    0.01168   0.008411  0.0006795  0.00259     0.525   -85.0   0.331          0.005  1.000   326        -
ff      27      1      39.3     0.08125   0.06165   0.002432   0.0172      0.518   -74.3   0.336          0.005  1.000   331        -
ff      60      1      286.2    0.5738    0.4525    0.01001    0.111       0.506   -64.7   0.343          0.005  1.000   338        -
ff      0       1.2    5.565    0.0262    0.01249   0.007994   0.00571     0.723   -91.4   0.413          0.005  1.200   408        -
ff      27      1.2    40.28    0.1503    0.09088   0.02043    0.039       0.716   -81.9   0.421          0.005  1.200   416        -
ff      60      1.2    291      0.9797    0.6614    0.05581    0.262       0.704   -70.5   0.431          0.005  1.200   426        -
ff      0       1.5    5.87     0.3076    0.01944   0.2755     0.0127      1.021   -98.0   0.547          0.005  1.500   542        -
ff      27      1.5    41.98    0.7171    0.1432    0.4869     0.087       1.014   -86.9   0.556          0.005  1.500   551        -
ff      60      1.5    300.8    2.505     1.047     0.8655     0.592       1.001   -75.1   0.568          0.005  1.500   563        -
ff      0       1.8    6.281    4.619     0.02543   4.572      0.0213      1.318   -104.3  0.684          0.240  1.800   444        -
ff      27      1.8    44.59    6.167     0.1882    5.826      0.153       1.311   -92.0   0.693          0.179  1.800   514        -
ff      60      1.8    315.1    9.838     1.403     7.374      1.06        1.298   -78.2   0.703          0.100  1.800   604        -
sf      0       1      6.876    0.01356   0.01044   0.000433   0.00268     0.438   -76.4   0.294          0.005  1.000   289        -
sf      27      1      48.3     0.09194   0.07375   0.001653   0.0165      0.428   -67.1   0.297          0.005  1.000   292        -
sf      60      1      340.2    0.6227    0.5178    0.007846   0.0971      0.412   -58.5   0.302          0.005  1.000   297        -
sf      0       1.2    7.078    0.02683   0.01547   0.004905   0.00646     0.636   -86.0   0.380          0.005  1.200   375        -
sf      27      1.2    49.4     0.1622    0.1078    0.01248    0.0419      0.626   -76.5   0.385          0.005  1.200   380        -
sf      60      1.2    343.8    1.061     0.761     0.03493    0.265       0.608   -64.9   0.392          0.005  1.200   387        -
sf      0       1.5    7.448    0.2153    0.02538   0.1749     0.015       0.934   -96.0   0.515          0.005  1.500   510        -
sf      27      1.5    51.54    0.5739    0.1753    0.3001     0.0985      0.923   -83.8   0.521          0.005  1.500   516        -
sf      60      1.5    355.8    2.388     1.227     0.5217     0.639       0.905   -72.0   0.530          0.005  1.500   525        -
sf      0       1.8    7.868    3.083     0.03546   3.02       0.0276      1.231   -101.6  0.651          0.033  1.800   619        -
sf      27      1.8    53.84    4.208     0.2522    3.776      0.18        1.220   -89.0   0.657          0.006  1.800   652        -
sf      60      1.8    368.6    7.724     1.789     4.762      1.17        1.202   -76.4   0.666          0.005  1.800   661        -
fs      0       1      1.586    0.004073  0.002725  0.0006405  0.000708    0.626   -90.8   0.387          0.005  1.000   382        -
fs      27      1      12.97    0.02973   0.0224    0.001977   0.00536     0.620   -81.7   0.390          0.005  1.000   385        -
fs      60      1      107      0.2367    0.1861    0.00687    0.0437      0.609   -73.5   0.395          0.005  1.000   390        -
fs      0       1.2    1.641    0.01392   0.003854  0.008418   0.00165     0.824   -98.2   0.472          0.005  1.200   467        -
fs      27      1.2    13.29    0.06447   0.03206   0.01968    0.0127      0.818   -88.2   0.478          0.005  1.200   473        -
fs      60      1.2    108.7    0.4173    0.2676    0.04755    0.102       0.806   -77.5   0.485          0.005  1.200   480        -
fs      0       1.5    1.769    0.3158    0.005311  0.3067     0.00382     1.122   -101.2  0.607          0.208  1.500   399        -
fs      27      1.5    14.18    0.5825    0.04454   0.5084     0.0295      1.116   -92.5   0.614          0.159  1.500   455        -
fs      60      1.5    113.8    1.43      0.3811    0.82       0.229       1.104   -81.8   0.623          0.084  1.500   540        -
fs      0       1.8    1.905    5.274     0.006813  5.262      0.00562     1.420   -105.2  0.743          0.535  1.800   209        -
fs      27      1.8    15.21    6.496     0.05689   6.392      0.0471      1.414   -97.4   0.750          0.482  1.800   267        -
fs      60      1.8    121.4    8.529     0.4848    7.649      0.395       1.401   -86.9   0.758          0.401  1.800   357        -
======  ======  =====  =======  ========  ========  =========  ==========  ======  ======  =============  =====  ======  =========  =====

The goals of the centred sizes are checked against the grid below.

=====================  ===============  ==========  =================  ======
goal                   where            figure      bound              status
=====================  ===============  ==========  =================  ======
frequency at tt        tt, 27 C, 1.2 V  25.25 Hz    25 to 50 Hz        met
slowest frequency      fs, 0 C, 1 V     1.586 Hz    at least 1.5 Hz    met
fastest frequency      sf, 60 C, 1.8 V  368.6 Hz    at most 6666.7 Hz  met
power at tt            tt, 27 C, 1.2 V  0.09726 nW  at most 0.1 nW     met
power at ff hot        ff, 60 C, 1.8 V  9.838 nW    at most 10 nW      met
stage gain magnitude   sf, 60 C, 1 V    58.54       above 2            met
swing margin           fs, 0 C, 1.8 V   208.6 mV    at least 150 mV    met
load over buffer gate  fs, 0 C, 1.8 V   1.509       at least 1.5       met
stage area             layout estimate  1984 um2    at most 2300 um2   met
load area              layout estimate  493 um2     at most 200 um2    missed
buffer area            layout estimate  492 um2     at most 300 um2    missed
block area             layout estimate  3969 um2    at most 5000 um2   met
=====================  ===============  ==========  =================  ======

The area estimate is built from the drawn cells as below.

=======  ====
part     um2
=======  ====
stages   1984
loads    493
buffer   492
routing  1000
total    3969
=======  ====

The schematic transients are set beside the model below (errors in %, lowest level of node 5 in V).

===============  ========  ============  =====  ========  ============  =====  ===========  ===============
point            model Hz  transient Hz  error  model nW  transient nW  error  model low V  transient low V
===============  ========  ============  =====  ========  ============  =====  ===========  ===============
tt, 27 C, 1.2 V  25.25     25.25         -0.0   0.09726   0.0997        -2.4   0.005        0.000
fs, 0 C, 1 V     1.586     1.587         -0.1   0.004073  0.004181      -2.6   0.005        0.000
ss, 0 C, 1 V     1.973     1.966         +0.3   0.004266  0.004401      -3.1   0.005        0.000
fs, 0 C, 1.8 V   1.905     1.922         -0.9   5.274     5.519         -4.4   0.535        0.568
ff, 60 C, 1.8 V  315.1     318.6         -1.1   9.838     10.18         -3.3   0.100        0.148
sf, 60 C, 1.8 V  368.6     370.6         -0.5   7.724     7.868         -1.8   0.005        0.004
===============  ========  ============  =====  ========  ============  =====  ===========  ===============

Run time at tt, 27 C, 1.2 V: model 9.3 s, transient 11.5 s, ratio transient/model 1.23 (164 s for the 60 model points).
