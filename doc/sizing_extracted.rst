.. written by python3 -m vernal_tick.sizing.extracted (make sizing-extracted); do not edit

The model's prediction is set beside the extracted figures of the signoff run of commit b025021 on a clean clone, with the model of commit 4540b46 at the binding points of the tran bench below (ratio model/extracted, gain of one stage at its trip point, swing margin in mV).

===============  ========  ============  =====  ========  ============  =====  ======  ======  =====  ==========
point            model Hz  extracted Hz  ratio  model nW  extracted nW  ratio  gain    margin  flags  within 10%
===============  ========  ============  =====  ========  ============  =====  ======  ======  =====  ==========
tt, 27 C, 1.2 V  21.08     20.97         1.006  0.09744   0.1008        0.967  -82.8   426     none   inside
tt, 0 C, 1 V     2.716     2.701         1.005  0.007134  0.007395      0.965  -86.1   335     none   inside
tt, 60 C, 1 V    156.5     155           1.009  0.3749    0.3885        0.965  -67.9   344     none   inside
tt, 0 C, 1.8 V   3.159     3.166         0.998  3.976     4.183         0.951  -104.8  380     none   inside
tt, 60 C, 1.8 V  171.4     172.5         0.994  7.56      7.939         0.952  -82.4   547     none   inside
ss, 0 C, 1 V     1.657     1.627         1.019  0.004278  0.004355      0.982  -88.2   345     none   inside
ss, 60 C, 1 V    103.7     101.4         1.023  0.2422    0.2453        0.987  -75.3   347     none   inside
ss, 0 C, 1.8 V   1.935     1.91          1.013  3.459     3.633         0.952  -106.8  364     none   inside
ss, 60 C, 1.8 V  113.3     113.2         1.001  5.72      6.001         0.953  -81.8   542     none   inside
ff, 0 C, 1 V     4.483     4.53          0.990  0.01168   0.0123        0.950  -84.4   326     none   inside
ff, 60 C, 1 V    238.3     238.2         1.000  0.571     0.5996        0.952  -64.8   338     none   inside
ff, 0 C, 1.8 V   5.186     5.283         0.981  4.702     4.956         0.949  -104.3  394     none   inside
ff, 60 C, 1.8 V  260.3     264.2         0.985  9.971     10.49         0.951  -79.2   553     none   inside
sf, 0 C, 1 V     5.694     5.825         0.977  0.01353   0.01443       0.938  -76.4   289     none   inside
sf, 60 C, 1 V    281.5     284.7         0.989  0.6243    0.654         0.955  -58.5   297     none   inside
sf, 0 C, 1.8 V   6.469     6.659         0.972  3.117     3.27          0.953  -101.4  578     none   inside
sf, 60 C, 1.8 V  303.7     310.3         0.979  7.783     8.09          0.962  -76.1   659     none   inside
fs, 0 C, 1 V     1.337     1.294         1.033  0.004104  0.004145      0.990  -90.3   382     none   inside
fs, 60 C, 1 V    90.29     87.68         1.030  0.2354    0.2399        0.981  -73.5   390     none   inside
fs, 0 C, 1.8 V   1.591     1.554         1.024  5.393     5.823         0.926  -105.1  175     none   inside
fs, 60 C, 1.8 V  101.4     100.2         1.012  8.692     9.263         0.938  -86.9   321     none   inside
===============  ========  ============  =====  ========  ============  =====  ======  ======  =====  ==========

21 of 21 points lie within 10% of the extracted block in frequency and power.
