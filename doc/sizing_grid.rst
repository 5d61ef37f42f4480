.. written by python3 -m vernal_tick.sizing (make sizing); do not edit

Design: starve 28x10/0.5, switch P 0.42/1 N 0.42/0.15, buffer P 1x0.42/17.5 N 2x0.42/17.5, load 9.1x9.1 um. Tables of make sizing, the run of commit 4540b46.

The model gives the figures below at every grid point.

======  ======  =====  =======  ========  ========  =========  ==========  ======  ======  =============  =====  ======  =========  =====
corner  temp_c  vdd_v  freq_hz  power_nw  ring_nw   buffer_nw  leakage_nw  trip_v  gain    buffer_trip_v  low_v  high_v  margin_mv  flags
======  ======  =====  =======  ========  ========  =========  ==========  ======  ======  =============  =====  ======  =========  =====
tt      0       1      2.716    0.007134  0.005247  0.0005257  0.00136     0.533   -86.1   0.340          0.005  1.000   335        -
tt      27      1      20.58    0.05093   0.03994   0.001723   0.00927     0.525   -75.9   0.344          0.005  1.000   339        -
tt      60      1      156.5    0.3749    0.3055    0.006541   0.0629      0.512   -67.9   0.349          0.005  1.000   344        -
tt      0       1.2    2.803    0.01764   0.007782  0.006635   0.00322     0.731   -93.0   0.426          0.005  1.200   421        -
tt      27      1.2    21.08    0.09744   0.05879   0.01588    0.0228      0.723   -82.8   0.431          0.005  1.200   426        -
tt      60      1.2    158.8    0.646     0.4453    0.04012    0.161       0.709   -71.7   0.439          0.005  1.200   434        -
tt      0       1.5    2.95     0.2492    0.01207   0.2298     0.0074      1.029   -100.8  0.561          0.024  1.500   537        -
tt      27      1.5    21.93    0.5343    0.09267   0.389      0.0526      1.020   -89.8   0.568          0.009  1.500   559        -
tt      60      1.5    163.7    1.74      0.7088    0.657      0.374       1.006   -77.3   0.577          0.005  1.500   572        -
tt      0       1.8    3.159    3.976     0.01562   3.948      0.013       1.326   -104.8  0.697          0.318  1.800   380        -
tt      27      1.8    23.29    5.066     0.1207    4.849      0.0961      1.318   -93.2   0.704          0.251  1.800   453        -
tt      60      1.8    171.4    7.56      0.9404    5.939      0.681       1.303   -82.4   0.712          0.165  1.800   547        -
ss      0       1      1.657    0.004278  0.003294  0.0004045  0.00058     0.544   -88.2   0.350          0.005  1.000   345        -
ss      27      1      13.05    0.03127   0.02605   0.001227   0.00399     0.534   -79.2   0.351          0.005  1.000   346        -
ss      60      1      103.7    0.2422    0.2082    0.004384   0.0296      0.520   -75.3   0.352          0.005  1.000   347        -
ss      0       1.2    1.71     0.01209   0.004881  0.005555   0.00166     0.742   -93.5   0.440          0.005  1.200   435        -
ss      27      1.2    13.35    0.06264   0.03826   0.01228    0.0121      0.732   -83.6   0.442          0.005  1.200   437        -
ss      60      1.2    104.8    0.4205    0.3018    0.02811    0.0906      0.714   -72.4   0.446          0.005  1.200   441        -
ss      0       1.5    1.804    0.2132    0.007438  0.2016     0.00412     1.039   -101.4  0.578          0.046  1.500   532        -
ss      27      1.5    13.9     0.4022    0.0597    0.3121     0.0304      1.029   -90.9   0.581          0.016  1.500   565        -
ss      60      1.5    108      1.193     0.4787    0.4865     0.227       1.011   -78.3   0.586          0.005  1.500   581        -
ss      0       1.8    1.935    3.459     0.009597  3.442      0.00777     1.337   -106.8  0.712          0.348  1.800   364        -
ss      27      1.8    14.8     4.142     0.07726   4.007      0.0578      1.327   -94.6   0.716          0.276  1.800   440        -
ss      60      1.8    113.3    5.72      0.6313    4.664      0.424       1.309   -81.8   0.721          0.179  1.800   542        -
ff      0       1      4.483    0.01168   0.008383  0.0007094  0.00258     0.525   -84.4   0.331          0.005  1.000   326        -
ff      27      1      32.69    0.081     0.06141   0.002476   0.0171      0.518   -74.3   0.336          0.005  1.000   331        -
ff      60      1      238.3    0.571     0.4505    0.009771   0.111       0.506   -64.8   0.343          0.005  1.000   338        -
ff      0       1.2    4.62     0.02654   0.01244   0.008412   0.00569     0.723   -91.2   0.413          0.005  1.200   408        -
ff      27      1.2    33.45    0.1505    0.09042   0.02126    0.0388      0.716   -81.1   0.421          0.005  1.200   416        -
ff      60      1.2    241.8    0.9753    0.6576    0.05676    0.261       0.704   -70.0   0.431          0.005  1.200   426        -
ff      0       1.5    4.853    0.3141    0.01954   0.2819     0.0126      1.021   -98.4   0.547          0.015  1.500   532        -
ff      27      1.5    34.75    0.729     0.1437    0.499      0.0863      1.014   -87.7   0.556          0.006  1.500   550        -
ff      60      1.5    249.2    2.519     1.05      0.8818     0.588       1.001   -75.7   0.568          0.005  1.500   563        -
ff      0       1.8    5.186    4.702     0.02542   4.656      0.0214      1.318   -104.3  0.684          0.290  1.800   394        -
ff      27      1.8    36.82    6.279     0.1881    5.938      0.153       1.311   -92.8   0.693          0.231  1.800   462        -
ff      60      1.8    260.3    9.971     1.403     7.515      1.05        1.298   -79.2   0.703          0.150  1.800   553        -
sf      0       1      5.694    0.01353   0.01041   0.0004452  0.00268     0.438   -76.4   0.294          0.005  1.000   289        -
sf      27      1      40.02    0.09164   0.07351   0.00165    0.0165      0.428   -67.1   0.297          0.005  1.000   292        -
sf      60      1      281.5    0.6243    0.5203    0.007315   0.0967      0.412   -58.5   0.302          0.005  1.000   297        -
sf      0       1.2    5.854    0.02701   0.01541   0.005177   0.00643     0.636   -86.1   0.380          0.005  1.200   375        -
sf      27      1.2    40.83    0.1625    0.1079    0.01288    0.0416      0.626   -76.0   0.385          0.005  1.200   380        -
sf      60      1.2    284.6    1.055     0.7569    0.03509    0.263       0.608   -64.6   0.392          0.005  1.200   387        -
sf      0       1.5    6.146    0.2181    0.02525   0.178      0.0149      0.934   -95.1   0.515          0.005  1.500   510        -
sf      27      1.5    42.5     0.5797    0.1753    0.3067     0.0977      0.923   -83.3   0.521          0.005  1.500   516        -
sf      60      1.5    293.8    2.385     1.218     0.5329     0.634       0.905   -71.7   0.530          0.005  1.500   525        -
sf      0       1.8    6.469    3.117     0.03549   3.055      0.0274      1.231   -101.4  0.651          0.073  1.800   578        -
sf      27      1.8    44.25    4.241     0.253     3.81       0.179       1.220   -88.6   0.657          0.025  1.800   633        -
sf      60      1.8    303.7    7.783     1.788     4.832      1.16        1.202   -76.1   0.666          0.007  1.800   659        -
fs      0       1      1.337    0.004104  0.002711  0.0006872  0.000706    0.626   -90.3   0.387          0.005  1.000   382        -
fs      27      1      10.94    0.0297    0.02228   0.002082   0.00534     0.620   -81.7   0.390          0.005  1.000   385        -
fs      60      1      90.29    0.2354    0.1851    0.006871   0.0435      0.609   -73.5   0.395          0.005  1.000   390        -
fs      0       1.2    1.379    0.01443   0.003873  0.008915   0.00164     0.824   -98.4   0.472          0.006  1.200   466        -
fs      27      1.2    11.18    0.06526   0.03216   0.02044    0.0127      0.818   -88.2   0.478          0.005  1.200   473        -
fs      60      1.2    91.51    0.4184    0.2678    0.04872    0.102       0.806   -77.5   0.485          0.005  1.200   480        -
fs      0       1.5    1.482    0.3261    0.005311  0.317      0.00379     1.122   -101.1  0.607          0.251  1.500   356        -
fs      27      1.5    11.89    0.5926    0.04453   0.5187     0.0293      1.116   -92.5   0.614          0.202  1.500   413        -
fs      60      1.5    95.45    1.448     0.3807    0.8399     0.227       1.104   -81.8   0.623          0.125  1.500   498        -
fs      0       1.8    1.591    5.393     0.006812  5.38       0.00562     1.420   -105.1  0.743          0.568  1.800   175        -
fs      27      1.8    12.7     6.625     0.05689   6.521      0.0471      1.414   -97.4   0.750          0.517  1.800   233        -
fs      60      1.8    101.4    8.692     0.4847    7.812      0.395       1.401   -86.9   0.758          0.437  1.800   321        -
======  ======  =====  =======  ========  ========  =========  ==========  ======  ======  =============  =====  ======  =========  =====

