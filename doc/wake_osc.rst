..
   ===========================================================================
   wake_osc.rst  Osc A wake-up oscillator block
   ===========================================================================

==================
wake_osc datasheet
==================

``wake_osc`` is a five-stage ring of starved inverters (Osc A) followed by a
static buffer with long devices. It runs straight from a 1.0 V to 1.8 V cell
and draws about 0.1 nW at tt, 27 C, 1.2 V. Each ring node falls through the
off-current of its stage's starved NMOS and rises through its switching PMOS,
so the period is about five slow falls. Four ring nodes carry a MIM load, and
the node that drives the buffer carries none, so it is the lightest node of
the ring and swings furthest. The sizes are those of ``doc/sizing.rst``.

1. Ports
========

The block has the ports below, labelled on metal3 at its edges.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - cell supply, 1.0 V to 1.8 V, south edge
   * - VSS
     - supply
     - ground and substrate, south edge
   * - OUT
     - output
     - buffered oscillator output, full swing with slow edges, north edge.
       Not to clock a standard-cell flop directly (section 3).

2. Layout
=========

The layout is built from the project's cells alone by ``make layouts``. The
five ``osc_a_stage`` cells are stacked from the south about 1.3 um apart,
each with its ring and port columns on its east side. A ``mim_tile`` lies
over the starved NMOS of each of stages 1 to 4, and its top plate is strapped
on metal4 to the output of the stage below it. Its bottom plate is strapped
to VSS. Each stage output steps on metal3 to the next stage's input in the
gap above its stage, and the output of stage 5 returns to stage 1 on metal4
along the east side. The stages' VDD and VSS columns are joined into two
metal3 rails from end to end. The buffer sits above the ring, with its input
and supplies reached by metal4 jogs, and OUT leaves it northwards.

The cells of the block and their areas (signoff run of commit 4629da5) are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - Cell
     - Area (um2)
     - Contents
   * - ``osc_a_stage``
     - 401.1
     - header, switching PMOS, starved NMOS 28 x 10/0.5, switching NMOS
   * - ``long_buffer``
     - 496.4
     - PMOS 0.42/17.5, NMOS column of two 0.42/17.5, with dummies
   * - ``mim_tile``
     - 104.1
     - ``cap_mim_m3_1`` 9.1 x 9.1 um, about 172 fF
   * - ``osc_a``
     - 2328.6
     - five stages and four tiles
   * - ``wake_osc``
     - 3710.8
     - ``osc_a`` and ``long_buffer``, 40.1 x 92.5 um

Every cell is clean in Magic's and KLayout's DRC, matches its schematic in
LVS and is extracted by signoff. The NMOS devices of each cell sit inside a
p-tap ring and its PMOS devices inside an n-tap ring, which the layout check
of section 5 reads back from the GDS. The block adds no ring of its own. A
plain label ``ring`` on the metal4 jog from the ring's output to the buffer
input names the node that the benches probe, so that an extraction that LVS
cannot match to the schematic still carries it (``doc/design_review.rst``,
U1).

3. Tran bench
=============

``benches/tran.sp`` is written from the testbench ``xschem/tran_tb.sch`` by
``xschem/bench.sh``. VDD ramps from 0 V to its corner value in 100 us, every
node starts at 0 V (``uic``) and no source kicks the ring. OUT drives a
10 fF load. ngspice runs one thread with ``gmin=1e-18`` and integrates with
Gear's method. With the trapezoidal rule and a step of 1/2000 of the period,
OUT rang from step to step on its first rise at ff, 0 C, 1.8 V, where the
buffer's gain is about 780, and the ringing crossed VDD/2 twice more. Eight
periods were then counted where seven had passed (``doc/sizing.rst``
section 7).

OUT's edges are slow, because the buffer follows the slow fall of its input,
and on the exploratory schematic deck OUT rose in 0.22 ms at tt, 27 C, 1.2 V
(``doc/design_review.rst`` section 2, case 1). A ``sky130_fd_sc_hd`` toggle
flop clocked by OUT directly fails to count once per period, because it can
toggle on a falling edge of OUT or twice on a rising one (a ``dfrtp_1``
toggle flop counted twice on a 0.22 ms clock ramp, review finding S4), so a
counter needs the edge-restoring stage of the timer tile, which is not built
(the ``vernal_tick:release:timer_tile`` row of ``signoff/pending``).

3.1 Probes and the counted run
------------------------------

