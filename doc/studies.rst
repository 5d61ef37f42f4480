.. written by python3 -m vernal_tick.studies (make study); do not edit

Studies of wake_osc and its rivals
==================================

Each rival changes one thing in ``wake_osc`` and is drawn by the same block
code, so that the comparisons of *Starved picowatt oscillator for remote
sensor wake-up timer* (J.A. Kitchener and B.J. Phillips, Electronics Letters,
2012), the Letter below, can be run in this kit. The study's ``wake_osc``
figures at tt, 27 C, 1.2 V lie within 2 % of the signoff run of commit 74fede1
(freq_tt 20.97 against 20.97; power_tt 0.1008 against 0.1008).

1. Osc A against Osc B
----------------------

Osc B is the Osc A ring with the starved NMOS of every stage moved to the VSS
side of the switching NMOS, with the same devices, MIM loads and long buffer
(``wake_osc_b``). When the switching NMOS turns on, the output shares its
charge with the foot node, which carries the starved device's drain, so each
fall starts with a step. Both blocks were run at tt, 27 C, from 1.0 V to 1.8 V
on their extracted netlists, make study, the run of commit 74fede1, one
signoff sim call a supply.

1.1 Figures at OUT
~~~~~~~~~~~~~~~~~~

The table below gives the tran bench's frequency, total power and energy per
cycle at OUT (Hz, nW, pJ). A step where OUT does not swing from under 10 % to
over 90 % of VDD is marked no full swing, and one where neither OUT nor the
ring node runs is marked no oscillation.

=====  ========  ========  ========  =============  ========  ========
VDD    Osc A Hz  Osc A nW  Osc A pJ  Osc B Hz       Osc B nW  Osc B pJ
=====  ========  ========  ========  =============  ========  ========
1.0 V  20.46     0.05284   2.582     no full swing
1.1 V  20.69     0.07204   3.482     no full swing
1.2 V  20.97     0.1008    4.806     no full swing
1.3 V  21.27     0.1538    7.23      no full swing
1.4 V  21.59     0.2719    12.59     no full swing
1.5 V  21.98     0.5566    25.33     no full swing
1.6 V  22.44     1.225     54.58     no full swing
1.7 V  22.92     2.645     115.4     no full swing
1.8 V  23.41     5.337     228       no full swing
=====  ========  ========  ========  =============  ========  ========

1.2 Figures at the ring
~~~~~~~~~~~~~~~~~~~~~~~

The ring bench reads each ring at the buffer input node (``ring``) in the
table below: its frequency counted at the node's own mid-level, the block's
total power over those periods, the energy per cycle, and the node's lowest
and highest levels (Hz, nW, pJ, V).

=====  =====  =======  =====  =====  ======  =====  ======  ======  =====  ======
VDD    A Hz   A nW     A pJ   A low  A high  B Hz   B nW    B pJ    B low  B high
=====  =====  =======  =====  =====  ======  =====  ======  ======  =====  ======
1.0 V  20.46  0.05284  2.582  0.000  1.000   144.8  0.1118  0.7721  0.345  0.999
1.1 V  20.69  0.07205  3.482  0.000  1.100   151.6  0.1264  0.8337  0.447  1.100
1.2 V  20.97  0.1008   4.806  0.000  1.200   157.6  0.1411  0.8957  0.551  1.200
1.3 V  21.27  0.1538   7.23   0.000  1.300   163    0.1566  0.9606  0.653  1.300
1.4 V  21.59  0.2719   12.59  0.002  1.400   167.8  0.1727  1.029   0.752  1.400
1.5 V  21.98  0.5566   25.33  0.016  1.500   172.1  0.1894  1.1     0.851  1.500
1.6 V  22.44  1.225    54.58  0.086  1.600   176    0.2068  1.175   0.950  1.600
1.7 V  22.92  2.645    115.4  0.189  1.700   179.5  0.2249  1.253   1.047  1.700
1.8 V  23.41  5.337    228    0.295  1.800   182.6  0.2436  1.334   1.145  1.800
=====  =====  =======  =====  =====  ======  =====  ======  ======  =====  ======

