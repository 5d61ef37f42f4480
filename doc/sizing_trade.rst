.. written by python3 -m vernal_tick.sizing.trade (make sizing-trade); do not edit

Tables of make sizing-trade, the run of commit af2d476.

The trade gave the figures below (power and margin from the model, margin the least over the 15 points at 1.8 V, flags over all 17 points).

===========  ===========  ======  =======  =====  ===============  ================  =========  =========  ===============  ========  ===========
fingers      buffer L um  MIM um  load fF  tt Hz  fs 0 C 1.0 V Hz  ff 60 C 1.8 V nW  buffer nW  margin mV  least margin at  area um2  flags
===========  ===========  ======  =======  =====  ===============  ================  =========  =========  ===============  ========  ===========
4            2.5          3.365   25       15.3   0.975            73.7              73.3       -62        fs, 0 C          1826      swing power
16           2.5          3.365   25       29.1   1.81             59.5              58.1       69         fs, 0 C          2466      swing power
32           2.5          3.365   25       33.8   2.07             54.8              52         141        fs, 0 C          3321      swing power
48           2.5          3.365   25       35.4   2.16             53.1              49.1       184        fs, 0 C          4175      power
64           2.5          3.365   25       36.1   2.19             52.5              47.2       210        fs, 0 C          5029      power
4            3.3          3.87    32       14.1   0.903            55.9              55.5       -51        fs, 0 C          1845      swing power
16           3.3          3.87    32       27.9   1.74             45.7              44.2       73         fs, 0 C          2486      swing
32           3.3          3.87    32       33     2.02             42.5              39.7       142        fs, 0 C          3340      swing
48           3.3          3.87    32       34.7   2.12             41.6              37.5       185        fs, 0 C          4194      -
64           3.3          3.87    32       35.5   2.16             41.4              36.1       210        fs, 0 C          5049      -
4            5            4.79    49       12.1   0.779            36.2              35.8       -31        fs, 0 C          1887      swing
16           5            4.79    49       25.6   1.6              30.3              28.9       83         fs, 0 C          2528      swing
32           5            4.79    49       31.2   1.92             28.8              26         147        fs, 0 C          3382      swing
48           5            4.79    49       33.4   2.05             28.7              24.6       188        fs, 0 C          4236      -
64           5            4.79    49       34.4   2.1              29                23.7       212        fs, 0 C          5090      -
4            10           6.835   98       8.55   0.555            17.5              17.1       -0         fs, 0 C          2010      swing
16           10           6.835   98       20.5   1.3              15.6              14.1       108        fs, 0 C          2651      swing
32           10           6.835   98       26.9   1.68             15.7              12.9       164        fs, 0 C          3505      -
48           10           6.835   98       29.9   1.85             16.3              12.2       200        fs, 0 C          4359      -
64           10           6.835   98       31.5   1.94             17                11.8       222        fs, 0 C          5213      -
28 (chosen)  17.5         9.1     172      21.1   1.34             9.97              7.51       175        fs, 0 C          3476      -
===========  ===========  ======  =======  =====  ===============  ================  =========  =========  ===============  ========  ===========

The chosen sizes are set beside a schematic transient below (errors in %).

===============  ========  ============  =====  ========  ============  =====
point            model Hz  transient Hz  error  model nW  transient nW  error
===============  ========  ============  =====  ========  ============  =====
ff, 60 C, 1.8 V  260.3     263.2         -1.1   9.971     10.3          -3.2
===============  ========  ============  =====  ========  ============  =====

The failing cases of the design review gave the figures below (model, and a schematic transient of the same sizes, with the buffer trip and the lowest level of the buffer input node in V, over the counted periods or, where OUT stopped, over the second half of the run).

====  =================================================================================================  ==============  ===============  ========  ====================  ========  ====================  ===========  =========  =============  ===========
case  sizes                                                                                              ring wiring fF  point            model Hz  transient Hz          model nW  transient nW          buffer trip  model low  transient low  model flags
====  =================================================================================================  ==============  ===============  ========  ====================  ========  ====================  ===========  =========  =============  ===========
S1    starve 4x10/0.18, switch P 0.42/1 N 0.42/0.15, buffer P 1x0.42/10 N 2x0.42/10, load 9.06x9.06 um   37.8            fs, 0 C, 1.8 V   1.095     OUT stopped (1 rise)  7.469     OUT stopped (1 rise)  0.745        0.765      0.784          swing
S2    starve 4x10/0.5, switch P 0.42/1 N 0.42/0.15, buffer P 1x0.42/2.5 N 2x0.42/2.5, load 4.89x4.89 um  37.8            ff, 60 C, 1.8 V  155.5     157.2                 57.4      59.52                 0.714        0.332      0.381          power
====  =================================================================================================  ==============  ===============  ========  ====================  ========  ====================  ===========  =========  =============  ===========