The stop time follows a count of periods. A probe run finds the period from
the last two of three rises of OUT after start-up. Each probe runs from
zero to a span past the end of the ramp and caps its step at 1/2000 of its
whole length. The first span is 150 us, and the retries run 9.6 ms past the
ramp and four times as far at each retry after that, seven probes at most.
The first probe is short because a ring whose stages are all unstarved runs
at about 219 kHz, and a probe as long as the fixed 10 ms first probe of the
earlier deck holds about 2,200 of its periods (417 s and 985 MB for one run
in the plan's review, finding U2). The retries do not climb from 150 us,
because each probe costs at least 2000 steps. No span is shorter than the
ramp, because the ramp already sets the probe's step cap. Rises are counted
through VDD/2 from the moment after the ramp at which OUT is under 10 % of
VDD, because OUT follows VDD up the ramp, so a ramp longer than a probe can
no longer void the run (finding U4).

The counted run then caps its time step at 1/2000 of the period and stops
half a period after rise 10 is due, resuming at most six times where edges
are missing. The figures are taken over the eight periods from rise 2 to
rise 10. The cap holds from time zero, so where rise 10 is due more than
16 periods after zero the cap is 1/2000 of a sixteenth of the run instead.
That happens only after a slow ramp or in a ring far faster than its ramp.
With the same probes but without that rule, the 219 kHz ring of section 3.5
took 70 s of ngspice time, because a cap of 2.3 ns over its 149 us run
means at least 65,000 steps, two thirds of them inside the 100 us ramp. A
1 s ramp at tt, 27 C, 1.2 V then took 67 s in ``signoff sim`` beside three
other runs. A window that opens within a few periods of a 100 us ramp keeps
the full cap, as at every binding point.

Each probe also counts the rises of the buffer input node (``ring``) through
its own mid-level over the second half of its span. Where the node has risen
ten times there, with a swing of at least 5 % of VDD, while OUT has risen
fewer than three times, probing stops and no figures are printed. A ring
whose buffer never switches (Osc B at every supply) then costs about 10 s on
its extracted netlist in place of all nine probes.

The signoff run of commit 80a6375 set these probes and the cap beside the
signoff run of commit 49a57ff, which ran the fixed 10 ms first probe. Its
deck also ran probes of 600 us and 2.4 ms, which find no period at any
point of the specification, and its figures equal those of the final deck. Over
the 21 binding points the frequency moved by at most 0.052 % (tt, 0 C,
1.8 V), the power by at most 0.066 % (ss, 0 C, 1.0 V) and start-up by at
most 0.026 %. Over the 30 mismatch samples they moved by at most 0.006 %,
0.013 % and 0.006 %, and the frequency spread read 0.695 % against 0.694 %.
The probes end at other times than before, so the period estimate and the
counted run's step cap move slightly.

3.2 Figures
-----------

The bench prints the figures below. Where too few edges are found, it prints
none of them and signoff fails the rows.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Figure
     - Definition
   * - ``freq_hz``
     - 8 over the time from rise 2 to rise 10
   * - ``power_nw``
     - charge from the VDD source over those periods, times VDD, over their
       time
   * - ``vol_pct``
     - greatest OUT over the middle half of every low phase in the window,
       in % of VDD
   * - ``voh_pct``
     - least OUT over the middle half of every high phase in the window, in
       % of VDD
   * - ``duty_pct``
     - mean share of each period from a rise to the next fall
   * - ``start_periods``
     - time from the end of the ramp to the first rise through 90 % of VDD
       after OUT was under 10 %, times ``freq_hz``
   * - ``edges_per_period``
     - OUT rises through VDD/2 in each whole ring period inside the window
       of the other figures, printed twice, least first and then greatest

A high phase runs from a rise of OUT through VDD/2 to the next fall, and a
low phase from that fall to the next rise. VOL and VOH are settled levels,
so an overshoot at an edge cannot pass a level that sags between edges. The
earlier deck read the least and greatest OUT over the window, which gave
VOH of up to 102.3 % of VDD from the overshoot alone (signoff run of commit
b025021).

The ring periods of ``edges_per_period`` start where the buffer input node
rises through the mid-level of its lowest and highest levels over the
window. A rise opens a period only if the node has fallen under a quarter of
its swing since the last one opened, so that a kick of the node by an OUT
edge is not read as a period. Both values must be exactly one at every
point of the specification (project rows ``edges_per_period`` and
``edges_per_period_tt``), because a buffer that gave OUT two rises in one
ring period would clock a counter twice (``doc/design_review.rst``, T3).
Where the node swings by less than 5 % of VDD or gives no whole period in
the window, the bench prints the other figures and echoes that
``edges_per_period`` was not printed, so the rows fail.

3.3 Slow ramps
--------------

A battery connects in microseconds, but a harvesting supply or a slow
regulator ramps in milliseconds to seconds. The configuration runs the tran
deck a second time as the bench ``slow_ramp``, from ramps of 10 ms and 1 s
at tt, 27 C, 1.2 V and at fs, 0 C, 1.0 V, the slowest point. The project
rows ``startup_slow_ramp_tt`` and ``startup_slow_ramp_fs`` hold start-up
there to the 3 periods of the startup row. The figures of the signoff run
of commit 80a6375 are listed below beside the 100 us ramp of the same run.

.. list-table::
   :header-rows: 1
   :widths: 28 14 18 20 20

   * - Point
     - Ramp
     - Start-up (periods)
     - Frequency
     - Total power
   * - tt, 27 C, 1.2 V
     - 100 us
     - 0.973
     - 20.966 Hz
     - 0.10076 nW
   * - tt, 27 C, 1.2 V
     - 10 ms
     - 0.845
     - 20.966 Hz
     - 0.10077 nW
   * - tt, 27 C, 1.2 V
     - 1 s
     - 0.903
     - 20.969 Hz
     - 0.10084 nW
   * - fs, 0 C, 1.0 V
     - 100 us
     - 0.853
     - 1.2932 Hz
     - 0.004144 nW
   * - fs, 0 C, 1.0 V
     - 10 ms
     - 0.898
     - 1.2939 Hz
     - 0.004147 nW
   * - fs, 0 C, 1.0 V
     - 1 s
     - 0.235
     - 1.2937 Hz
     - 0.004146 nW

Every case starts within one period. The ring already runs during the 1 s
ramp at fs, 0 C, 1.0 V, so OUT rises 0.235 periods after the ramp ends.
After the 1 s ramp at tt, 27 C, 1.2 V the run ends about 31 periods from
zero, so its step cap is about 1/1000 of the period, and its frequency and
power read 0.015 % and 0.07 % above those from the 100 us ramp.

3.4 Time step
-------------

Each figure of the bench must move by under 1 % when the step cap is
tightened from 1/2000 to 1/8000 of the period. ``make timestep`` runs the
check outside CI, with the kit's ngspice set-up as signoff uses it, because
the 1/8000 runs are slow. In make timestep of commit b67e926, with four runs
side by side, a 1/8000 run took 85 s to 92 s for ``wake_osc`` and 200 s to
219 s for the Schmitt rival, whose deck makes its counted run twice as
described below. These times run from the writing of each run's deck to the
last line of its log.

.. include:: wake_osc_timestep.rst

The Schmitt rival's power did not settle with the cap alone. Copies of its
deck of commit 2d94b25 at tt, 27 C, 1.2 V, run with ``ngspice -b``, read
0.1526 nW at 1/2000 of the period, 0.1540 nW at 1/8000, 0.1561 nW at
1/32000, 0.1562 nW at 1/64000 and 0.1562 nW at 1/128000. The charge of
single periods scattered from 5.84 pC to 6.12 pC at 1/2000 and from 6.07 pC
to 6.09 pC at 1/8000, and lay between 6.165 pC and 6.166 pC at 1/32000.
Nearly all of the difference lay in the 70 us around each fall of OUT,
which drew 0.27 pC to 0.56 pC at 1/2000, 0.47 pC to 0.49 pC at 1/8000 and
0.58 pC at 1/32000.

OUT falls when the buffer input rises slowly through the upper trip of the
Schmitt trigger. Before the snap, the outer input NMOS column conducts more
and more as the input rises, while the feedback NMOS column and the input
PMOS pair still hold ``nmid`` and OUT up (as read from the node voltages),
so current flows from VDD to VSS through the trigger. It grows by about 1.3
times every 20 us, to about 20 nA, and the snap ends it within about 20 us.
With a cap of 23.7 us the solver crossed the snap in a single step of about
14 us in some periods, in which OUT fell from 1.03 V to 0.18 V and the
supply current from 17.8 nA to 6.9 nA. The snap then came with the buffer
input at about 0.63 V, against 0.64 V at 1/32000, so the crowbar was cut
short. In other periods the solver cut its step to about 3 us and kept the
peak. Which of the two happens depends on where the steps fall against the
snap, so it changes from period to period and with the cap. Tighter solver
tolerances do not help, because the step across the snap passes the
truncation-error check. With ``reltol=1e-4`` the power read 0.1476 nW, and
some periods drew only 0.08 pC around the fall.

The Schmitt rival's deck therefore makes its counted run a second time and
reads its figures from that run. The second run places a breakpoint every
1/16 of the step cap from 0.2 % of a period before to 0.2 % of a period
after each of the 17 edges of OUT from rise 2 to rise 10 that the first run
found. The first run placed these edges up to 40 us (about two steps) from
where the second found them, at tt, 27 C, 1.5 V. ``xschem/bench.sh`` adds
the second run to ``benches/tran_schmitt.sp`` alone, so ``benches/tran.sp``
and the figures of ``wake_osc`` are unchanged. In the table above the
rival's power moves by at most 0.068 % and its frequency by at most
0.016 % from 1/2000 to 1/8000.

The table below compares the new deck at 1/2000 (make timestep of commit
b67e926) with the deck of commit 2d94b25 at 1/2000 and with that deck at
1/64000, where the cap alone has settled. The 1/64000 runs are copies run
with ``ngspice -b`` (11 to 13 minutes each). The run times are those of
``signoff sim`` for one point of each deck on commit b67e926, the two decks
run side by side with a third simulation beside them.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Point
     - Deck of 2d94b25
     - Deck of 2d94b25 at 1/64000
     - New deck against 1/64000
     - Run time, deck of 2d94b25
     - Run time, new deck
   * - tt, 27 C, 1.0 V
     - 0.06138 nW
     - 0.06244 nW
     - -0.090 %
     - 29.6 s
     - 61.0 s
   * - tt, 27 C, 1.2 V
     - 0.1526 nW
     - 0.1562 nW
     - -0.055 %
     - 31.3 s
     - 62.9 s
   * - tt, 27 C, 1.5 V
     - 0.9931 nW
     - 1.0614 nW
     - +0.002 %
     - 31.8 s
     - 59.8 s
   * - tt, 27 C, 1.8 V
     - 7.990 nW
     - 8.122 nW
     - -0.015 %
     - 34.7 s
     - 65.9 s
   * - ff, 60 C, 1.8 V
     - 14.03 nW
     - 14.10 nW
     - -0.040 %
     - not timed
     - not timed

The new deck's frequency lies within 0.012 % of the 1/64000 runs at every
point, and its power within 0.059 % of the 1/128000 run at tt, 27 C, 1.2 V.
It reads the rival's power 0.4 % (ff, 60 C, 1.8 V) to 6.9 % (tt, 27 C,
1.5 V) above the deck of commit 2d94b25, and it takes about twice as long.
The buffer study of ``doc/studies.rst`` runs on this deck and reads
0.1561 nW at tt, 27 C, 1.2 V (make study of commit 74fede1).

