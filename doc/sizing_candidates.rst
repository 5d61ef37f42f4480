.. written by python3 -m vernal_tick.sizing.candidates (make sizing-candidates); do not edit

The candidates gave the figures below (slowest point and worst margin over the grid).

==============  ==================================================================================================  =====  ==========  ======  =========  =========  ========
candidate       sizes                                                                                               tt Hz  slowest Hz  tt nW   ff hot nW  margin mV  area um2
==============  ==================================================================================================  =====  ==========  ======  =========  =========  ========
start           starve 32x10/0.5, switch P 0.42/1 N 0.42/0.15, buffer P 1x0.42/3.3 N 2x0.42/3.3, load 5.5x5.5 um    38.9   2.35        0.159   36.8       263        3565
buffer 10       starve 32x10/0.5, switch P 0.42/1 N 0.42/0.15, buffer P 1x0.42/10 N 2x0.42/10, load 6.5x6.5 um      34.5   2.12        0.12    15.8       171        3794
buffer 12       starve 32x10/0.5, switch P 0.42/1 N 0.42/0.15, buffer P 1x0.42/12 N 2x0.42/12, load 7.5x7.5 um      31.5   1.94        0.115   13.4       200        3915
buffer 15       starve 32x10/0.5, switch P 0.42/1 N 0.42/0.15, buffer P 1x0.42/15 N 2x0.42/15, load 8.5x8.5 um      28.5   1.77        0.11    11.2       216        4069
40 fingers      starve 40x10/0.5, switch P 0.42/1 N 0.42/0.15, buffer P 1x0.42/15 N 2x0.42/15, load 8.5x8.5 um      30.8   1.9         0.13    11.6       225        4496
28 fingers      starve 28x10/0.5, switch P 0.42/1 N 0.42/0.15, buffer P 1x0.42/15 N 2x0.42/15, load 8.5x8.5 um      27     1.69        0.0999  11         209        3855
switch 0.5      starve 32x10/0.5, switch P 0.42/0.5 N 0.42/0.15, buffer P 1x0.42/15 N 2x0.42/15, load 8.5x8.5 um    32.1   2.07        0.127   13         37         4069
switch 1.5      starve 32x10/0.5, switch P 0.42/1.5 N 0.42/0.15, buffer P 1x0.42/15 N 2x0.42/15, load 8.5x8.5 um    27     1.63        0.102   10.6       290        4071
stacked buffer  starve 32x10/0.5, switch P 0.42/1 N 0.42/0.15, buffer P 2x0.42/9 N 3x0.42/12, load 9.5x9.5 um       25.8   1.62        0.108   9.46       239        4228
high trip       starve 28x10/0.5, switch P 0.42/1 N 0.42/0.15, buffer P 1x0.42/15 N 3x0.42/15, load 10x10 um        22.8   1.44        0.0959  9.18       249        4115
buffer 17       starve 28x10/0.5, switch P 0.42/1 N 0.42/0.15, buffer P 1x0.42/17 N 2x0.42/17, load 9x9 um          25.5   1.6         0.0977  10         210        3948
buffer 18       starve 28x10/0.5, switch P 0.42/1 N 0.42/0.15, buffer P 1x0.42/18 N 2x0.42/18, load 9.25x9.25 um    24.8   1.56        0.0968  9.62       211        3994
29 fingers      starve 29x10/0.5, switch P 0.42/1 N 0.42/0.15, buffer P 1x0.42/18 N 2x0.42/18, load 9.25x9.25 um    25.1   1.58        0.0993  9.68       212        4048
switch N 0.5    starve 28x10/0.5, switch P 0.42/1 N 0.42/0.5, buffer P 1x0.42/17.5 N 2x0.42/17.5, load 9.1x9.1 um   25.2   1.58        0.103   9.89       209        3992
centred         starve 28x10/0.5, switch P 0.42/1 N 0.42/0.15, buffer P 1x0.42/17.5 N 2x0.42/17.5, load 9.1x9.1 um  25.2   1.59        0.0973  9.84       209        3969
==============  ==================================================================================================  =====  ==========  ======  =========  =========  ========
