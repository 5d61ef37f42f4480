.. written by python3 -m vernal_tick.sizing (make sizing); do not edit

Design: starve 28x10/0.5, switch P 0.42/1, buffer P 1x0.42/17 N 2x0.42/17, load 9x9 um.

The model gives the figures below at every grid point.

======  ======  =====  =======  ========  ========  =========  ==========  ======  ======  =============  =====  ======  =========  =====
corner  temp_c  vdd_v  freq_hz  power_nw  ring_nw   buffer_nw  leakage_nw  trip_v  gain    buffer_trip_v  low_v  high_v  margin_mv  flags
======  ======  =====  =======  ========  ========  =========  ==========  ======  ======  =============  =====  ======  =========  =====
tt      0       1      3.236    0.007016  0.005174  0.0004956  0.00135     0.533   -86.2   0.341          0.005  1.000   336        -
tt      27      1      24.38    0.04991   0.03913   0.001666   0.00912     0.525   -75.7   0.344          0.005  1.000   339        -
tt      60      1      184      0.3643    0.2964    0.006522   0.0614      0.512   -68.6   0.349          0.005  1.000   344        -
tt      0       1.2    3.354    0.01731   0.007729  0.006383   0.0032      0.731   -93.2   0.426          0.005  1.200   421        -
tt      27      1.2    25.12    0.09585   0.05816   0.01516    0.0225      0.723   -83.5   0.431          0.005  1.200   426        -
tt      60      1.2    188.2    0.6316    0.435     0.03865    0.158       0.709   -71.5   0.439          0.005  1.200   434        -
tt      0       1.5    3.558    0.2455    0.01211   0.2259     0.0074      1.029   -100.9  0.561          0.005  1.500   556        -
tt      27      1.5    26.37    0.5259    0.09277   0.3807     0.0524      1.020   -89.2   0.568          0.005  1.500   563        -
tt      60      1.5    196      1.72      0.7075    0.6399     0.373       1.006   -76.6   0.577          0.005  1.500   572        -
tt      0       1.8    3.818    3.923     0.0158    3.894      0.0132      1.326   -104.7  0.697          0.242  1.800   456        -
tt      27      1.8    28.08    5.007     0.122     4.788      0.0962      1.318   -93.2   0.704          0.165  1.800   538        -
tt      60      1.8    205.9    7.468     0.9525    5.836      0.68        1.303   -82.9   0.712          0.074  1.800   638        -
ss      0       1      1.963    0.004207  0.003251  0.0003838  0.000573    0.544   -88.3   0.350          0.005  1.000   345        -
ss      27      1      15.36    0.03073   0.02564   0.001162   0.00392     0.534   -79.3   0.351          0.005  1.000   346        -
ss      60      1      121.1    0.2368    0.2035    0.004326   0.0289      0.520   -75.7   0.352          0.005  1.000   347        -
ss      0       1.2    2.036    0.01184   0.004849  0.005344   0.00165     0.742   -93.6   0.440          0.005  1.200   435        -
ss      27      1.2    15.82    0.06156   0.03786   0.01173    0.012       0.732   -83.3   0.442          0.005  1.200   437        -
ss      60      1.2    123.5    0.4112    0.2951    0.02713    0.0889      0.714   -73.0   0.446          0.005  1.200   441        -
ss      0       1.5    2.165    0.2087    0.007484  0.1971     0.00413     1.039   -101.5  0.578          0.009  1.500   568        -
ss      27      1.5    16.63    0.3986    0.05981   0.3085     0.0303      1.029   -90.3   0.581          0.005  1.500   576        -
ss      60      1.5    128.7    1.182     0.478     0.4773     0.227       1.011   -77.6   0.586          0.005  1.500   581        -
ss      0       1.8    2.328    3.407     0.009704  3.39       0.00781     1.337   -106.9  0.712          0.279  1.800   433        -
ss      27      1.8    17.75    4.089     0.07819   3.953      0.0578      1.327   -94.6   0.716          0.195  1.800   521        -
ss      60      1.8    135.5    5.648     0.6396    4.585      0.423       1.309   -80.6   0.721          0.089  1.800   632        -
ff      0       1      5.371    0.0115    0.008284  0.0006661  0.00255     0.525   -85.0   0.331          0.005  1.000   326        -
ff      27      1      38.94    0.07961   0.06041   0.002382   0.0168      0.518   -74.3   0.336          0.005  1.000   331        -
ff      60      1      281.6    0.5584    0.4403    0.009773   0.108       0.506   -64.7   0.344          0.005  1.000   339        -
ff      0       1.2    5.562    0.02597   0.01234   0.007982   0.00565     0.723   -91.4   0.414          0.005  1.200   409        -
ff      27      1.2    40.09    0.148     0.08942   0.02027    0.0384      0.716   -81.9   0.421          0.005  1.200   416        -
ff      60      1.2    288.1    0.959     0.6473    0.05481    0.257       0.704   -70.5   0.431          0.005  1.200   426        -
ff      0       1.5    5.885    0.3074    0.01954   0.2753     0.0126      1.021   -98.0   0.547          0.005  1.500   542        -
ff      27      1.5    42.01    0.7166    0.1437    0.4869     0.086       1.014   -86.9   0.556          0.005  1.500   551        -
ff      60      1.5    300.4    2.491     1.039     0.8672     0.585       1.001   -75.1   0.568          0.005  1.500   563        -
ff      0       1.8    6.301    4.648     0.02565   4.601      0.0216      1.318   -104.3  0.684          0.208  1.800   476        -
ff      27      1.8    44.6     6.183     0.1904    5.839      0.154       1.311   -92.0   0.693          0.140  1.800   553        -
ff      60      1.8    314.4    9.853     1.42      7.382      1.05        1.298   -78.2   0.704          0.057  1.800   646        -
sf      0       1      6.838    0.01332   0.01026   0.0004215  0.00264     0.438   -76.4   0.294          0.005  1.000   289        -
sf      27      1      47.74    0.08985   0.07206   0.001619   0.0162      0.428   -67.1   0.298          0.005  1.000   293        -
sf      60      1      333.7    0.6037    0.502     0.007517   0.0941      0.412   -58.5   0.302          0.005  1.000   297        -
sf      0       1.2    7.067    0.02656   0.01526   0.004919   0.00637     0.636   -86.0   0.380          0.005  1.200   375        -
sf      27      1.2    49.1     0.1593    0.1059    0.01233    0.0411      0.626   -76.5   0.385          0.005  1.200   380        -
sf      60      1.2    339.9    1.036     0.7435    0.03417    0.259       0.608   -64.9   0.392          0.005  1.200   387        -
sf      0       1.5    7.464    0.216     0.02514   0.176      0.0148      0.934   -96.0   0.515          0.005  1.500   510        -
sf      27      1.5    51.47    0.5692    0.173     0.299      0.0972      0.923   -83.8   0.521          0.005  1.500   516        -
sf      60      1.5    354      2.355     1.206     0.52       0.628       0.905   -72.0   0.530          0.005  1.500   525        -
sf      0       1.8    7.901    3.099     0.03572   3.036      0.0275      1.231   -101.6  0.651          0.014  1.800   637        -
sf      27      1.8    53.95    4.224     0.2534    3.792      0.179       1.220   -89.0   0.657          0.005  1.800   652        -
sf      60      1.8    369      7.721     1.79      4.77       1.16        1.202   -76.4   0.666          0.005  1.800   661        -
fs      0       1      1.58     0.004022  0.002687  0.0006376  0.000698    0.626   -90.8   0.387          0.005  1.000   382        -
fs      27      1      12.85    0.02922   0.02198   0.001982   0.00526     0.620   -81.7   0.390          0.005  1.000   385        -
fs      60      1      105.3    0.2307    0.1814    0.006641   0.0426      0.609   -73.5   0.395          0.005  1.000   390        -
fs      0       1.2    1.64     0.0141    0.003876  0.008595   0.00163     0.824   -98.2   0.472          0.005  1.200   467        -
fs      27      1.2    13.25    0.06462   0.03213   0.01992    0.0126      0.818   -88.2   0.478          0.005  1.200   473        -
fs      60      1.2    108      0.4127    0.2644    0.04743    0.101       0.806   -77.5   0.485          0.005  1.200   480        -
fs      0       1.5    1.769    0.3202    0.005375  0.311      0.00379     1.122   -101.2  0.608          0.178  1.500   430        -
fs      27      1.5    14.14    0.5829    0.04506   0.5086     0.0292      1.116   -92.5   0.614          0.122  1.500   493        -
fs      60      1.5    113.1    1.429     0.3861    0.8171     0.226       1.104   -81.8   0.623          0.042  1.500   581        -
fs      0       1.8    1.907    5.233     0.006898  5.22       0.00577     1.420   -105.2  0.743          0.504  1.800   240        -
fs      27      1.8    15.17    6.435     0.05768   6.329      0.0483      1.414   -97.4   0.750          0.443  1.800   306        -
fs      60      1.8    120.6    8.477     0.4918    7.586      0.399       1.401   -86.9   0.758          0.353  1.800   405        -
======  ======  =====  =======  ========  ========  =========  ==========  ======  ======  =============  =====  ======  =========  =====