The rival's ring deck (``benches/ring_schmitt.sp``, section 3.6) makes the
same second counted run, because its power at tt, 27 C, 1.2 V read
0.1469 nW at 1/2000 and 0.1545 nW at 1/8000 on commit b67e926. Its
breakpoints are placed around every edge of OUT from 0.2 % of a period
before the first counted rise of the buffer input to 0.2 % of a period after
the last, with rises and falls taken in time order. The edges just outside
the window are taken because OUT falls 39 us to 58 us after each rise of
that node (a copy of the run deck of commit a5f853a at 1/2000, tt, 27 C,
1.2 V, run with ``ngspice -b``), and the window opens and closes at such
rises. A window in which OUT does not cross is run once.
``benches/ring.sp`` and every other deck are unchanged.

The table below gives the ring deck of commit f8c23cb at 1/2000 and 1/8000
of the period and that of commit a5f853a at 1/2000, each run through
``signoff sim`` on the extracted netlist. The moves are those of the new
deck from 1/2000 to 1/8000. The run times are the wall times of
``signoff sim`` at 1/2000, with two runs side by side and other simulations
on the machine.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 14 12 12 14 14

   * - Point
     - Deck of a5f853a
     - New deck
     - New deck at 1/8000
     - Power move
     - Frequency move
     - Run time, deck of a5f853a
     - Run time, new deck
   * - tt, 27 C, 1.0 V
     - 0.06126 nW
     - 0.06240 nW
     - 0.06237 nW
     - -0.059 %
     - +0.003 %
     - 50.8 s
     - 96.7 s
   * - tt, 27 C, 1.2 V
     - 0.1469 nW
     - 0.1562 nW
     - 0.1562 nW
     - +0.016 %
     - -0.004 %
     - 58.0 s
     - 98.4 s
   * - tt, 27 C, 1.5 V
     - 1.023 nW
     - 1.062 nW
     - 1.061 nW
     - -0.052 %
     - +0.017 %
     - 63.4 s
     - 106.2 s
   * - tt, 27 C, 1.8 V
     - 7.984 nW
     - 8.121 nW
     - 8.124 nW
     - +0.035 %
     - +0.017 %
     - 64.0 s
     - 116.3 s
   * - ff, 60 C, 1.8 V
     - 14.04 nW
     - 14.09 nW
     - 14.10 nW
     - +0.042 %
     - +0.010 %
     - 47.0 s
     - 94.8 s

At tt, 27 C, 1.2 V a copy of the run deck of commit a5f853a with its cap at
1/64000, run with ``ngspice -b`` in 22 minutes, read 21.1062 Hz and
0.15614 nW. The new deck at 1/2000 lies 0.001 % above it in frequency and
0.014 % above it in power, and the deck of commit a5f853a 5.9 % under it in
power. The new deck's 1/8000 runs took 315 s to 425 s. ``make timestep``
does not run the ring bench, because its ten runs at the five points would
take about 2400 s, against about 1650 s for the 16 runs of make timestep of
commit b67e926.

3.5 Run times and tests
-----------------------

One run on the extracted netlist at fs, 0 C, 1.0 V, the slowest point, took
28.9 s on this machine (the deck of the signoff run of commit 4629da5, rerun
alone with ``ngspice -b``). A copy of commit 450946e with every starving
gate tied to VDD, in the schematic and in the layout, read 218.5 kHz and
1699 nW at tt, 27 C, 1.2 V. Its first probe found the period, and the run
took 41 s of ngspice time and 44.1 s in ``signoff sim`` on an idle machine.
The deck of commit 49a57ff took 791 s on the same copy of commit ac04d70.
At tt, 27 C, 1.2 V on the clean block, the deck of commit 450946e and that
of commit 49a57ff each took 27 s to 28 s in two runs apiece.
In the signoff run of commit 80a6375 the four slow-ramp runs took 34 s to
61 s each with seven other runs beside them. Alone, through ``signoff sim``
on commit 4111d7c, the 1 s ramps took 42 s at tt, 27 C, 1.2 V and 34 s at
fs, 0 C, 1.0 V of ngspice time.

``tests/test_tran_bench.py`` runs the deck's own measurement on synthetic
waveforms. A ring that starts at once reads about one period, and one that
starts four periods late reads five, from a 100 us ramp and from a 1 s ramp.
A high level that sags to 85 % of VDD under an overshoot to 102 % reads
VOH 85 %, under the voh row, and a low level that rises to 15 % reads VOL
15 %. Levels are read from the middle half of each phase at duties of 30 %
and 70 %, and a level held over more than a quarter of a phase at each end
is read. The worst phase of the window sets each level whether it comes
first or last, and a worse phase outside the window does not. A window
without a whole phase prints no level. Ramps of 30 ms and 1 s give figures,
and a 219 kHz ring gives them from its first probe. A ring node that runs
while OUT stays low ends the probing after the third probe, and one that
moves by only 4 % of VDD does not.

3.6 Ring bench
--------------

``benches/ring.sp``, from ``xschem/ring_tb.sch``, reads the ring itself at
the buffer input node with the same supply ramp and load. Its probes run
from the end of the ramp as in the tran bench, and each finds the node's
lowest and highest levels over the second half of its span and the period
from rises through their mid-level. The counted window opens half a period
after the probe's last rise, and its eight periods are counted through the
mid-level of the node's levels over the run from there. It prints
``ring_freq_hz``, ``ring_power_nw`` (the block's total power over those
periods), ``ring_low_v`` and ``ring_high_v``, or none of them where the
node swings by less than 5 % of VDD or too few rises are found
(``tests/test_ring_bench.py``). The node's levels are its extremes, not
settled levels, because the node falls for most of each period and the
buffer trip is set against the lowest level that it reaches just before it
rises. At ``wake_osc``, whose OUT follows the ring, the bench agrees with
the tran bench (``doc/studies.rst`` section 1.2). It also prints
``edges_per_period`` over its own eight periods, so that a rival whose OUT
stays put reads 0. Every rise that this bench counts, in the probe, the
counted run and the figures, opens a period only under the quarter rule of
the tran bench, because the Schmitt buffer of ``wake_osc_schmitt`` kicks the
node back across its mid-level just after each rise. Where one of the
probe's last two periods is under half the other, the probe takes their
mean, because a kick under a quarter of the swing opens a short period and a
long one in turn. Each rival block is read by the same two benches with the
block under test swapped (``benches/tran_b.sp``, ``benches/ring_b.sp``,
``benches/tran_schmitt.sp`` and so on).