Osc A's OUT follows its ring, so its two benches read the same periods over
different windows. Their frequency and power agree within 0.008 % at every
supply (the largest difference in power at 1.8 V).

1.3 Comparison with the Letter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The Letter (section Oscillator, Figs. 3 and 4) reports that Osc B saves power
under some load conditions and that Osc A oscillates more slowly under the
same conditions. Both blocks here drive the same long buffer and 10 fF. OUT
gives full swing at every supply run (1.0 V to 1.8 V) with Osc A and at none
of the supplies run with Osc B. Osc B's ring runs 7.07 times (1.0 V) to 7.84
times (1.6 V) as fast as Osc A's, so Osc A oscillates more slowly, as the
Letter reports. At every supply run (1.0 V to 1.8 V) Osc B's buffer input
falls no lower than 0.345 V (1.0 V) to 1.145 V (1.8 V), and the tran bench
finds no full swing at OUT, so the block gives no clock. The block then draws
less than Osc A at 1.4 V to 1.8 V (section 1.2), because its buffer input
stays near VDD, where the buffer draws little through-current. That is no
saving, since the block gives no clock there. No supply gives full swing with
both blocks, so the Letter's saving for Osc B cannot be read at OUT in this
kit.

.. figure:: studies_supply.png

   Frequency and total power against supply at tt, 27 C, at OUT where it gives full swing (solid) and at the ring node (dashed).

2. With and without the wide PMOS
---------------------------------

The header-less rival drops the always-on 2/0.15 um PMOS from every stage and
puts the switching PMOS's source at VDD, with every other size unchanged
(``wake_osc_noheader``). Both blocks were run at tt, 27 C, from 1.0 V to 1.8 V
on their extracted netlists, make study, the run of commit 74fede1, one
signoff sim call a supply.

2.1 Figures at OUT
~~~~~~~~~~~~~~~~~~

The table below sets ``wake_osc`` beside the header-less rival (Hz, nW), with
the frequency difference and the power saved by the header in percent of the
rival's power.

=====  =======  =======  ==========  ==========  ===========  ========
VDD    with Hz  with nW  without Hz  without nW  freq diff %  saving %
=====  =======  =======  ==========  ==========  ===========  ========
1.0 V  20.46    0.05284  20.48       0.05285     -0.076       0.009
1.1 V  20.69    0.07204  20.7        0.07205     -0.075       0.006
1.2 V  20.97    0.1008   20.98       0.1008      -0.075       -0.003
1.3 V  21.27    0.1538   21.28       0.1538      -0.073       -0.003
1.4 V  21.59    0.2719   21.61       0.2719      -0.073       0.006
1.5 V  21.98    0.5566   21.99       0.5566      -0.073       0.005
1.6 V  22.44    1.225    22.46       1.225       -0.085       0.000
1.7 V  22.92    2.645    22.94       2.645       -0.073       -0.003
1.8 V  23.41    5.337    23.43       5.337       -0.068       0.010
=====  =======  =======  ==========  ==========  ===========  ========

2.2 Comparison with the Letter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The Letter (section Oscillator) reports that the wide always-on PMOS reduced
power by 20 %. Here the header saves -0.003 % (1.7 V) to 0.010 % (1.8 V) of
the power, so the Letter's saving is not reproduced by this pair.

2.3 Header width
~~~~~~~~~~~~~~~~

The extracted pair differs by less than 2 % in frequency and power at every
supply, so the header width was swept on the schematic of ``wake_osc`` (none,
then 0.42 um to 8 um at 0.15 um) at tt, 27 C, make study, the run of commit
74fede1, one signoff sim call a width and supply. Without a header the
header-less rival's own schematic was run.

The table below gives frequency, total power and the power saved against no
header, in percent, at each width (Hz, nW).