The goals of the centred sizes are checked against the grid below.

=====================  ===============  ==========  =================  ======
goal                   where            figure      bound              status
=====================  ===============  ==========  =================  ======
frequency at tt        tt, 27 C, 1.2 V  21.08 Hz    25 to 50 Hz        missed
slowest frequency      fs, 0 C, 1 V     1.337 Hz    at least 1.5 Hz    missed
fastest frequency      sf, 60 C, 1.8 V  303.7 Hz    at most 6666.7 Hz  met
power at tt            tt, 27 C, 1.2 V  0.09744 nW  at most 0.1 nW     met
power at ff hot        ff, 60 C, 1.8 V  9.971 nW    at most 10 nW      met
stage gain magnitude   sf, 60 C, 1 V    58.54       above 2            met
swing margin           fs, 0 C, 1.8 V   175 mV      at least 150 mV    met
load over buffer gate  fs, 0 C, 1.8 V   1.509       at least 1.5       met
stage area             layout estimate  1984 um2    at most 2300 um2   met
load area              layout estimate  0 um2       at most 200 um2    met
buffer area            layout estimate  492 um2     at most 300 um2    missed
block area             layout estimate  3476 um2    at most 5000 um2   met
=====================  ===============  ==========  =================  ======

The area estimate is built from the drawn cells as below.

