.. written by python3 -m vernal_tick.sizing.leakage (make sizing-leakage); do not edit

The off-current of one sky130_fd_pr__nfet_01v8 of W = 10 um (nf = 1) is given below in pA per um of width at VGS = 0 and VDS = 0.6 V with gmin 1e-18, with the junction areas that xschem gives. The columns are the channel lengths in um, and the last column is the length of greatest leakage at that corner and temperature.

======  ======  ========  =======  =======  =======  =======  =======  =======  =======  =============
corner  temp C  L 0.15    L 0.18   L 0.25   L 0.35   L 0.5    L 1      L 2      L 4      greatest at L
======  ======  ========  =======  =======  =======  =======  =======  =======  =======  =============
tt      0       0.0018    0.0117   0.00551  0.00973  0.0103   0.00881  0.00889  0.00584  0.18
tt      27      0.0196    0.0965   0.0518   0.0821   0.0816   0.0681   0.0705   0.0446   0.18
tt      60      0.24      0.824    0.515    0.722    0.677    0.557    0.588    0.369    0.18
ss      0       0.00224   0.00996  0.0028   0.00591  0.0062   0.00548  0.00563  0.00371  0.18
ss      27      0.0234    0.0801   0.0282   0.0522   0.0517   0.0444   0.0468   0.0298   0.18
ss      60      0.268     0.675    0.311    0.488    0.459    0.389    0.417    0.267    0.18
ff      0       0.00127   0.0131   0.011    0.0159   0.0169   0.0142   0.014    0.00919  0.5
ff      27      0.0135    0.111    0.0962   0.129    0.129    0.105    0.106    0.067    0.35
ff      60      0.176     0.967    0.875    1.07     1.01     0.807    0.837    0.518    0.35
sf      0       0.00666   0.0332   0.0146   0.0246   0.0248   0.0205   0.02     0.0131   0.18
sf      27      0.0631    0.247    0.125    0.19     0.181    0.146    0.146    0.0918   0.18
sf      60      0.631     1.88     1.1      1.5      1.35     1.08     1.1      0.676    0.18
fs      0       0.000498  0.00416  0.00208  0.00386  0.00424  0.0038   0.00396  0.00262  0.5
fs      27      0.00657   0.038    0.0218   0.0359   0.037    0.032    0.0342   0.0219   0.18
fs      60      0.107     0.374    0.253    0.359    0.349    0.298    0.322    0.21     0.18
======  ======  ========  =======  =======  =======  =======  =======  =======  =======  =============
