..
   ===========================================================================
   sizing.rst  centred sizes of wake_osc and the sizing model
   ===========================================================================

=====================
wake_osc sizing model
=====================

The Osc A ring of ``wake_osc`` is paced by leakage. Each stage output falls
through the off-current of its starved NMOS and rises through its switching
PMOS, so the period is about five slow falls and the power is set by the
starved devices' leakage, not by the load. The sizing model in
``vernal_tick/sizing/`` predicts frequency, power, stage gain and the swing of
the buffer's input node at every point of a grid from ngspice operating
points, and the centred sizes below were chosen with it. Its figures are
schematic-level estimates to size against. The binding figures are those of
the extracted block in ``signoff run``.

1. Centred sizes
================

The cells ``osc_a_stage`` and ``long_buffer`` carry the sizes below, and the
four MIM loads are placed on ring nodes 1 to 4. Node 5 drives the buffer and
carries no MIM, so it is the lightest node of the ring.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Device
     - W/L (um)
     - Arrangement
   * - always-on PMOS header
     - 2/0.15
     - one device, gate at VSS
   * - switching PMOS
     - 0.42/1
     - one device
   * - starved NMOS
     - 280/0.5
     - 28 fingers of 10 um at the stage output, gate at VSS
   * - switching NMOS
     - 0.42/0.15
     - one device
   * - buffer PMOS
     - 0.42/17.5
     - column of one, with a dummy at each end
   * - buffer NMOS
     - 0.42/35
     - column of two 0.42/17.5, with a dummy at each end
   * - stage load
     - 9.1 x 9.1
     - ``cap_mim_m3_1`` on nodes 1 to 4, about 170 fF each

The length of the buffer sets its crowbar current, which is nearly all of the
power at ff, 60 C, 1.8 V, while its gate area sets the MIM load on the other
four nodes (at least 1.5 times the buffer gate). The starved width sets the
centre at tt, 27 C, 1.2 V. A shorter switching PMOS raises the stage trip
point, which speeds the ring but lengthens the time that each starved device
leaks through its switch after its output has risen, and narrows the swing
margin at 1.8 V. Section 5 lists the candidates that were run.

2. Model
========

One ngspice deck is run at each point (``vernal_tick/sizing/decks.py``), with
``gmin=1e-18``, ``abstol=1e-16`` and one thread. The deck holds the devices
that the cells draw, with the junction areas that xschem gives them, and
writes the tables below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Table
     - Contents
   * - stage transfer
     - output and supply current of one stage against its input, 1 mV steps
   * - stage pull-up
     - output current of one stage against its input, output held at VDD/2
   * - ring node
     - net discharge current of a loaded ring node against its voltage, with
       the driving stage's input high, and that stage's supply current
   * - buffer node
     - the same for node 5, which carries no MIM, without the buffer gates
   * - buffer input charge
     - charge taken by the buffer's input as it falls from VDD to 0 V in
       0.1 s, output free with a 10 fF MIM, so that the Miller charge of the
       output edge is counted
   * - buffer transfer
     - buffer output and supply current against its input, 1 mV steps
   * - capacitance
     - small-signal capacitance of each node at 13 levels from 0 V to VDD,
       from a 1 kHz AC run at each level

The stage trip point is the input at which the stage transfer crosses
Vout = Vin (scipy ``brentq``), and the stage gain is the slope of the
transfer there. The buffer trip point is the input at which the buffer output
crosses VDD/2. Each node carries 5 fF of wiring on top of its devices and
load, and node 5 carries the buffer input charge as well. The output edge
pushes charge back into node 5 through the buffer's gate-drain capacitance,
and a model without it put the lowest level of node 5 too low at 1.8 V
against the transient. The sweeps run at
``abstol=1e-16`` because the currents are picoamperes. The input ramp runs
at 1e-12, where it gives the same charge and its time steps do not stall.

The delay of a stage runs from the start of its output's fall until the next
stage has pulled the next node up to the stage trip point. The fall follows
t = integral of C(V)/I(V) dV from the node's highest level. The next node is
charged by the stage's net output current at the falling node's voltage,
taken from the pull-up table, and the stage switches when that charge has
brought the next node from its lowest level to the trip point. The pull-up
table already holds the starved device's discharge at VDD/2, so only the
difference between the discharge at the next node's level and at VDD/2 is
taken off. The period is the sum of
the five delays. A node falls for its own delay, the delay of the stage after
next, and the time until its input releases it, which gives its lowest level.
Its highest level is the stage output at the lowest level of its input. The
levels and delays are iterated six times.

Power is the supply charge over one period times VDD/T. The ring's share is
the charge that lifts each node from its lowest to its highest level. The
leakage share is the switching PMOS's off-current while the node falls, and
the starved device's leakage through the switching NMOS while the output is
high and its input is still falling towards the switch's threshold. The
buffer's share is its DC supply current integrated along the trajectory of
node 5 (fall, rise and high level), plus the charge of its output node with
the 10 fF bench load.

Each point carries a flag where its figure is out of bounds.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Flag
     - Condition
   * - lock
     - stage gain magnitude of 2 or less, so the ring can settle at its DC
       point
   * - swing
     - buffer trip point less than 150 mV above the lowest level of node 5,
       or less than 150 mV below its highest level
   * - load
     - MIM load under 1.5 times the buffer's gate capacitance at VDD/2
   * - stuck
     - a node that never falls far enough for the next stage to switch, so
       no frequency is predicted