=======  ========  ========  ========  ========  ========  ========
header   1.2 V Hz  1.2 V nW  saving %  1.8 V Hz  1.8 V nW  saving %
=======  ========  ========  ========  ========  ========  ========
none     25.65     0.09975   0.000     28.83     5.137     0.000
0.42 um  25.65     0.09975   0.003     28.83     5.138     -0.001
1 um     25.65     0.09975   0.003     28.83     5.137     0.003
2 um     25.65     0.09975   0.003     28.83     5.138     -0.002
4 um     25.65     0.09975   0.001     28.83     5.138     -0.001
8 um     25.65     0.09975   -0.001    28.83     5.137     0.002
=======  ========  ========  ========  ========  ========  ========

The largest saving of the sweep is 0.003 % (1 um at 1.8 V), so no width run
gives the Letter's 20 %. The 0.42/1 um switching PMOS in series with the
header is far weaker than any header width run, so the header barely moves the
current that a stage draws. The Letter's figure rests on its own process (0.35
um) and sizes, which its text does not give, and is not reproduced by this
ring in this kit.

3. Long buffer against Schmitt trigger
--------------------------------------

``wake_osc_schmitt`` drives a six-transistor Schmitt trigger
(``schmitt_buffer``) from the Osc A ring of ``wake_osc`` in place of the long
buffer, with every other device and load unchanged. Its sizes and the reasons
for them are given in ``doc/schmitt_buffer.rst``. Each tran bench also counts
the ring's periods at the buffer input node over the window of its OUT
figures, and prints the least and greatest count of OUT rises in one ring
period. A point where that is not exactly one is printed as extra edges with
its power, and never as a frequency.

3.1 Figures of the cell
~~~~~~~~~~~~~~~~~~~~~~~

The trip points of ``schmitt_buffer`` come from an up and a down DC sweep of
IN in 1 mV steps on its extracted netlist at tt, 27 C, with OUT unloaded, make
study, the run of commit 74fede1, on the netlists of ``signoff extract``. The
upper trip is read where OUT falls through VDD/2 on the rising sweep and the
lower trip where OUT rises through VDD/2 on the falling sweep. The table below
gives both trips (V) and the hysteresis (mV and percent of VDD). The long
buffer, swept the same way as a check of the method, reads no hysteresis at
any of these supplies.

=====  =====  =====  ==========  ========
VDD    upper  lower  hysteresis  % of VDD
=====  =====  =====  ==========  ========
1.0 V  0.510  0.328  183         18
1.2 V  0.629  0.402  228         19
1.8 V  0.928  0.656  273         15
=====  =====  =====  ==========  ========

The gate capacitance that the ring sees is read the same way for both cells on
their extracted netlists at tt, 27 C, 1.2 V. IN ramps from 0 V to VDD in 1 ms
and back, with 10 fF on OUT, and the charge drawn through IN over each ramp is
divided by VDD. The hand figure sums Cox W L (VDD - Vt)/VDD over the gates on
IN, their overlap, and the wiring capacitance of IN in the extracted netlist.
It leaves out the charge below threshold, so it reads low. The table below
gives the ramps, their mean and the hand figure (fF), with the gate area on IN
(um2).

==================  ======  =======  =====  =========  =====  =========
cell                rising  falling  mean   gate area  hand   hand/mean
==================  ======  =======  =====  =========  =====  =========
``schmitt_buffer``  125.7   125.1    125.4  19.32      103.5  0.83
``long_buffer``     131.6   131.0    131.3  22.05      107.5  0.82
==================  ======  =======  =====  =========  =====  =========

The Schmitt trigger presents 95.5 % of the long buffer's gate capacitance to
the ring, so at most the long buffer's, and the ring's MIM loads keep their
margin over the buffer gate.

3.2 Figures over supply
~~~~~~~~~~~~~~~~~~~~~~~

Both blocks were run at tt, 27 C, from 1.0 V to 1.8 V on their extracted
netlists, make study, the run of commit 74fede1, one signoff sim call a
supply. The table below gives the frequency, total power and energy per cycle
at OUT (Hz, nW, pJ), the OUT rises per ring period, and the power that the
long buffer saves against the Schmitt trigger in percent of the Schmitt
trigger's power.

