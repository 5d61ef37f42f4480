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

The points of one corner run in one ngspice deck (``vernal_tick/sizing/decks.py``),
every temperature and supply of the grid in turn, with ``gmin=1e-18``,
``abstol=1e-16`` and one thread, so that the kit's models are loaded once a
corner. Each point sets its temperature and its sources with ``option temp``
and ``alter`` before its analyses, writes its tables into a folder of its own
name and prints its capacitance lines between two markers. The deck holds
the devices that the cells draw, with the junction areas that xschem gives
them, and writes the tables below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Table
     - Contents
   * - stage transfer
     - output and supply current of one stage against its input, 1 mV steps
   * - stage pull-up
     - output current of one stage against its input, output held at VDD/2,
       1 mV steps
   * - buffer transfer
     - buffer output and supply current against its input, 1 mV steps
   * - ring node
     - net discharge current of a loaded ring node against its voltage, with
       the driving stage's input high, and that stage's supply current
   * - buffer node
     - the same for node 5, which carries no MIM, without the buffer gates
   * - buffer input charge
     - charge taken by the buffer's input as it falls from VDD to 0 V in
       0.1 s, output free with a 10 fF MIM, so that the Miller charge of the
       output edge is counted
   * - capacitance
     - small-signal capacitance of each node at 13 levels from 1 mV to VDD,
       from a 1 kHz AC run at each level

The first three tables share one swept input, because every dc step solves
all sections of the deck and the sweep costs the same for one table or three.
After that sweep the stage's input is held at VDD. With its input low the
stage's foot node floats between two off devices, and at 0 C every later
analysis of the point took several times longer to converge.

The lowest capacitance level is 1 mV, not 0 V. At 0 V the starved NMOS of the
driving stage has no drain-to-source voltage, and the reading there turned
on the analyses run before the AC loop. The ring node read 352 fF or 430 fF
at tt, 60 C, 1.2 V, and the earlier decks of one point took the lower reading
at 19 of the 60 grid points. The likely cause is the device model choosing
its drain end, and so its split of the channel charge, by the sign of a
residue of the last solution. At 1 mV every run reads near the higher value
(424.7 fF at that point), as a node falling towards VSS sees.

The stage trip point is the input at which the stage transfer crosses
Vout = Vin (scipy ``brentq``), and the stage gain is the slope of the
transfer there. The buffer trip point is the input at which the buffer output
crosses VDD/2. Node 5 carries the buffer input charge on top of its devices.
The output edge pushes charge back into node 5 through the buffer's
gate-drain capacitance, and a model without it put the lowest level of node 5
too low at 1.8 V against the transient. The sweeps run at ``abstol=1e-16``
because the currents are picoamperes. The input ramp runs at 1e-12, where it
gives the same charge and its time steps do not stall.

Each node carries the wiring of the extracted block on top of its devices and
load, taken from ``vernal_tick/sizing/wiring.txt``. ``make sizing-wiring``,
after ``make``, reads the netlist that ``signoff run`` extracts from the
``wake_osc`` layout (``vernal_tick/sizing/wiring.py``), sums the parasitic
capacitors on each ring node and writes the table with the run that made
it. The model takes the mean of nodes 1 to 4 for its ring node and node 5
on its own. The table below gives the split from the signoff run of commit
ec93cb2 (28 starved fingers a stage).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Node
     - Between the starved fingers (fF)
     - Rest (fF)
     - In all (fF)
   * - ring nodes 1 to 4 (mean)
     - 30.50
     - 33.43
     - 63.93
   * - buffer input node 5
     - 30.32
     - 51.16
     - 81.47