Because the probes now end at other times, the ring bench's window opens at
another period than in the signoff run of commit 49a57ff. Its figures at
tt, 27 C, 1.2 V moved by under 0.01 % for ``wake_osc``, Osc B and the
header-less rival, and the Schmitt rival's ring power by 0.96 % (0.1455 nW
to 0.1469 nW), in line with the step scatter of section 3.4.

3.7 Jitter bench
----------------

``benches/jitter.sp``, from ``xschem/jitter_tb.sch``, runs the block with
the tran bench's ramp, load and probes at tt, 27 C, 1.2 V, with a noise
current across the starved NMOS and across the switching NMOS of every
stage, the two devices that conduct while a node falls. It counts 100
periods of OUT from the second rise after start-up and prints
``period_jitter_ppm``, the sample standard deviation of the periods over
their mean, with ``jitter_periods`` and ``jitter_freq_hz``. Where fewer
rises are found, it prints none of them.

Each source is a Gaussian sample held for 500 us (``trrandom``), read as
amperes by a current source. Samples of rms a held for a step t have a
one-sided density of 2 a^2 t at low frequency, well above the few hundred
hertz that a fall of about 7 ms integrates. ``make jitter-sources``
(``vernal_tick/jitter/sources.py``) takes each device's drain current noise
from ``.noise`` at the point that it holds during a fall, as the mean over
20 Hz to 1 kHz, where its largest and least values must lie within a ratio
of 1.5, and writes the amplitudes into the testbench. The starved NMOS is read with its gate and source at VSS and its
drain at 0.962 V, the middle of a fall from VDD to the stage trip of 0.723 V
(``doc/sizing_grid.rst``), and the switching NMOS with its gate at VDD and
no drain voltage. A source is on while its stage input is above VDD/2,
because a fixed current across an open switch would drive the foot node
without bound. ``trnoise`` is not used, because ngspice fills its pool of
samples at start-up from the process number, and two runs with the same
seed read 0.975 and 0.960 in the filter check below. ``trrandom`` draws from
the generator that signoff's seed sets, and two ``signoff sim`` runs on
commit a3d8b04 read 89.35813 ppm each. The sources are sized at 1.2 V, and
the bench prints no figure at another supply.

The kit's ``nfet_01v8`` model gives the starved device 0.049 of the full
shot noise 2qI at that point. A device in weak inversion carries full shot
noise, so the bench's figure, which follows ``.noise`` as the specification's
row asks, is likely about 4.5 times under the jitter of silicon. This stands
as a listed miss (``tests/test_jitter.py``).

``make jitter`` measures each ring node's capacitance on the extracted
netlist, forms each fall as that charge over the starved device's current,
adds the noise of the five falls into a hand estimate, and runs the bench
beside a copy with every source at zero. The bench must lie within a factor
of 2 of the hand estimate, or the target stops without writing. Its
document is included below.

.. include:: wake_osc_jitter.rst

The bench's run took 142 s alone through ``signoff sim`` on this machine,
and 124 s in the clean-clone CI run of commit 79ac821 pinned to 2 cores. ``tests/test_jitter.py`` reads a known jitter of 1000 ppm from a
synthetic OUT, one long period first or last in the window, and no figure
from too few periods, a still OUT or another supply. It checks the spectrum
reading, the flatness bound just inside and just past its ratio, the
amplitude of a worked density and at twice the step, and the conversion
against a second simulation (held samples into an RC filter, whose variance
must read S R / 4C within 10 %). It runs ``.noise`` of both devices and
requires the amplitudes in the testbench to equal those it gives.

4. Figures
==========

The figures below are those of ``signoff run`` on the extracted layout at
commit 80a6375, which ended in SIGNOFF PASS. Each binding row holds at every
point of the specification.

.. list-table::
   :header-rows: 1
   :widths: 22 20 18 22 18

   * - Row
     - Limit
     - Worst
     - Where
     - Range
   * - freq_tt
     - 10 Hz to 1 kHz
     - 20.97 Hz
     - tt, 27 C, 1.2 V
     -
   * - freq_range
     - 0.5 Hz to 20 kHz
     - 1.293 Hz
     - fs, 0 C, 1.0 V
     - 1.293 Hz to 310.3 Hz
   * - power_tt
     - at most 1 nW
     - 0.1008 nW
     - tt, 27 C, 1.2 V
     -
   * - power_ff_hot
     - at most 50 nW
     - 10.49 nW
     - ff, 60 C, 1.8 V
     -
   * - vol
     - at most 10 %
     - 0.0014 %
     - fs, 60 C, 1.8 V
     - 0.0000 % to 0.0014 %
   * - voh
     - at least 90 %
     - 97.61 %
     - fs, 0 C, 1.8 V
     - 97.61 % to 100.00 %
   * - startup
     - at most 3 periods
     - 1.04
     - tt, 0 C, 1.0 V
     - 0.85 to 1.04
   * - area
     - at most 5000 um2
     - 3710.8 um2
     - bounding box
     -

VOL and VOH are settled levels (section 3.2). The least VOH, 97.61 % at
fs, 0 C, 1.8 V, is OUT's high level held under VDD by the buffer's NMOS
column, which still conducts there while OUT is high. The sizing model
puts the buffer input's lowest level at 0.568 V against a buffer trip of
0.743 V at that point (``doc/sizing.rst`` section 4). The earlier deck read
the least and greatest OUT over the window, and gave VOL of -0.13 % to
0.00 % and VOH of 99.65 % to 102.32 % at the same points in the signoff run
of commit 49a57ff, because OUT overshoots both rails slightly at its edges. Start-up reads about one
period, because OUT falls as soon as the ring starts after the ramp and rises
within the first period. The earlier run with the trapezoidal rule (commit
ec93cb2) read start-up down to 0.39 periods and vol down to -0.47 % at the
0 C points, and 6.035 Hz at ff, 0 C, 1.8 V where Gear's method reads
5.283 Hz. The other frequencies moved by at most 0.07 % and the powers by at
most 0.13 %.

The stretch rows are printed from the same runs. The duty cycle is 11.7 % to
39.6 % over the 20 corner points, least at fs, 0 C, 1.8 V, and misses the
40 % to 60 % window at every point. The buffer input takes most of each
period to fall to the buffer trip point and rises quickly, so OUT is high
for the shorter part. Section 7 gives the duty analysis and its attempts.
The period jitter at tt, 27 C, 1.2 V reads 89.4 ppm over 100 periods in the
jitter bench (section 3.7, make jitter of commit ee372d2).

The frequency spread under mismatch was run at the typical point and at the
slowest and fastest points of freq_range, each with seeds 1 to 30 in the
kit's mismatch section of its corner, in make datasheet of commit 650f4e2.
The spreads are given below, as sigma over mean of the samples that gave a
frequency.

.. list-table::
   :header-rows: 1
   :widths: 24 22 22 32

   * - Point
     - Mean frequency
     - Sigma over mean
     - Samples with a frequency
   * - tt, 27 C, 1.2 V
     - 21.00 Hz
     - 0.695 %
     - 30 of 30
   * - fs, 0 C, 1.0 V
     - 1.297 Hz
     - 0.856 %
     - 30 of 30
   * - sf, 60 C, 1.8 V
     - 310.7 Hz
     - 0.578 %
     - 30 of 30

