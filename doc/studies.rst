.. written by python3 -m vernal_tick.studies (make study); do not edit

Studies of wake_osc and its rivals
==================================

Each rival changes one thing in ``wake_osc`` and is drawn by the same block
code, so that the comparisons of *Starved picowatt oscillator for remote
sensor wake-up timer* (J.A. Kitchener and B.J. Phillips, Electronics Letters,
2012), the Letter below, can be run in this kit. The study's ``wake_osc``
figures at tt, 27 C, 1.2 V lie within 2 % of the signoff run of commit 976f87f
(freq_tt 20.97 against 20.97; power_tt 0.1008 against 0.1008).

1. Osc A against Osc B
----------------------

Osc B is the Osc A ring with the starved NMOS of every stage moved to the VSS
side of the switching NMOS, with the same devices, MIM loads and long buffer
(``wake_osc_b``). When the switching NMOS turns on, the output shares its
charge with the foot node, which carries the starved device's drain, so each
fall starts with a step. Both blocks were run at tt, 27 C, from 1.0 V to 1.8 V
on their extracted netlists, make study, the run of commit 976f87f, one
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
1.1 V  20.69     0.07205   3.483     no full swing
1.2 V  20.97     0.1008    4.806     no full swing
1.3 V  21.27     0.1538    7.231     no full swing
1.4 V  21.59     0.2719    12.59     no full swing
1.5 V  21.98     0.5566    25.33     no full swing
1.6 V  22.44     1.225     54.58     no full swing
1.7 V  22.92     2.645     115.4     no full swing
1.8 V  23.41     5.336     228       no full swing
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
1.0 V  20.46  0.05285  2.583  0.000  1.000   144.8  0.1118  0.7721  0.345  0.999
1.1 V  20.69  0.07205  3.483  0.000  1.100   151.6  0.1264  0.8337  0.447  1.100
1.2 V  20.97  0.1008   4.806  0.000  1.200   157.6  0.1411  0.8957  0.551  1.200
1.3 V  21.27  0.1537   7.229  0.000  1.300   163    0.1566  0.9606  0.653  1.300
1.4 V  21.59  0.272    12.6   0.002  1.400   167.8  0.1727  1.029   0.752  1.400
1.5 V  21.98  0.5566   25.33  0.016  1.500   172.1  0.1894  1.1     0.851  1.500
1.6 V  22.44  1.225    54.58  0.086  1.600   176    0.2068  1.175   0.950  1.600
1.7 V  22.92  2.645    115.4  0.189  1.700   179.5  0.2249  1.253   1.047  1.700
1.8 V  23.41  5.337    228    0.295  1.800   182.6  0.2436  1.334   1.145  1.800
=====  =====  =======  =====  =====  ======  =====  ======  ======  =====  ======

Osc A's OUT follows its ring, so its two benches read the same periods over
different windows. Their frequency and power agree within 0.019 % at every
supply (the largest difference in power at 1.3 V).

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
on their extracted netlists, make study, the run of commit 976f87f, one
signoff sim call a supply.

2.1 Figures at OUT
~~~~~~~~~~~~~~~~~~

The table below sets ``wake_osc`` beside the header-less rival (Hz, nW), with
the frequency difference and the power saved by the header in percent of the
rival's power.

=====  =======  =======  ==========  ==========  ===========  ========
VDD    with Hz  with nW  without Hz  without nW  freq diff %  saving %
=====  =======  =======  ==========  ==========  ===========  ========
1.0 V  20.46    0.05284  20.48       0.05285     -0.078       0.013
1.1 V  20.69    0.07205  20.7        0.07205     -0.073       0.003
1.2 V  20.97    0.1008   20.98       0.1008      -0.072       -0.005
1.3 V  21.27    0.1538   21.28       0.1538      -0.071       -0.015
1.4 V  21.59    0.2719   21.61       0.2719      -0.082       -0.008
1.5 V  21.98    0.5566   21.99       0.5567      -0.077       0.004
1.6 V  22.44    1.225    22.46       1.225       -0.076       -0.008
1.7 V  22.92    2.645    22.94       2.645       -0.085       0.008
1.8 V  23.41    5.336    23.43       5.337       -0.086       0.016
=====  =======  =======  ==========  ==========  ===========  ========

2.2 Comparison with the Letter
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The Letter (section Oscillator) reports that the wide always-on PMOS reduced
power by 20 %. Here the header saves -0.015 % (1.3 V) to 0.016 % (1.8 V) of
the power, so the Letter's saving is not reproduced by this pair.

2.3 Header width
~~~~~~~~~~~~~~~~

The extracted pair differs by less than 2 % in frequency and power at every
supply, so the header width was swept on the schematic of ``wake_osc`` (none,
then 0.42 um to 8 um at 0.15 um) at tt, 27 C, make study, the run of commit
976f87f, one signoff sim call a width and supply. Without a header the
header-less rival's own schematic was run.

The table below gives frequency, total power and the power saved against no
header, in percent, at each width (Hz, nW).

=======  ========  ========  ========  ========  ========  ========
header   1.2 V Hz  1.2 V nW  saving %  1.8 V Hz  1.8 V nW  saving %
=======  ========  ========  ========  ========  ========  ========
none     25.65     0.09975   0.000     28.83     5.137     0.000
0.42 um  25.65     0.09975   0.003     28.83     5.137     0.000
1 um     25.65     0.09975   0.000     28.83     5.137     0.002
2 um     25.65     0.09975   0.000     28.83     5.138     -0.002
4 um     25.65     0.09975   0.000     28.83     5.137     0.000
8 um     25.65     0.09975   0.000     28.83     5.138     -0.004
=======  ========  ========  ========  ========  ========  ========

The largest saving of the sweep is 0.003 % (0.42 um at 1.2 V), so no width run
gives the Letter's 20 %. The 0.42/1 um switching PMOS in series with the
header is far weaker than any header width run, so the header barely moves the
current that a stage draws. The Letter's figure rests on its own process (0.35
um) and sizes, which its text does not give, and is not reproduced by this
ring in this kit.