The part between the starved device's interleaved drain and source fingers
scales with the finger count of the design (1.09 fF a finger), and the rest
stays as extracted. That part is the coupling between the wiring of the
drain and source fingers, which grows with each 10 um finger added, while the
rest is the wiring between the stages and to the load and, on node 5, the
route to the buffer (11.9 fF of it to VDD), which do not follow the stage's
width. The fingers couple the node to the stage's foot node, which the
switching NMOS holds near VSS while the node falls, so the model puts the
whole term to ground. In the runs that traced finding T2 (section 7), a
schematic ring with that coupling kept as a capacitor to the foot ran within
0.01 % of one with it lumped to ground at four points (ff, sf and tt at 0 C,
1.8 V, and ff, 0 C, 1.0 V), and the foot rose by at most 111 mV there.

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
bounding box of the drawn stage and buffer cells and the budget's 1000 um2
for routing. The block lays each MIM tile over the starved NMOS of its stage,
so a tile (the MIM plate with 1 um on each side, 1 um in from the stage's
west edge) adds area only where it reaches past its stage.

``make sizing`` runs the grid, prints it and writes the tables below into
``doc/sizing_grid.rst``. The figures of section 4 come from that target's run
on the committed sizes.

4. Figures
==========

The tables below are those of the last ``make sizing`` run on the committed
sizes, with the wiring of section 2. Two goals of the model are now missed.
The typical frequency reads 21.1 Hz against the goal's 25 Hz, and the
slowest point, fs, 0 C, 1.0 V, reads 1.34 Hz against 1.5 Hz, a factor of 2.7
above the 0.5 Hz floor of freq_range instead of 3. The sizes were centred
with 5 fF of wiring a node, where the model read 25.3 Hz and 1.59 Hz. The
extracted block runs at 20.97 Hz and 1.294 Hz (section 7), inside the
specification's floors of 10 Hz and 0.5 Hz, so only the goals' margins are
short. A faster centre needs more starved width, whose leakage the 0.1 nW
goal at tt, 27 C, 1.2 V already holds close (0.0974 nW), or lighter loads,
which the buffer gate sets. Fewer or shorter buffer devices cut the buffer's
gate and so the load on four nodes, but their crowbar current then breaks
the 10 nW goal at ff, 60 C, 1.8 V (section 5). The sizes are not changed
here.

The buffer line of the area budget is missed by the estimate, while the
block as a whole stays inside its 5000 um2. The buffer takes 492 um2 against
300 um2, a line set for a 3.3 um buffer, and the buffer was lengthened to
17.5 um to bring its crowbar current at ff, 60 C, 1.8 V inside the power
goal. The five stages take 1984 um2 against 2300 um2, and the MIM tiles lie
inside their stages. The drawn block's bounding box is 3710.8 um2
(``doc/wake_osc.rst``).