The CACE datasheet (``doc/cace/wake_osc.rst``, make datasheet of commit
650f4e2) runs the tran bench's measurement code through CACE's own
conditions on the same extracted netlist, in 127 runs. It reads the figures
of the first table of this section at every point, and its spread at tt,
27 C, 1.2 V equals the 0.69 % of the signoff run of commit 80a6375. A
second reading of each run's raw vectors, with its own crossing search and
window, agrees with CACE's frequency within 0.0004 % and its power within
0.016 % at every run.

5. Layout check
===============

The guard rings and column dummies of every cell are checked on the built
GDS by ``make layout-check`` (``vernal_tick/layout_check``), which runs in
``make`` ahead of ``signoff run``. It reads each cell of the sign-off
library with KLayout's Python module, flattens it, and extracts its MOS
gates and their nets through diffusion, poly, li1 and metal1 to metal5. The
devices are known from the layout alone, never from the Python that drew
them. The rules below are checked for every gate.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Rule
     - Checked as
   * - p-tap ring
     - Every NMOS lies in a hole of a p-tap polygon (tap and psdm outside
       n-well). Its li1 and metal1 over that ring are closed around the
       gate too, and no stretch of the ring lies more than 1 um from a
       licon or an mcon, so that a side without contacts fails.
   * - n-tap ring
     - The same for every PMOS with n-tap (tap and nsdm in n-well), and the
       ring with everything inside it must lie in n-well.
   * - column dummies
     - A gate of 2 um or longer belongs to a column. Columns are found from
       the nets: two long gates of one size are in series where a source or
       drain net carries exactly their two terminals and no gate. A dummy is
       a long gate whose gate, source and drain are all on its body's net.
       Each end of every column must have a dummy of the same size within
       4 um of its gate, edge to edge, and no dummy serves two ends, so a
       column of one device needs two.

The cells are drawn with one diffusion per device, and the dummies of a
dense cell such as ``schmitt_buffer`` sit beside their column's end devices
rather than in line with them. The end of a column is therefore its end
device in the series chain, and not the last gate on a shared diffusion.
Ends are matched to dummies by augmenting paths in order of their place in
the layout, so the answer does not depend on the order in which the gates
are read.

The check prints one line for each cell and device where something is
missing, with the cell, the gate's size and its centre in um, and exits 1.
Gates of one size on the same nets share a line, with their count. A cell
without a MOS device (``mim_tile``) passes with a line that says so, but a
run that finds no device in any cell fails, and so does a missing or
unreadable GDS, a GDS without the cell, an empty cell and a missing KLayout
module. All 13 cells pass at commit fea1e9d, in about 4 s.

The check does not require a ring to reach the cell's VSS or VDD port, only
to be closed, contacted and strapped in metal1. A closed ring left floating
would pass it. Note also that a missing side of a p-tap ring breaks the
rails of ``long_buffer``, whose dummies and column reach VSS through that
side, so its dummies are then reported too.

A gate's kind is read from its implant (nsdm or psdm), so a PMOS drawn
outside n-well is still a PMOS and fails its ring.

``tests/test_layout_check.py`` runs the matching on columns written in the test (a
dummy missing at either end, both reading orders, a dummy just inside and
just past 4 um, gates just under and at 2 um, a dummy of another size, a
dummy between two columns, and nets that are not a series link). The ring
rules run on small cells drawn by ``tests/synthetic_gds.py``: a closed ring,
no ring, a gap, a ring without metal1, li1 or mcon, licon rows at 2.15 um
and 2.19 um pitch (gaps just under and just over 2 um), an open ring inside
a closed one and the reverse, each written in both orders, and a PMOS whose
n-well stops at its ring or at the device. The check also runs on every
built cell, and on copies of the project patched with each of the four
layout faults of section 6, whose ``osc_a_stage`` and ``long_buffer`` are
built again and must fail with their own lines. A cell without a device, a
missing GDS, a garbled GDS, a GDS of another cell and an interpreter
without KLayout complete the tests.

6. Planted faults
=================

Each planted fault is a patch in ``tests/faults/`` and a ``[[fault]]`` entry
of ``signoff/wake_osc.toml``. signoff's faults check applies the patch to a
copy of the project, runs the entry's build in that copy, and requires the
check that the entry names to go from pass to fail. A schematic patch is
followed by ``make netlist``, and a layout patch by ``make layouts
CELLS=wake_osc``, which builds ``wake_osc`` and every cell under it, so that
what is judged carries the fault. A spec fault runs its row alone at its one
point. The expected figure of each spec, lvs and drc entry was worked out
on a copy of commit 57cb7d7 with the patch applied, before the entry was
added, and is given in the entry's comment.

The entries and their figures (clean-clone CI run of commit f1846c0, on
2 cores) are listed below, with each fault's time from its patch to its
verdict. The clean block reads 20.97 Hz and 0.1008 nW at tt, 27 C, 1.2 V.
The whole check took 182 s, two faults at a time.

