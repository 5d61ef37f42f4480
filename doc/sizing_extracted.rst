.. written by python3 -m vernal_tick.sizing.extracted (make sizing-extracted); do not edit

The model's prediction is set beside the extracted figures of the signoff run of commit 4629da5 at the binding points of the tran bench below (ratio model/extracted, gain of one stage at its trip point, swing margin in mV).

===============  ========  ============  =====  ========  ============  =====  ======  ======  =====
point            model Hz  extracted Hz  ratio  model nW  extracted nW  ratio  gain    margin  flags
===============  ========  ============  =====  ========  ============  =====  ======  ======  =====
tt, 27 C, 1.2 V  25.25     20.97         1.204  0.09726   0.1008        0.965  -83.5   426     none
tt, 0 C, 1 V     3.249     2.703         1.202  0.007117  0.007404      0.961  -86.2   335     none
tt, 60 C, 1 V    187.2     155           1.208  0.3746    0.3886        0.964  -68.6   344     none
tt, 0 C, 1.8 V   3.809     3.164         1.204  3.914     4.181         0.936  -104.7  425     none
tt, 60 C, 1.8 V  206.5     172.5         1.197  7.469     7.938         0.941  -82.9   594     none
ss, 0 C, 1 V     1.973     1.628         1.212  0.004266  0.004358      0.979  -88.3   345     none
ss, 60 C, 1 V    123.2     101.4         1.215  0.2435    0.2454        0.992  -75.7   347     none
ss, 0 C, 1.8 V   2.324     1.909         1.217  3.401     3.633         0.936  -106.9  404     none
ss, 60 C, 1.8 V  136       113.2         1.201  5.65      6.001         0.941  -80.6   586     none
ff, 0 C, 1 V     5.392     4.53          1.190  0.01168   0.0123        0.950  -85.0   326     none
ff, 60 C, 1 V    286.2     238.2         1.202  0.5738    0.5997        0.957  -64.7   338     none
ff, 0 C, 1.8 V   6.281     6.035         1.041  4.619     4.96          0.931  -104.3  444     none
ff, 60 C, 1.8 V  315.1     264.2         1.193  9.838     10.49         0.938  -78.2   604     none
sf, 0 C, 1 V     6.876     5.825         1.180  0.01356   0.01443       0.940  -76.4   289     none
sf, 60 C, 1 V    340.2     284.7         1.195  0.6227    0.6541        0.952  -58.5   297     none
sf, 0 C, 1.8 V   7.868     6.658         1.182  3.083     3.269         0.943  -101.6  619     none
sf, 60 C, 1.8 V  368.6     310.3         1.188  7.724     8.089         0.955  -76.4   661     none
fs, 0 C, 1 V     1.586     1.294         1.225  0.004073  0.004148      0.982  -90.8   382     none
fs, 60 C, 1 V    107       87.68         1.220  0.2367    0.2399        0.987  -73.5   390     none
fs, 0 C, 1.8 V   1.905     1.553         1.226  5.274     5.819         0.906  -105.2  209     none
fs, 60 C, 1.8 V  121.4     100.2         1.211  8.529     9.261         0.921  -86.9   357     none
===============  ========  ============  =====  ========  ============  =====  ======  ======  =====