The transients read within about 1 % of the model's frequency and draw 2 %
to 5 % more power. At ff, 60 C, 1.8 V that puts the transient above the
10 nW goal (10.30 nW against the model's 9.97 nW), while the model meets it.
The model puts the lowest level of node 5 at 1.8 V about 30 mV to 50 mV
below the transient's, so its swing margin there reads optimistic by that
much (at fs, 0 C, 1.8 V, where the margin is least, 0.568 V against
0.599 V). No checked point misses the transient by more than 30 %.

The cost of one model point is printed beside that of one transient at tt,
27 C, 1.2 V, measured in the same run. A model point's cost is its share of
its corner's ngspice run (12 points in the grid), and the goal is a transient
costing at least five model points. The run of this table gave 1.50 s
against 8.8 s, a ratio of 5.9. With one deck a point, the last run of the
earlier model gave 9.3 s against 11.5 s, because the kit's models took about
5 s of every run.

Grouping changes no reading. Each point of a grouped run gives the same
figures to every digit as a deck of that point alone, at all 60 grid points
(a comparison run of this change with 5 fF of wiring on every node), and
``tests/test_sizing.py`` holds that at tt, 27 C, 1.2 V and ff, 0 C, 1.8 V.
The deck's analyses did change against the decks of one point that came
before, which ran the three input sweeps apart (the pull-up at 2 mV) and read
the lowest capacitance at 0 V. Against those decks the same comparison run
gave the following.

* At the 41 points where the earlier deck took the higher 0 V reading, the
  frequency moves by at most 0.016 %, and the total power and the swing
  margin by more than 0.1 % only at tt, 0 C, 1.5 V (0.13 % and 0.18 %).
* At the other 19 points the frequency moves by up to 0.22 %, the power by
  up to 0.71 % (sf, 60 C, 1.0 V) and the swing margin by up to 0.47 %
  (sf, 27 C, 1.8 V). There the bottom capacitance of the ring node is now
  read on the side of a falling node. At tt, 60 C, 1.0 V and sf, 60 C,
  1.0 V the earlier tables with only the new capacitances gave the whole
  move in frequency and power.
* The stage gain moves by more than 0.1 % at 40 points, by up to 1.5 %. The
  gain is the difference of two transfer samples 1 mV apart at gains of 60
  to 100, so the solver's tolerance on each sample carries into it, and
  sharing the sweep with two other sections moves each sample within that
  tolerance.
* The buffer's share of the power moves by more than 0.1 % at 26 points, by
  up to 2.0 % where it is under 0.01 nW and by up to 0.27 % where it is over
  0.1 nW.

The grouping was to move no reading by more than 0.1 %, so the gain, the
buffer shares and the points above miss that bound. ``tests/test_sizing.py``
compares the committed decks of one point of the earlier model
(``tests/cases/sizing_point_*.spice``) with the grouped run at tt, 27 C,
1.2 V and ff, 0 C, 1.8 V within 0.1 %. Every figure passes but the
gain at tt, 27 C, 1.2 V, which reads 0.89 % lower and is a listed miss
(``README.md`` section 5).

.. include:: sizing_grid.rst

5. Candidates
=============

The candidates below were run through the same grid on the way to the centred
sizes (square MIM loads, starved NMOS of 10/0.5 um fingers, switching PMOS
0.42/1 unless named). ``make sizing-candidates`` writes the table from a run
of the model as it stands, with the extracted wiring of section 2 scaled to
each candidate's finger count.

.. include:: sizing_candidates.rst

6. Cross-checks
===============

The model is set beside a schematic transient of the ring with its buffer
(``vernal_tick/sizing/transient.py``). The transient instantiates the cells
from the committed netlists, the four MIM loads, the model's wiring on each
node (a capacitor to ground) and the 10 fF bench load, ramps VDD in 100 us, and measures four periods of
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

Signoff runs the tran bench on the netlist that Magic extracts from the
``wake_osc`` layout. ``make sizing-extracted``, after ``make``, runs the model
at the 21 binding points of the bench (taken from the locked limits) and sets
it beside the figures in the run logs of that signoff run. The model must
follow the extracted block within 10 % in frequency and power at every one
of them.

With the extracted wiring of section 2 the model reads the frequency 2.8 %
low to 3.3 % high and the power 1 % to 7.4 % low, so every point is inside
10 %. The power reads low most at 1.8 V (7.4 % at fs, 0 C, 1.8 V), as it does
against the schematic transient (section 4). With 5 fF a node the model had
read the frequency 18 % to 23 % high at 20 points. The stage gain magnitude is
above 58 at every point, so the lock flag is clear wherever signoff runs the
bench, and ``tests/test_extracted.py`` runs the model at those points to
hold it there.

The earlier comparison showed ff, 0 C, 1.8 V apart from the other 20 points
(model over extracted 1.041 in frequency, against 1.18 to 1.23), so a
wiring term that brought the 20 inside 10 % would have put it near -10 %
(finding T2 of ``doc/design_review.rst``). The cause lay in the bench, not
in the ring or the model. The bench caps its time step at 1/2000 of the
period, 94.6 us at that point, which is long against the edge of the long
buffer at 1.8 V (a gain of about 780 from node 5 and a 20 % to 80 % rise in
about 430 us). On OUT's first rise after start-up the trapezoidal rule left
an oscillation of two time steps and up to 0.92 V on OUT, which crossed
VDD/2 three times within 0.34 ms. The bench counts every crossing after its
first rise, so its eight counted periods held seven, and it read 6.035 Hz
where the ring ran at 5.281 Hz (8/7 times high). The same window lifted
duty_pct from 19.7 % to 23.3 % and voh_pct to 100.4 %, and moved the power by
0.1 %. The ring itself was regular there (periods of 189.30 ms to
189.38 ms). This was found by rerunning signoff's decks with the waveforms
written out and recounting every VDD/2 rise that follows a fall of OUT under
10 % of VDD (the same waveforms give signoff's figures at the other 20
points), and by running the extracted netlist with Gear integration and with
a tenth of the step, where the oscillation is gone and the frequency reads
5.278 Hz to 5.284 Hz. No other point counted an extra rise, though the
start-up and vol figures of the 0 C points moved with the change of method
(``doc/wake_osc.rst`` section 4).

The bench now integrates with Gear's method (``xschem/tran_tb.sch``, commit
b025021), and its signoff run reads 5.283 Hz at ff, 0 C, 1.8 V. Every other
binding figure of the frequency moved by at most 0.07 %. The model's
5.186 Hz is 1.9 % under it. The table below is set beside that run. The
bench still counts every VDD/2 crossing after its first rise, so a glitch
on OUT would again be counted as a period.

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
section 3. The wiring of each design is that of section 2, with the part
between the starved fingers scaled to its finger count (37.8 fF a ring node
at 4 fingers, 103.1 fF at 64).