.. list-table::
   :header-rows: 1
   :widths: 20 32 16 22 10

   * - Fault
     - Patch
     - Caught by
     - Figure
     - Run
   * - ``starve_gate_vdd``
     - starving gate at VDD in ``starved_stack.py`` and in
       ``xschem/osc_a_stage.sch``, so in every stage
     - spec:freq_tt
     - 218.5 kHz and 1699 nW (about 219 kHz expected)
     - 55 s
   * - ``guard_ring_missing``
     - west side of every p-tap ring not drawn (``guard_rings.py``)
     - layout check
     - lines for the stage, the buffer, ``osc_a`` and ``wake_osc``
     - 9 s
   * - ``guard_ring_gap``
     - a 0.6 um gap in the north side of every n-tap ring
     - layout check
     - lines for the PMOS of the stage and the buffer
     - 7 s
   * - ``dummy_missing``
     - first dummy of every NMOS column not drawn (``device_column.py``)
     - layout check
     - ``long_buffer``, the column end by OUT
     - 9 s
   * - ``dummy_missing_last``
     - last dummy of every NMOS column not drawn
     - layout check
     - ``long_buffer``, the column end by VSS
     - 9 s
   * - ``short_starving_device``
     - metal2 from the foot track to the OUT track of stage 3 in
       ``osc_a``, layout only
     - lvs:wake_osc
     - 18 nets against 19 in ``wake_osc`` (16 against 17 in ``osc_a``)
     - 35 s
   * - ``buffer_short_length``
     - each buffer column one 0.42/0.15 um device, schematic and layout
     - spec:power_tt
     - 5.01 nW and 22.67 Hz (5.40 nW in the review's run)
     - 93 s
   * - ``short_starving_device_freq``
     - the short above
     - spec:freq_tt, missed
     - 25.01 Hz and 0.334 nW, inside freq_tt
     - 47 s
   * - ``well_spacing_cut``
     - n-well of stage 4 drawn to 0.8 um under that of stage 5 in ``osc_a``
     - drc:wake_osc
     - nwell.2a alone, from Magic and KLayout, at (26.86, 61.2) um
     - 46 s

The starving-gate fault rests on the tran bench's growing first probe
(section 3.1). Its ring runs about 10,000 times faster than the clean one,
and its ngspice run took 46 s, under the 60 s cap of a run (46.8 s alone on
an idle core, and 68 s in an earlier CI run of commit b416be0, where the
buffer fault's build checked its new device sizes with five processes
beside it, so the faults are now ordered and those processes limited to
the cores). The
buffer fault reads 5.01 nW, under the review's 5.40 nW (design review R6),
and is caught by a factor of five. No move of a placed cell gives the
n-well fault, because the n-wells lie well inside each cell's outline, and
two cells would have to overlap by at least 2.1 um, which fires other rules
and shorts nets. The patch therefore draws the n-well of stage 4 up to
0.8 um under that of stage 5 in the ``osc_a`` cell, and only nwell.2a
fires, in Magic's and in KLayout's rules.

The short's frequency entry is missed. One shorted starving device of five
removes one slow fall from the period, so the ring runs at 25.01 Hz and
0.334 nW against 20.97 Hz and 0.1008 nW, inside freq_tt and power_tt, while
LVS catches the same patch. The hand figure for a period of four slow falls
in place of five, 20.97 Hz x 5/4 = 26.2 Hz, lies 4.8 % above the figure run.
The entry stays as a listed miss on the ``wake_osc:faults`` row of
``signoff/pending``, and signoff's last line reads SIGNOFF OPEN while it
stands. The block labels its
ring node on metal4 (design review U1), so the extraction of a layout that
LVS cannot match still names the node that the bench probes, and the entry
prints its frequency rather than stopping on a missing vector.

The layout patches act on the primitives, so each breaks every cell drawn
with them. The guard-ring faults break the stage and the buffer, and the
dummy faults break every NMOS column, of which ``wake_osc`` holds the
buffer's. Each must make ``make layout-check`` print its line, which the
check does not print on a clean copy.

7. Duty
=======

OUT is high while the buffer input (node 5, ``ring``) is under the buffer
trip. The stretch row duty asks for 40 % to 60 % at the 20 corner points,
and the block reads 11.7 % to 39.6 % (section 4). This section sets out the
timing of the ring from its node waveforms, the three attempts at the row
on the schematic, their figures, and the layout of the one that kept every
binding row as a rival block.

7.1 Timing of the ring
----------------------

The rise of a stage's input turns on its switching NMOS, and its output
falls slowly through the off-current of the starved NMOS. The fall of the
input through the stage trip turns on the switching PMOS, which lifts the
output within a small part of the period. Each node therefore has one slow
fall and one fast rise in each period, and the nodes rise in the order 1, 3,
5, 2, 4, about a fifth of a period apart.

The fall T\ :sub:`k` runs from the rise of node k's input through the stage
trip to the fall of node k through it, and the lag L\ :sub:`k` from that
fall to the rise of node k + 1 through the stage trip. The period is the
sum of the five falls and the five lags. Node 5 falls through the stage
trip, node 1 rises after L\ :sub:`5`, node 2 falls after T\ :sub:`2`,
node 3 rises after L\ :sub:`2`, node 4 falls after T\ :sub:`4`, and node 5
rises after L\ :sub:`4`. Node 5 therefore stays under the stage trip for
L\ :sub:`5` + T\ :sub:`2` + L\ :sub:`2` + T\ :sub:`4` + L\ :sub:`4`.

The first reading of the issue, (T\ :sub:`2` + T\ :sub:`4`) over the sum of
the five falls, leaves out the lags, and they are not small. The switching
PMOS of 0.42/1 um turns on only as its gate falls slowly under the stage
trip, so each rise follows the fall before it by about 0.05 of the period,
and the five lags take about a quarter of it. Node 5 carries the buffer's
gate and no MIM, so T\ :sub:`5` is 0.13 of the period against 0.15 to 0.16
for the other falls. A buffer that tripped at the stage trip would give a
duty of 45.3 % at tt, 27 C, 1.2 V and 45.7 % at fs, 0 C, 1.8 V, inside
the window and above the 40 % of the first reading.

The buffer trips near the middle of the supply, while the stage trips
0.48 V under VDD at 1.2 V and 0.38 V under it at 1.8 V (the input at which
the output crosses VDD/2 in a DC sweep of each cell). Node 5 reaches the
buffer trip 0.092 of a period after the stage trip at tt, 27 C, 1.2 V,
part of the way through T\ :sub:`2`, and 0.299 of a period after it at fs,
0 C, 1.8 V, past L\ :sub:`5`, T\ :sub:`2` and L\ :sub:`2`. That time is
lost from the high phase, so the duty reads 35.1 % and 13.7 %. At fs, 0 C,
1.8 V node 5 falls nearly in a straight line, at about 2.3 V per period, to
its lowest level of 0.567 V. The loss there is set by the 0.68 V between the
two trips, a large part of the node's 0.86 V of swing under the stage trip,
more than by a fall that slows toward its lowest level. The first reading's
loss of part of T\ :sub:`2` therefore holds at tt, 27 C, 1.2 V and
understates the loss at fs, 0 C, 1.8 V by a whole fall and a lag.

The figures are read from one period of the committed schematic's tran
bench with the ring nodes written out (section 7.3). They agree with a
hand reading to within the limits below. Node 5 falls from VDD to the stage
trip in T\ :sub:`5`, and a straight fall at that slope reaches the buffer
trip 0.083 of a period after the stage trip at tt, 27 C, 1.2 V and 0.240 at
fs, 0 C, 1.8 V, against 0.092 and 0.299 read. The fall slows as the
starved NMOS's drain voltage drops, so the hand figure is the shorter.
The time under the stage trip less that delay gives 36.1 % and 15.8 %,
against the bench's 35.1 % and 13.7 %, which are means over eight periods
with OUT switching at the buffer trip on the rise of node 5 as well. The
buffer trip of 0.743 V and the lowest level of 0.567 V at fs, 0 C, 1.8 V
agree with the sizing model's 0.743 V and 0.568 V (``doc/sizing.rst``
section 4).

7.2 Attempts
------------

Each attempt is a changed copy of the schematic netlists, written by
``vernal_tick/studies/duty.py`` and run by ``make duty`` through ``signoff
sim --schematic`` at the 20 corner points and at tt, 27 C, 1.2 V. The
schematic lacks the wiring of about 60 fF on each ring node of the
extracted block, so the committed schematic is run at the same points as
the baseline (``base``). It reads 25.65 Hz and 0.0998 nW at tt, 27 C,
1.2 V, against 20.97 Hz and 0.1008 nW extracted (section 4). The attempts
use only ``nfet_01v8``, ``pfet_01v8`` and ``cap_mim_m3_1``, and every device
size passes the model-range check.

The buffer trip attempt (``trip``) moves the trip toward the stage trip by
the column lengths. The buffer PMOS is shortened to 0.42/0.15 um and its
NMOS column lengthened to three devices of 0.42/17.5 um, so the input gate
area stays at 22.1 um2 (22.05 um2 committed) and node 5 is loaded as
before. The trip rises from 0.743 V to 1.222 V at fs, 0 C, 1.8 V, still
0.2 V under the stage trip, with the kit's shortest PMOS. The NMOS column
then conducts well above its threshold for most of the fall of node 5,
against a PMOS that holds OUT high, so the crowbar current grows by about
a factor of 11 at ff, 60 C, 1.8 V and 20 at tt, 27 C, 1.2 V. A trip moved
less costs less power and gains less duty.

