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

8. Starved length
=================

The off-current of the starved NMOS sets the pace of the ring, and its
length was once named as a speed knob. ``make sizing-leakage`` runs one
``nfet_01v8`` of W = 10 um at each length in one operating-point deck per
corner and temperature (``vernal_tick/sizing/leakage.py``, gmin 1e-18,
abstol 1e-16, one thread), with the junction areas that xschem gives, and
writes the table below.

The shortest length leaks least at every corner. The most leakage lies at
0.18 um in eleven of the fifteen rows and at 0.35 um or 0.5 um in the other
four, and the 0.18 um device leaks at most 1.6 times as much as the 0.5 um
one (ss, 0 C). Lengths from 0.35 um to 2 um lie within 40 % of each other,
and 4 um leaks 40 % to 50 % less than 0.5 um. No length therefore speeds the
ring by much, and the short ones reach their leakage with a stronger drain
dependence, which lifts the lowest level of the buffer input at 1.8 V
(section 9). The starved length stays at 0.5 um, and the ring is sped by its
width.

The tt, 27 C row matches the planning table of the same device to three
digits (``tests/test_leakage.py``). At 0 C the table reads about 0.01 pA
per device under the planning figures, most visibly at 0.15 um. A separate
run of the 10/4 um device without drain and source areas gave a
drain-to-body current of 10 fA at 0, 27 and 60 C alike, and with the areas
that xschem gives 0.25 fA at 0 C and 9.9 fA at 27 C, so decks with and
without the areas agree only near 27 C.

.. include:: sizing_leakage.rst

9. Trade of speed, hot power and area
=====================================

The ring is sped by starved width, while the buffer length sets the crowbar
current at ff, 60 C, 1.8 V and, through the buffer gate, the MIM load on four
nodes. ``make sizing-trade`` (``vernal_tick/sizing/trade.py``) runs the model
over 4, 16, 32, 48 and 64 starved fingers of 10/0.5 um per stage and buffer
lengths of 2.5, 3.3, 5 and 10 um (a PMOS of one device and an NMOS column of
two). The other devices are those of the centred stage. It runs at tt, 27 C,
1.2 V, at fs, 0 C, 1.0 V and at the five corners at 0, 27 and 60 C and
1.8 V.

Each MIM load is the smallest square whose kit capacitance reaches 1.5 times
the buffer gate capacitance, so that the load flag of section 2 is clear at
every point. The gate capacitance reads about a quarter more at 1.8 V than at
1.2 V, so the greatest reading over the 17 points is taken (16.4, 21.4, 32.3
and 64.6 fF at the four lengths), with 1 % in reserve because the kit's MIM
reads up to 0.5 % under its own formula in the model's ac run. The power flag
is raised where the power exceeds a locked power limit (power_tt and
power_ff_hot, read from the limits file). The area is the estimate of
section 3, which counts the MIM tiles beside the stages.

The table shows the trade that the plan describes.

* The power at ff, 60 C, 1.8 V follows the buffer length and is nearly all
  buffer crowbar: about 53 nW at 2.5 um, 42 nW at 3.3 um, 29 nW at 5 um and
  16 nW at 10 um with 32 fingers. Every 2.5 um row breaks power_ff_hot, and
  so does the 4-finger row at 3.3 um.
* The frequency at tt grows with the starved width but levels off near
  45 Hz, because the starved device's own drain capacitance grows with its
  leakage. The slowest point, fs, 0 C, 1.0 V, stays at about 1/16 of tt.
* The swing margin at 1.8 V is least at fs, 0 C in every row. It is under
  150 mV with 4 fingers at every length and with 16 fingers up to 5 um, and
  grows with the starved width.
* The area estimate passes 5000 um2 at 64 fingers.

The chosen sizes (28 fingers, a 17.5 um buffer and 9.1 um loads) sit beyond
the longest buffer of the trade, because the goals of section 3 hold
ff, 60 C, 1.8 V to 10 nW, a fifth of power_ff_hot. They are set beside a
schematic transient of the committed netlists at ff, 60 C, 1.8 V, where the
buffer crowbar dominates. The model reads 1.1 % low in frequency and 3.3 %
low in power there, and ``tests/test_trade.py`` repeats the comparison within
30 %.

The failing cases of the design review are run on the model and on a
schematic transient of the same sizes (``doc/design_review.rst``, S1 and
S2). With a 0.18 um starved length the model flags the swing at fs, 0 C,
1.8 V, where the buffer input's lowest level reads 0.695 V against a trip of
0.745 V. The transient reaches 0.718 V and still runs at 1.33 Hz, while the
review's run of the extracted cells reached 34 mV above the trip and OUT
stopped. The model reads the level 23 mV low here, in the same direction as
at the centred sizes (section 4).

With 4 fingers, a 2.5 um buffer and 51 fF loads the model reads 45.1 nW at
ff, 60 C, 1.8 V and its transient 46.7 nW, both under the 50 nW of
power_ff_hot, so the model does not raise the power flag. The review read
52.1 nW on the extracted cells with ideal loads. The extracted ring nodes
carry about 60 fF of wiring against the model's 5 fF (section 7), which
slows the buffer input through its crossing. With 30 fF and 60 fF of wiring
on each node the model reads 48.3 nW and 50.4 nW and the transient 49.8 nW
and 52.0 nW, so the model follows the transient within 4 % and the miss lies
in the wiring that it assumes. The test that the model flag this case is
kept as a listed miss (``README.md`` section 5) and stands in
``signoff/pending`` until the model takes its wiring from the extracted
block.

.. include:: sizing_trade.rst