The table shows the trade that the plan describes.

* The power at ff, 60 C, 1.8 V follows the buffer length and is nearly all
  buffer crowbar: about 55 nW at 2.5 um, 43 nW at 3.3 um, 29 nW at 5 um and
  16 nW at 10 um with 32 fingers. Every 2.5 um row breaks power_ff_hot, and
  so does the 4-finger row at 3.3 um.
* The frequency at tt grows with the starved width but levels off near
  36 Hz, because the starved device's own drain capacitance and the wiring
  between its fingers grow with its leakage. The slowest point, fs, 0 C,
  1.0 V, stays at about 1/16 of tt.
* The swing margin at 1.8 V is least at fs, 0 C in every row. It is under
  150 mV with 4 and 16 fingers at every length and with 32 fingers up to
  5 um, and grows with the starved width. With 4 fingers it is negative, so
  the lowest level of the buffer input stays above the buffer trip.
* The area estimate passes 5000 um2 at 64 fingers.

The chosen sizes (28 fingers, a 17.5 um buffer and 9.1 um loads) sit beyond
the longest buffer of the trade, because the goals of section 3 hold
ff, 60 C, 1.8 V to 10 nW, a fifth of power_ff_hot. They are set beside a
schematic transient of the committed netlists at ff, 60 C, 1.8 V, where the
buffer crowbar dominates. The model reads 1.1 % low in frequency and 3.2 %
low in power there, and ``tests/test_trade.py`` repeats the comparison within
30 %.

The failing cases of the design review are run on the model and on a
schematic transient of the same sizes and wiring (``doc/design_review.rst``,
S1 and S2). A transient in which OUT rises fewer times than the counted
periods need prints its count and the lowest level of the buffer input over
the second half of the run, in place of a frequency.

With a 0.18 um starved length the model flags the swing at fs, 0 C, 1.8 V,
where the buffer input's lowest level reads 0.765 V against a trip of
0.745 V. In the transient of the same sizes OUT stops after start-up, and
over the second half of the run the buffer input stays at 0.784 V or above,
39 mV over the trip, as in the review's run of the extracted cells (34 mV).

With 4 fingers, a 2.5 um buffer and 51 fF loads the model reads 57.4 nW at
ff, 60 C, 1.8 V and its transient 59.5 nW, so the model raises the power flag against the 50 nW of power_ff_hot. The review
read 52.1 nW on the extracted cells with ideal loads. With 5 fF of wiring a
node the model had read 45.1 nW and raised no flag, and
``tests/test_trade.py`` now requires the flag.

.. include:: sizing_trade.rst