The load attempt (``loads``) moves the MIM tile of node 3 onto node 2, so
T\ :sub:`2` grows against T\ :sub:`3` with the same total MIM, period and
area. Node 5 then stays under the stage trip longer, but it still reaches
the buffer trip late at 1.8 V. Moving the tiles of both nodes 1 and 3 onto
nodes 2 and 4 put the duty over 60 % at tt, 27 C, 1.2 V and ff, 60 C,
1.8 V (61.2 % and 62.2 % with the latch below, in a three-point run of the
same generator before commit 2fec432), so one tile is moved. The row
``loads_trip`` combines the first two attempts.

The latch attempt (``latch``) takes OUT from a latch set by the rise of
node 1 and reset by the rise of node 5, so both edges of OUT follow fast
rises and neither waits for a slow fall through a trip. The latch replaces
the buffer. It holds the cells below.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Gate
     - Inputs
     - Devices (W/L in um)
   * - set gate
     - NAND of nodes 1, 2 and 4
     - three PMOS 0.42/17.5 in parallel, NMOS column of three 0.42/17.5
   * - reset gate
     - NAND of nodes 5 and 3
     - two PMOS 0.42/17.5 in parallel, NMOS column of two 0.42/17.5
   * - latch
     - two NANDs, the reset side dominant
     - 0.42/1 throughout
   * - output inverter
     - latch output
     - PMOS and NMOS 0.42/1

Each rise is gated by nodes that are high only while it is fresh. When node
1 rises, node 5 has only just fallen through the stage trip and still reads
high, so the reset gate also reads node 3, which is under the stage trip by
then. When node 2 rises, node 1 has only just fallen through the stage
trip, so the set gate also reads node 4. The set gate then lets go as node
1 falls, before the reset gate lets go as node 3 falls from VDD. The gate
devices are long so that their crowbar current stays near that of the
buffer. In three-point runs of the generator before commit 2fec432, a
reset gate that read node 1 let go together with the set gate as node 1
fell and gave two OUT rises in a ring period at 1.8 V, and gate PMOS of
0.5 um and 4 um drew 184 nW and 67 nW at ff, 60 C, 1.8 V. On the committed
loads the latch reads 25.0 % at fs, 0 C, 1.8 V, where node 3 is still
above the reset gate's trip of 0.713 V when node 1 rises, and the reset
gate holds OUT low until node 3 falls through it. With the tile of node 3
moved to node 2 (``latch_loads``), node 3 falls faster and T\ :sub:`2`,
which lies inside the high phase, grows.

A divide-by-two toggle would give 50 % by construction, but it halves the
frequency (about 10.5 Hz at tt, 27 C, 1.2 V, 5 % over the floor of
freq_tt) and needs the edge-restoring stage of the timer tile. It belongs
to the tile and is not attempted here.

7.3 Figures
-----------

The swing margin is the lesser of the trip of the element that reads node 5
less the node's lowest level and its highest level less that trip, taken
over the ten 1.8 V points. That element is the buffer, or the reset gate
with node 3 at VDD for the latch, and its trip is the input at which its
output crosses VDD/2 in a DC sweep at each point. A point without a figure
misses every row that reads it.

.. include:: wake_osc_duty.rst

``latch_loads`` is the only attempt inside 40 % to 60 % at all 20 points,
at 45.3 % to 53.3 %, and on the schematic it misses no binding row. Its
power is 0.134 nW at tt, 27 C, 1.2 V and 37.1 nW at ff, 60 C, 1.8 V,
against 0.0998 nW and 10.2 nW for the committed schematic, so it keeps a
quarter of the power_ff_hot limit as margin. It also reads one OUT rise per
ring period in both benches at every point, start-up within 1.11 periods,
and 1.47 Hz at fs, 0 C, 1.0 V, its slowest point. ``trip`` and
``loads_trip`` miss power_tt and power_ff_hot, and ``loads_trip`` also
misses the window by 0.4 points at ss, 0 C, 1.8 V. ``loads`` and ``latch``
keep every binding row and miss the window at 1.8 V, ``loads`` at all ten
points and ``latch`` at nine.

These figures are on the schematic, which lacks the wiring of the ring
nodes. ``latch_loads`` is laid out as a rival block in section 7.4, where
its figures on the extracted netlist and its gating margins are read. The
attempts were not run with mismatch or from the slow supply ramps.

7.4 Latch rival
---------------

``latch_loads`` is built as the rival ``wake_osc_latch``. Like the other
rivals, it is judged by drc, lvs, pex and the layout check on every run, and
carries stretch rows that gate nothing: the tran bench at tt, 27 C, 1.0,
1.2, 1.5 and 1.8 V (``latch_freq``, ``latch_power``, ``latch_duty``,
``latch_vol``, ``latch_voh``, ``latch_startup``, ``latch_edges``) and the
ring bench at tt, 27 C, 1.2 V (``latch_ring_*``), four tran runs and one
ring run as for the Schmitt rival. Its cells are listed below, with the
areas of the lvs check (``signoff run --only lvs,pex`` in make duty-rival of
commit b7b8bfd).

.. list-table::
   :header-rows: 1
   :widths: 18 62 20

   * - Cell
     - Contents
     - Area
   * - ``rise_latch``
     - the latch of section 7.2, with ports N1 to N5, OUT, VDD and VSS, drawn
       dense in one NMOS and one PMOS region
     - 1675.4 um2
   * - ``osc_latch``
     - the ``osc_a`` ring with the tile over stage 3 strapped to node 2, so
       that nodes 1, 2, 2 and 4 carry tiles, and nodes 1 to 4 brought out as
       ports
     - 2610.1 um2
   * - ``wake_osc_latch``
     - ``osc_latch`` with ``rise_latch`` above it, ports VDD, VSS and OUT
     - 4939.2 um2

The latch holds 34 gates, of which 24 are 17.5 um long: the five gate PMOS
with two dummies each, and the NMOS columns of the set and reset gates with
a dummy at each end. The plan search over every row count takes about 20 s
and picks six NMOS rows and eight PMOS rows, so the build draws that plan
alone. In ``osc_latch`` the tile over stage 3 lies where it does in
``osc_a`` and is strapped on metal4 to the stage's input column, which
carries node 2. Each of nodes 1 to 4 runs west on metal3 in the gap above
its stage to a metal4 riser west of the stages, node 1 innermost, and the
risers end at the ring's north edge as ports. The block places the latch
above the ring and joins each ring net to its latch column by a metal4 jog
at a level of its own, node 5 (``ring``) lowest, then VDD, VSS and nodes 1
to 4, so that no jog crosses a riser that is still rising. The ring node
keeps its plain label ``ring`` on metal4 for the benches. The block takes
4939 um2, 1228 um2 more than ``wake_osc``, and its wiring is 729 fF against
504 fF (pex figure ``wiring_fF``).

``make duty-rival`` runs the rival's tran and ring benches at the 20 corner
points and at tt, 27 C, 1.2 V, one ``signoff sim`` call a point, on the
schematic ``netlist/wake_osc_latch.spice`` and on the extracted netlist. The
binding rows of the specification are judged on those figures as in section
7.3. The trips come from DC sweeps of ``netlist/rise_latch.spice``, which
holds no capacitance and so serves both netlists. The swing margin takes the
reset gate's trip at node 5 as in section 7.3. The gating margin of node 3 is
the trip of the reset gate at node 3, with node 5 at VDD, less the level of
node 3 as node 1 rises through VDD/2, and that of node 4 is the trip of the
set gate at node 4, with nodes 1 and 2 at VDD, less the level of node 4 as
node 2 rises through VDD/2. Both are read from the ring nodes that the tran
deck writes after its figures, in the last whole period of OUT. With the
other inputs at VDD each gate trips at its lowest level, so a margin read
this way is the least.