=======  ====
part     um2
=======  ====
stages   1984
loads    0
buffer   492
routing  1000
total    3476
=======  ====

The schematic transients are set beside the model below (errors in %, lowest level of node 5 in V).

===============  ========  ============  =====  ========  ============  =====  ===========  ===============
point            model Hz  transient Hz  error  model nW  transient nW  error  model low V  transient low V
===============  ========  ============  =====  ========  ============  =====  ===========  ===============
tt, 27 C, 1.2 V  21.08     21.09         -0.0   0.09744   0.09962       -2.2   0.005        0.000
fs, 0 C, 1 V     1.337     1.338         -0.1   0.004104  0.004189      -2.0   0.005        0.000
ss, 0 C, 1 V     1.657     1.653         +0.3   0.004278  0.004385      -2.4   0.005        0.000
fs, 0 C, 1.8 V   1.591     1.605         -0.8   5.393     5.659         -4.7   0.568        0.599
ff, 60 C, 1.8 V  260.3     263.2         -1.1   9.971     10.3          -3.2   0.150        0.198
sf, 60 C, 1.8 V  303.7     305           -0.4   7.783     7.909         -1.6   0.007        0.010
===============  ========  ============  =====  ========  ============  =====  ===========  ===============

Cost at tt, 27 C, 1.2 V: model point 1.50 s (its share of one ngspice run of 12 points), transient 8.8 s, ratio transient/model 5.9, met against at least 5 (40 s for the 60 model points).
