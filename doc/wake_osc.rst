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
     - buffered clock, full swing, north edge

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
p-tap ring and its PMOS devices inside an n-tap ring. The block adds no ring
of its own.

3. Tran bench
=============

``benches/tran.sp`` is written from the testbench ``xschem/tran_tb.sch`` by
``xschem/bench.sh``. VDD ramps from 0 V to its corner value in 100 us, every
node starts at 0 V (``uic``) and no source kicks the ring. OUT drives a
10 fF load that stands for a counter's clock pin. ngspice runs one thread
with ``gmin=1e-18`` and integrates with Gear's method. With the trapezoidal
rule and a step of 1/2000 of the period, OUT rang from step to step on its
first rise at ff, 0 C, 1.8 V, where the buffer's gain is about 780, and the
ringing crossed VDD/2 twice more. Eight periods were then counted where
seven had passed (``doc/sizing.rst`` section 7).

The stop time follows a count of periods. A probe run, first 10 ms long
and four times longer at each retry (six retries at most), finds the period
from the last two of three rises of OUT. The counted run then caps its time
step at 1/2000 of that period and stops half a period after rise 10 is due,
resuming at most six times where edges are missing. Rises are counted
through VDD/2 from the moment after the ramp at which OUT is under 10 % of
VDD, because OUT follows VDD up the ramp. The figures are taken over the
eight periods from rise 2 to rise 10.

Each probe also counts the rises of the buffer input node (``ring``) through
its own mid-level over the probe's second half. Where the node has risen ten
times there, with a swing of at least 5 % of VDD, while OUT has risen fewer
than three times, probing stops and no figures are printed. A ring whose
buffer never switches (Osc B at every supply) then costs about 10 s on its
extracted netlist in place of about 170 s for all six probes, and the
figures of a block whose OUT follows its ring are untouched. The first
signoff run with this deck (on the working tree of this change) wrote every
``wake_osc`` value of its ``values.csv``, at the 21 binding points and the
30 mismatch samples, identical to the signoff run of commit b025021.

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
   * - ``vol_pct``, ``voh_pct``
     - least and greatest OUT over those periods, in % of VDD
   * - ``duty_pct``
     - mean share of each period from a rise to the next fall
   * - ``start_periods``
     - time from the end of the ramp to the first rise through 90 % of VDD
       after OUT was under 10 %, times ``freq_hz``
   * - ``edges_per_period``
     - OUT rises through VDD/2 in each whole ring period inside the window
       of the other figures, printed twice, least first and then greatest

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

One run on the extracted netlist at fs, 0 C, 1.0 V, the slowest point, took
28.9 s on this machine (the deck of the signoff run of commit 4629da5, rerun
alone with ``ngspice -b``). ``tests/test_tran_bench.py`` runs the deck's own
measurement on synthetic waveforms. A ring that starts at once reads about
one period, and one that starts four periods late reads five. A ring node
that runs while OUT stays low ends the probing after the second probe, and
one that moves by only 4 % of VDD does not.

``benches/ring.sp``, from ``xschem/ring_tb.sch``, reads the ring itself at
the buffer input node with the same supply ramp and load. Its probe finds
the node's lowest and highest levels over the probe's second half and the
period from rises through their mid-level. The counted window opens half a
period after the probe's last rise, and its eight periods are counted
through the mid-level of the node's levels over the run from there. It
prints ``ring_freq_hz``, ``ring_power_nw`` (the block's total power over
those periods), ``ring_low_v`` and ``ring_high_v``, or none of them where
the node swings by less than 5 % of VDD or too few rises are found
(``tests/test_ring_bench.py``). At ``wake_osc``, whose OUT follows the ring,
it agrees with the tran bench (``doc/studies.rst`` section 1.2). It also
prints ``edges_per_period`` over its own eight periods, so that a rival whose
OUT stays put reads 0. Every rise that this bench counts, in the probe, the
counted run and the figures, opens a period only under the quarter rule of
the tran bench, because the Schmitt buffer of ``wake_osc_schmitt`` kicks the
node back across its mid-level just after each rise. Where one of the
probe's last two periods is under half the other, the probe takes their mean,
because a kick under a quarter of the swing opens a short period and a long
one in turn. Each rival block is read by the same two benches with the block
under test swapped (``benches/tran_b.sp``, ``benches/ring_b.sp``,
``benches/tran_schmitt.sp`` and so on).

4. Figures
==========

The figures below are those of ``signoff run`` on the extracted layout at
commit b025021 on a clean clone, which ended in SIGNOFF PASS. Each binding
row holds at every point of the specification.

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
     - 1.294 Hz
     - fs, 0 C, 1.0 V
     - 1.294 Hz to 310.3 Hz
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
     - 0.00 %
     - fs, 0 C, 1.8 V
     - -0.13 % to 0.00 %
   * - voh
     - at least 90 %
     - 99.65 %
     - fs, 0 C, 1.8 V
     - 99.65 % to 102.32 %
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

OUT overshoots both rails slightly at its edges, so vol reads slightly
negative and voh above 100 % at some points. Start-up reads about one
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
for the shorter part. The frequency spread over 30 mismatch samples at tt,
27 C, 1.2 V is 0.69 % (sigma over mean). The jitter bench is not built yet.