.. include:: wake_osc_duty_rival.rst

On the extracted netlist the rival keeps every binding row of the
specification at the 20 corner points, and its duty stays inside 40 % to
60 %, at 43.1 % to 50.9 %. The schematic column equals the ``latch_loads``
row of section 7.3 in duty and in power at tt, 27 C, 1.2 V, which shows that
the committed schematic is the study's latch. Its power at ff, 60 C, 1.8 V
reads 37.27 nW against 37.09 nW there, 0.5 % apart. The wiring slows the
ring by 22 % (17.87 Hz against 23.05 Hz at tt, 27 C, 1.2 V), against 18 %
for ``wake_osc``, because the taps, the jogs and the latch's columns add
wiring to nodes 1 to 4. The duty falls by 1.3 to 2.4 points at each point,
and the least moves from 45.3 % to 43.1 %, at fs, 0 C, 1.8 V in both. The
swing margin falls from 622 mV to 563 mV. The power at ff, 60 C, 1.8 V is
36.07 nW, 3.4 times the 10.49 nW of ``wake_osc`` (section 4) and 72 % of the
power_ff_hot limit. Section 7.2 traces that power to the current of the long
gates while their inputs pass slowly through the middle of the supply.

Read from the ring nodes of the same run, the gating margins on the
extracted netlist are at least 231 mV at the 1.0 V and 1.2 V points. At 1.8 V the margin of node 3 is negative at tt,
ss, ff and fs at 0 C and at fs, 60 C, down to -227 mV at fs, 0 C, 1.8 V.
Node 3 is then still above the reset gate's trip when node 1 rises, so the
reset gate holds OUT low until node 3 falls to its trip, and OUT rises 0.085
of a period after node 1 at fs, 0 C, 1.8 V, the point of the least duty.
The description of section 7.2, in which node 3 is low by the time node 1
rises, therefore holds at 1.0 V and 1.2 V and at only half of the 1.8 V
points. The margin of node 4 is
negative at tt, ss and fs at 0 C and at fs, 60 C, 1.8 V, down to -199 mV at
fs, 0 C, 1.8 V, so the set gate is on again as node 2 rises, while nodes 5
and 3 are high and the reset gate holds OUT low. The benches count one OUT
rise per ring period at all 21 points on both netlists, so no second rise
followed the release of the reset gate at any point run. The times of the
two releases were not read from the waveforms, and mismatch, which moves
each trip, was not run.

The start-up figure is not a sound reading of this rival. The tran bench
counts start-up from the end of the supply ramp to OUT's first rise through
90 % of VDD, and the latch can set OUT within a small part of a period of
the ramp from the state in which the ring powers up, before the ring has
swung once (0.0017 periods extracted at ss, 0 C, 1.8 V, and 0.00018 on the
schematic at fs, 60 C, 1.8 V). The rival was not run from the slow supply
ramps or with mismatch.

8. Crossings
============

Every figure of sections 3 to 7 uses the kit's typical passives. The
specification also asks that each range's crossings run once before the
corners count as closed, passives against transistors among them.
``make crossings`` runs the tran and ring benches of ``wake_osc`` and of its
four rivals through ``signoff sim`` on their extracted netlists with
``signoff/crossings.toml``. That configuration includes ``wake_osc.toml``
and adds seven corners in which the kit's ``res`` and ``cap`` keys are both
high or both low beside a transistor corner. The run is made outside CI and
took 57.7 minutes (make crossings of commit 74fede1, three calls at once
beside ``make study``).

The crossings are those that the specification's ranges allow, with the
passives against the transistors. The cap key is high where the MIM loads
slow the ring further (fs and ss at 0 C, 1.0 V), low where they speed it
further or raise the hot power (sf and ff at 60 C, 1.8 V and at 60 C,
1.0 V), and both high and low at fs, 0 C, 1.8 V, the least settled VOH, and
at the typical point.

8.1 What the keys move
----------------------

signoff takes its models from the kit's combined set. There the cap key
sets the MIM area density (``sw_cap_mim_ca``) to 2.23 and 1.78 fF/um2
against 2.00 fF/um2, and the plate's edge term (``sw_cap_mim_dw``), which
is added to each side of the drawn plate, to 0.245 um and 0.055 um against
0.15 um. The edge term is the perimeter term of these models, which carry no
separate perimeter capacitance. The ``cpmimc`` of the kit's older ngspice
library (0.03 to 0.35 fF/um) is not read by signoff. Together the two terms
move a 9.1 um tile to 194.7 fF and 149.2 fF against 171.1 fF, 13.8 % up and
12.8 % down.

The same keys move the scale factors of the kit's parasitic capacitor models
and the sheet, contact and via resistances and width offsets of its
resistors, none of which the blocks use. No parameter of the res or cap files
is read by ``nfet_01v8`` or ``pfet_01v8``. The keys bench reads the MIM tile
and the currents of one Osc A stage, and each crossing's currents equal
those of its twin with typical passives to every printed digit. Magic writes
the extracted wiring (about 60 fF on each ring node) as fixed capacitors,
so no key moves it. A crossing therefore moves the four MIM loads alone, and
node 5, which carries no MIM, keeps its capacitance.

8.2 Figures
-----------

.. include:: wake_osc_crossings.rst

8.3 Reading
-----------

``wake_osc`` meets every binding row at all ten crossings, and its project
rows as well (one OUT rise per ring period, and start-up within 0.26 periods
of the 1 s ramp at the slowest crossing). The high cap key slows the ring by
4.5 % to 4.8 % and the low key speeds it by 4.8 % to 5.2 %, so the slowest
point moves from 1.293 Hz to 1.235 Hz at fs, 0 C, 1.0 V, still 2.5 times the
0.5 Hz floor of freq_range. The least VOH and the least swing margin both
come at fs, cap low, 0 C, 1.8 V. There the four MIM loads lose 12.8 % while
node 5 keeps its capacitance, so the stages before it hand on sooner, node 5
falls for less time at its own rate and stops higher (lowest level 0.644 V,
against 0.604 V with typical passives). The buffer's NMOS column is then
less far off while OUT is high, and the settled VOH falls from 97.61 % to
96.86 %, 6.9 points over the row. Power at ff, cap low, 60 C, 1.8 V is
10.92 nW against the 50 nW of power_ff_hot.

The swing margin at fs, 0 C, 1.8 V is 139 mV on the extracted netlist with
typical passives and 99 mV with cap low, under the 150 mV of the sizing
model's swing rule, which the model met there at 175 mV on the schematic
sizes (``doc/sizing_grid.rst``). The cause of the 36 mV between the model
and the extracted netlist was not traced. No binding row reads the margin, and OUT keeps its full swing at
every crossing, so the design is not changed here. The margin is the first
thing that a wider spread of passives or mismatch at that point would use up.

The rivals' figures at the crossings are results of the studies. Osc A
without its header follows ``wake_osc`` within 0.21 % in frequency and
power at every point, and its start-up within 0.14 periods. The Schmitt
trigger and the latch rival keep every binding row at every crossing. Osc B
gives full swing only at 1.0 V, and there only at some points. The high cap
key gives it full swing at fs and ss, 0 C, 1.0 V, where with typical
passives it gives none at fs and a VOH of 81.85 % at ss. The low cap key
takes its full swing away at ff, 60 C, 1.0 V.