=====  =======  =======  =======  ==========  ==========  ==========  ==========  =============  ========
VDD    long Hz  long nW  long pJ  long edges  Schmitt Hz  Schmitt nW  Schmitt pJ  Schmitt edges  saving %
=====  =======  =======  =======  ==========  ==========  ==========  ==========  =============  ========
1.0 V  20.46    0.05284  2.582    1           20.6        0.06239     3.029       1              15.3
1.1 V  20.69    0.07204  3.482    1           20.83       0.0932      4.475       1              22.7
1.2 V  20.97    0.1008   4.806    1           21.11       0.1561      7.399       1              35.5
1.3 V  21.27    0.1538   7.23     1           21.41       0.2748      12.83       1              44.0
1.4 V  21.59    0.2719   12.59    1           21.74       0.5262      24.2        1              48.3
1.5 V  21.98    0.5566   25.33    1           22.14       1.061       47.95       1              47.6
1.6 V  22.44    1.225    54.58    1           22.61       2.171       96.04       1              43.6
1.7 V  22.92    2.645    115.4    1           23.09       4.318       187         1              38.7
1.8 V  23.41    5.337    228      1           23.58       8.121       344.4       1              34.3
=====  =======  =======  =======  ==========  ==========  ==========  ==========  =============  ========

3.3 Figures at the ring
~~~~~~~~~~~~~~~~~~~~~~~

The ring bench reads the buffer input node of each block in the table below:
the ring frequency at the node's own mid-level and the node's lowest and
highest levels (Hz, V). A buffer that kicks its input through its gate
capacitance as OUT switches would lift the highest level above VDD.

=====  =======  ========  =========  ==========  ===========  ============
VDD    long Hz  long low  long high  Schmitt Hz  Schmitt low  Schmitt high
=====  =======  ========  =========  ==========  ===========  ============
1.0 V  20.46    0.000     1.000      20.6        0.000        1.000
1.1 V  20.69    0.000     1.100      20.82       0.000        1.100
1.2 V  20.97    0.000     1.200      21.11       0.000        1.200
1.3 V  21.27    0.000     1.300      21.41       0.000        1.300
1.4 V  21.59    0.002     1.400      21.74       0.002        1.400
1.5 V  21.98    0.016     1.500      22.14       0.013        1.500
1.6 V  22.44    0.086     1.600      22.61       0.076        1.600
1.7 V  22.92    0.189     1.700      23.09       0.177        1.700
1.8 V  23.41    0.295     1.800      23.58       0.281        1.800
=====  =======  ========  =========  ==========  ===========  ============

3.4 Operating range
~~~~~~~~~~~~~~~~~~~

Both blocks were run at the 20 corner points of the specification's vol, voh
and startup rows on their extracted netlists, make study, the run of commit
74fede1, one signoff sim call a point. The table below gives the start-up time
in steady periods, whether OUT swings from at most 10 % to at least 90 % of
VDD, the OUT rises per ring period and the total power (nW). A point where the
tran bench printed no figure is marked no oscillation.