Every device size is checked through an ngspice operating point at all five
corners at 0 C and 60 C before any deck is run (``vernal_tick/devices.py``),
and a size that ngspice refuses is refused by the model.

3. Grid and goals
=================

The grid holds the five corners at 1.0, 1.2, 1.5 and 1.8 V and 0, 27 and
60 C. The goals of the centred sizes are tt, 27 C, 1.2 V between 25 Hz and
50 Hz, every other point at least a factor of 3 inside 0.5 Hz to 20 kHz,
total power at most 0.1 nW at tt, 27 C, 1.2 V and at most 10 nW at ff, 60 C,
1.8 V, stage gain magnitude above 2 and swing margin of at least 150 mV at
every point, and the area budget of the block. The area estimate is the
bounding box of the drawn stage and buffer cells, a tile of the MIM plate with
1 um on each side, and the budget's 1000 um2 for routing.

``make sizing`` runs the grid, prints it and writes the tables below into
``doc/sizing_grid.rst``. The figures of section 4 come from that target's run
on the committed sizes.

4. Figures
==========

The tables below are those of the last ``make sizing`` run on the committed
sizes. Every goal of the model is met, most of them with little room. The
typical frequency sits at the floor of its window, because the two power
goals pull the other way. Fewer or shorter buffer devices cut the buffer's gate
and so the load on four nodes, which speeds the ring, but their crowbar
current then breaks the 10 nW goal at ff, 60 C, 1.8 V. More starved width
speeds the ring too, but its leakage then breaks the 0.1 nW goal at tt, 27 C,
1.2 V (section 5).

Two lines of the area budget are missed by the estimate, while the block as
a whole stays inside its 5000 um2. The MIM loads take 493 um2 against a
budget line of 200 um2, and the buffer 492 um2 against 300 um2. Both lines
were set for a 3.3 um buffer with 65 fF loads, and the buffer was lengthened
to 17.5 um to bring its crowbar current at ff, 60 C, 1.8 V inside the power
goal. The five stages take 1984 um2 against 2300 um2. The drawn block lays each MIM
tile over the starved NMOS of its stage, so the tiles take no area of their
own, and its bounding box is 3710.8 um2 (``doc/wake_osc.rst``).

The transients read within about 1 % of the model's frequency and draw 2 %
to 5 % more power. At ff, 60 C, 1.8 V that puts the transient above the
10 nW goal (10.18 nW against the model's 9.84 nW), while the model meets it.
The model puts the lowest level of node 5 at 1.8 V about 30 mV to 50 mV
below the transient's, so its swing margin there reads optimistic by that
much (at fs, 0 C, 1.8 V, where the margin is least, 0.535 V against
0.568 V). No checked point misses the transient by more than 30 %.

The run time of the model at one point is printed beside that of one
transient at tt, 27 C, 1.2 V. Both take a few seconds, much of it the loading
of the kit's models, so the model gives little speed over a transient at one
point. It gives the trip points, gain, levels and power split at every point,
which the transient does not print.

.. include:: sizing_grid.rst

5. Candidates
=============

The candidates below were run through the same grid on the way to the centred
sizes (square MIM loads, starved NMOS of 10/0.5 um fingers, switching PMOS
0.42/1 unless named). ``make sizing-candidates`` writes the table from a run
of the model as it stands.

.. include:: sizing_candidates.rst

6. Cross-checks
===============

The model is set beside a schematic transient of the ring with its buffer
(``vernal_tick/sizing/transient.py``). The transient instantiates the cells
from the committed netlists, the four MIM loads, 5 fF of wiring on each node
and the 10 fF bench load, ramps VDD in 100 us, and measures four periods of
OUT from its third rise, with the time step held under 1/20000 of the run.
``make sizing`` runs it at the six points of the table in section 4. The
tests of ``tests/test_sizing.py`` repeat the comparison at tt, 27 C, 1.2 V
within 30 %, compare the stage trip point and gain with a reading of the DC
curve (the inputs at which the output passes 90 % and 10 % of VDD), and
require the transient frequency to move by less than 5 % between gmin 1e-18
and 1e-20. The period and power of an ideal ring are compared with a hand
calculation.

7. Against the extracted block
==============================

The model runs on the devices of the schematic with 5 fF of wiring on each
node, while signoff runs the tran bench on the netlist that Magic extracts
from the ``wake_osc`` layout. ``make sizing-extracted``, after ``make``, runs
the model at the 21 binding points of the bench (taken from the locked
limits) and sets it beside the figures in the run logs of that signoff run.

The model reads the frequency 18 % to 23 % high at 20 of the 21 points, and
4 % high at ff, 0 C, 1.8 V. Each extracted ring node carries about 60 fF of
wiring against the 5 fF that the model assumes. About 30 fF of it lies
between the interleaved drain and source fingers of the starved NMOS, and
26 fF to 32 fF lies to VSS (extracted netlist of ``signoff extract``). The
ratio therefore moves little between corners. The
power reads 1 % to 9 % low, most at 1.8 V, as it did against the schematic
transient. The stage gain magnitude is above 58 at every point, so the lock
flag is clear wherever signoff runs the bench, and ``tests/test_extracted.py``
runs the model at those points to hold it there.

.. include:: sizing_extracted.rst
