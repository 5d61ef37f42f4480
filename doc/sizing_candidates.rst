.. written by python3 -m vernal_tick.sizing.candidates (make sizing-candidates); do not edit

Table of make sizing-candidates, the run of commit e264417.

The candidates gave the figures below (slowest point and worst margin over the grid).

==============  ==================================================================================================  =====  ==========  ======  =========  =========  ========
candidate       sizes                                                                                               tt Hz  slowest Hz  tt nW   ff hot nW  margin mV  area um2
==============  ==================================================================================================  =====  ==========  ======  =========  =========  ========
start           starve 32x10/0.5, switch P 0.42/1 N 0.42/0.15, buffer P 1x0.42/3.3 N 2x0.42/3.3, load 5.5x5.5 um    30.2   1.87        0.162   38.7       213        3340
buffer 10       starve 32x10/0.5, switch P 0.42/1 N 0.42/0.15, buffer P 1x0.42/10 N 2x0.42/10, load 6.5x6.5 um      27.5   1.71        0.12    16         146        3505
buffer 12       starve 32x10/0.5, switch P 0.42/1 N 0.42/0.15, buffer P 1x0.42/12 N 2x0.42/12, load 7.5x7.5 um      25.5   1.6         0.115   13.5       170        3554
buffer 15       starve 32x10/0.5, switch P 0.42/1 N 0.42/0.15, buffer P 1x0.42/15 N 2x0.42/15, load 8.5x8.5 um      23.5   1.48        0.11    11.3       184        3628
40 fingers      starve 40x10/0.5, switch P 0.42/1 N 0.42/0.15, buffer P 1x0.42/15 N 2x0.42/15, load 8.5x8.5 um      25.5   1.59        0.13    11.7       199        4055
28 fingers      starve 28x10/0.5, switch P 0.42/1 N 0.42/0.15, buffer P 1x0.42/15 N 2x0.42/15, load 8.5x8.5 um      22.3   1.41        0.1     11.2       174        3414
switch 0.5      starve 32x10/0.5, switch P 0.42/0.5 N 0.42/0.15, buffer P 1x0.42/15 N 2x0.42/15, load 8.5x8.5 um    26.5   1.73        0.128   13.2       10         3628
switch 1.5      starve 32x10/0.5, switch P 0.42/1.5 N 0.42/0.15, buffer P 1x0.42/15 N 2x0.42/15, load 8.5x8.5 um    22.3   1.37        0.102   10.7       279        3630
stacked buffer  starve 32x10/0.5, switch P 0.42/1 N 0.42/0.15, buffer P 2x0.42/9 N 3x0.42/12, load 9.5x9.5 um       21.6   1.37        0.108   9.6        205        3699
high trip       starve 28x10/0.5, switch P 0.42/1 N 0.42/0.15, buffer P 1x0.42/15 N 3x0.42/15, load 10x10 um        19.4   1.23        0.0962  9.34       213        3539
buffer 17       starve 28x10/0.5, switch P 0.42/1 N 0.42/0.15, buffer P 1x0.42/17 N 2x0.42/17, load 9x9 um          21.3   1.35        0.0979  10.2       176        3464
buffer 18       starve 28x10/0.5, switch P 0.42/1 N 0.42/0.15, buffer P 1x0.42/18 N 2x0.42/18, load 9.25x9.25 um    20.8   1.32        0.097   9.76       178        3488
29 fingers      starve 29x10/0.5, switch P 0.42/1 N 0.42/0.15, buffer P 1x0.42/18 N 2x0.42/18, load 9.25x9.25 um    21     1.33        0.0995  9.81       179        3542
switch N 0.5    starve 28x10/0.5, switch P 0.42/1 N 0.42/0.5, buffer P 1x0.42/17.5 N 2x0.42/17.5, load 9.1x9.1 um   21     1.33        0.103   10         175        3500
centred         starve 28x10/0.5, switch P 0.42/1 N 0.42/0.15, buffer P 1x0.42/17.5 N 2x0.42/17.5, load 9.1x9.1 um  21.1   1.34        0.0974  9.97       175        3476
==============  ==================================================================================================  =====  ==========  ======  =========  =========  ========