===============  ==========  ==========  ==========  ========  =============  =============  =============  ==========
point            long start  long swing  long edges  long nW   Schmitt start  Schmitt swing  Schmitt edges  Schmitt nW
===============  ==========  ==========  ==========  ========  =============  =============  =============  ==========
tt, 0 C, 1.0 V   1.038       yes         1           0.007397  0.8866         yes            1              0.01219
tt, 0 C, 1.8 V   0.9622      yes         1           4.183     0.971          yes            1              6.946
tt, 60 C, 1.0 V  1.028       yes         1           0.3885    1.057          yes            1              0.423
tt, 60 C, 1.8 V  0.9578      yes         1           7.938     0.9583         yes            1              10.91
ss, 0 C, 1.0 V   0.8708      yes         1           0.004358  0.8846         yes            1              0.008057
ss, 0 C, 1.8 V   1.009       yes         1           3.633     1.024          yes            1              6.18
ss, 60 C, 1.0 V  1.029       yes         1           0.2453    1.057          yes            1              0.269
ss, 60 C, 1.8 V  0.9546      yes         1           6.001     0.9579         yes            1              8.45
ff, 0 C, 1.0 V   0.8597      yes         1           0.0123    0.8744         yes            1              0.01857
ff, 0 C, 1.8 V   0.9989      yes         1           4.957     1.006          yes            1              8.035
ff, 60 C, 1.0 V  1.027       yes         1           0.5996    1.056          yes            1              0.6502
ff, 60 C, 1.8 V  0.9557      yes         1           10.49     0.9551         yes            1              14.09
sf, 0 C, 1.0 V   1.02        yes         1           0.01443   1.039          yes            1              0.0203
sf, 0 C, 1.8 V   0.9906      yes         1           3.27      0.9989         yes            1              5.447
sf, 60 C, 1.0 V  1.024       yes         1           0.654     1.054          yes            1              0.7119
sf, 60 C, 1.8 V  0.9366      yes         1           8.09      0.9395         yes            1              10.68
fs, 0 C, 1.0 V   0.8533      yes         1           0.004144  0.8659         yes            1              0.008472
fs, 0 C, 1.8 V   0.9627      yes         1           5.823     0.971          yes            1              9.753
fs, 60 C, 1.0 V  1.01        yes         1           0.2399    1.039          yes            1              0.2625
fs, 60 C, 1.8 V  0.913       yes         1           9.263     0.9349         yes            1              13.08
===============  ==========  ==========  ==========  ========  =============  =============  =============  ==========

3.5 Extra edges and the integration method
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan's review saw extra OUT rises with a Schmitt trigger of 0.42/5 um
input and feedback devices on this ring (``doc/design_review.rst``, T3). That
cell was put in place of ``schmitt_buffer`` and run in the Schmitt rival's
tran bench on the schematic, make study, the run of commit 74fede1, on the
schematic, once as committed with Gear integration and once with the bench's
``.option method=gear`` line removed, so that ngspice integrates by its
default trapezoidal rule. Both runs cap the step at 1/2000 of the period.

The table below gives the frequency (Hz) and total power (nW) at OUT and the
OUT rises per ring period with each method. A run that printed no figures is
marked no figures.

===============  =======  =======  ==========  ==========  =======  ==========
point            Gear Hz  Gear nW  Gear edges  trap Hz     trap nW  trap edges
===============  =======  =======  ==========  ==========  =======  ==========
fs, 0 C, 1.0 V   1.694    0.04697  1           1.693       0.03767  1
tt, 27 C, 1.2 V  27.15    0.9778   1           27.15       0.965    1
fs, 0 C, 1.8 V   2.073    58.37    1           no figures
ff, 60 C, 1.8 V  345.5    66.37    1           345.5       66.38    1
===============  =======  =======  ==========  ==========  =======  ==========

With Gear integration the cell gives one OUT rise per ring period at 4 of 4
points. With the trapezoidal rule the cell gives one OUT rise per ring period
at 3 of 4 points, and no figures at fs, 0 C, 1.8 V. Where both printed, the
power read with the trapezoidal rule differs from Gear's by up to 1.25 times
(fs, 0 C, 1.0 V). The review's extra rises are not reproduced by this bench
with Gear integration, with which every bench of the project runs. The edges
rows hold every block to one rise per period in each run all the same.

3.6 Comparison with the Letter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The Letter (section Shaping load, Fig. 5) reports that its long inverters used
49 % less total power than a Schmitt trigger on average, and that they had the
wider operating range. Here the long buffer saves 36.7 % on average over every
supply run (1.0 V to 1.8 V) at tt, 27 C, from 15.3 % (1.0 V) to 48.3 % (1.4
V). The long buffer keeps the lower power, as in the Letter, but saves less
than the Letter's 49 %. At the 20 corner points, the long buffer starts within
3 periods with full swing and one OUT rise per ring period at 20, and the
Schmitt trigger at 20. Neither has the wider operating range over these
points, which differs from the Letter. Where both work (20 points), the long
buffer draws less at every one.
