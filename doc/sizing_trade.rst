.. written by python3 -m vernal_tick.sizing.trade (make sizing-trade); do not edit

The trade gave the figures below (power and margin from the model, margin the least over the 15 points at 1.8 V, flags over all 17 points).

===========  ===========  ======  =======  =====  ===============  ================  =========  =========  ===============  ========  ===========
fingers      buffer L um  MIM um  load fF  tt Hz  fs 0 C 1.0 V Hz  ff 60 C 1.8 V nW  buffer nW  margin mV  least margin at  area um2  flags
===========  ===========  ======  =======  =====  ===============  ================  =========  =========  ===============  ========  ===========
4            2.5          3.365   25       26.1   1.63             65.6              65.2       38         fs, 0 C          1941      swing power
16           2.5          3.365   25       41.6   2.51             56.6              55.1       121        fs, 0 C          2582      swing power
32           2.5          3.365   25       45.1   2.69             53.7              50.9       167        fs, 0 C          3436      power
48           2.5          3.365   25       45.8   2.73             52.6              48.5       199        fs, 0 C          4290      power
64           2.5          3.365   25       45.9   2.73             52.4              47         219        fs, 0 C          5144      power
4            3.3          3.87    32       22.9   1.44             50                49.7       44         fs, 0 C          1983      swing power
16           3.3          3.87    32       39.2   2.38             43.5              42         125        fs, 0 C          2624      swing
32           3.3          3.87    32       43.6   2.61             41.7              38.9       169        fs, 0 C          3478      -
48           3.3          3.87    32       44.7   2.67             41.2              37.1       201        fs, 0 C          4332      -
64           3.3          3.87    32       45     2.68             41.3              36         220        fs, 0 C          5186      -
4            5            4.79    49       18.1   1.15             32.7              32.4       55         fs, 0 C          2072      swing
16           5            4.79    49       34.7   2.13             29                27.5       131        fs, 0 C          2712      swing
32           5            4.79    49       40.5   2.45             28.3              25.5       176        fs, 0 C          3566      -
48           5            4.79    49       42.5   2.55             28.5              24.4       205        fs, 0 C          4421      -
64           5            4.79    49       43.3   2.59             28.9              23.6       223        fs, 0 C          5275      -
4            10           6.835   98       11.1   0.722            16.2              15.9       74         fs, 0 C          2322      swing
16           10           6.835   98       26.1   1.63             15.1              13.6       154        fs, 0 C          2963      -
32           10           6.835   98       33.6   2.07             15.4              12.6       194        fs, 0 C          3817      -
48           10           6.835   98       37     2.25             16.2              12.1       220        fs, 0 C          4671      -
64           10           6.835   98       38.8   2.35             17                11.8       235        fs, 0 C          5526      -
28 (chosen)  17.5         9.1     172      25.2   1.59             9.84              7.37       209        fs, 0 C          3969      -
===========  ===========  ======  =======  =====  ===============  ================  =========  =========  ===============  ========  ===========

The chosen sizes are set beside a schematic transient below (errors in %).

===============  ========  ============  =====  ========  ============  =====
point            model Hz  transient Hz  error  model nW  transient nW  error
===============  ========  ============  =====  ========  ============  =====
ff, 60 C, 1.8 V  315.1     318.6         -1.1   9.838     10.18         -3.3
===============  ========  ============  =====  ========  ============  =====

The failing cases of the design review gave the figures below (model, and a schematic transient of the same sizes, with the buffer trip and the lowest level of the buffer input node in V).

====  =================================================================================================  =========  ===============  ========  ============  ========  ============  ===========  =========  =============  ===========
case  sizes                                                                                              wiring fF  point            model Hz  transient Hz  model nW  transient nW  buffer trip  model low  transient low  model flags
====  =================================================================================================  =========  ===============  ========  ============  ========  ============  ===========  =========  =============  ===========
S1    starve 4x10/0.18, switch P 0.42/1 N 0.42/0.15, buffer P 1x0.42/10 N 2x0.42/10, load 9.06x9.06 um   5          fs, 0 C, 1.8 V   1.32      1.333         12.74     13.49         0.745        0.695      0.718          swing
S2    starve 4x10/0.5, switch P 0.42/1 N 0.42/0.15, buffer P 1x0.42/2.5 N 2x0.42/2.5, load 4.89x4.89 um  5          ff, 60 C, 1.8 V  237.9     240           45.12     46.73         0.714        0.028      0.070          -
S2    starve 4x10/0.5, switch P 0.42/1 N 0.42/0.15, buffer P 1x0.42/2.5 N 2x0.42/2.5, load 4.89x4.89 um  30         ff, 60 C, 1.8 V  174.4     176.2         48.28     49.84         0.714        0.133      0.190          -
S2    starve 4x10/0.5, switch P 0.42/1 N 0.42/0.15, buffer P 1x0.42/2.5 N 2x0.42/2.5, load 4.89x4.89 um  60         ff, 60 C, 1.8 V  132.2     133.7         50.42     52.05         0.714        0.205      0.261          power
====  =================================================================================================  =========  ===============  ========  ============  ========  ============  ===========  =========  =============  ===========