The goals of the centred sizes are checked against the grid below.

=====================  ===============  ==========  =================  ======
goal                   where            figure      bound              status
=====================  ===============  ==========  =================  ======
frequency at tt        tt, 27 C, 1.2 V  25.12 Hz    25 to 50 Hz        met
slowest frequency      fs, 0 C, 1 V     1.58 Hz     at least 1.5 Hz    met
fastest frequency      sf, 60 C, 1.8 V  369 Hz      at most 6666.7 Hz  met
power at tt            tt, 27 C, 1.2 V  0.09585 nW  at most 0.1 nW     met
power at ff hot        ff, 60 C, 1.8 V  9.853 nW    at most 10 nW      met
stage gain magnitude   sf, 60 C, 1 V    58.54       above 2            met
swing margin           fs, 0 C, 1.8 V   239.6 mV    at least 150 mV    met
load over buffer gate  fs, 0 C, 1.8 V   1.52        at least 1.5       met
stage area             layout estimate  1984 um2    at most 2300 um2   met
load area              layout estimate  484 um2     at most 200 um2    missed
buffer area            layout estimate  480 um2     at most 300 um2    missed
block area             layout estimate  3948 um2    at most 5000 um2   met
=====================  ===============  ==========  =================  ======

The area estimate is built from the drawn cells as below.

=======  ====
part     um2
=======  ====
stages   1984
loads    484
buffer   480
routing  1000
total    3948
=======  ====

The schematic transients are set beside the model below (errors in %, lowest level of node 5 in V).

===============  ========  ============  =====  ========  ============  =====  ===========  ===============
point            model Hz  transient Hz  error  model nW  transient nW  error  model low V  transient low V
===============  ========  ============  =====  ========  ============  =====  ===========  ===============
tt, 27 C, 1.2 V  25.12     25.35         -0.9   0.09585   0.1006        -4.7   0.005        0.000
fs, 0 C, 1 V     1.58      1.634         -3.3   0.004022  0.004198      -4.2   0.005        0.000
ss, 0 C, 1 V     1.963     1.986         -1.1   0.004207  0.004366      -3.6   0.005        0.000
fs, 0 C, 1.8 V   1.907     1.914         -0.4   5.233     5.49          -4.7   0.504        0.463
ff, 60 C, 1.8 V  314.4     322.6         -2.6   9.853     10.25         -3.8   0.057        0.132
sf, 60 C, 1.8 V  369       378.3         -2.4   7.721     8.079         -4.4   0.005        0.003
===============  ========  ============  =====  ========  ============  =====  ===========  ===============
