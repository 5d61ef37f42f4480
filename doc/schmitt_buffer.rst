..
   ===========================================================================
   schmitt_buffer.rst  six-transistor Schmitt-trigger buffer
   ===========================================================================

========================
schmitt_buffer datasheet
========================

``schmitt_buffer`` is a six-transistor Schmitt trigger, built as the rival of
the long buffer of ``wake_osc`` for the Letter's buffer comparison.
``wake_osc_schmitt`` places it after the Osc A ring in place of
``long_buffer``, with every other device and load unchanged. Two PMOS and two
NMOS in series are gated by IN. While OUT is low, the feedback PMOS pulls the
midpoint of the PMOS pair (``pmid``) towards VSS, so IN must fall further
before the PMOS pair can pull OUT up. While OUT is high, the feedback NMOS
pulls the midpoint of the NMOS pair (``nmid``) towards VDD in the same way.
The specification binds ``wake_osc`` alone, so the cell carries stretch rows
and study figures, and no binding row.

1. Ports
========

The cell has the ports of ``long_buffer``, labelled on metal3.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Direction
     - Description
   * - IN
     - input
     - buffer input, the last node of the ring
   * - OUT
     - output
     - clock output
   * - VDD
     - supply
     - cell supply, 1.0 V to 1.8 V
   * - VSS
     - supply
     - ground and substrate

2. Devices
==========

The devices are listed below. Every width is 0.42 um. Each column is a
series string of equal devices with a dummy at each end, as in the long
buffer, and the short inner devices are drawn alone.

.. list-table::
   :header-rows: 1
   :widths: 22 28 50

   * - Device
     - Drain, gate, source
     - Size (W/L in um)
   * - MP1, outer input PMOS
     - pmid, IN, VDD
     - 0.42/15, one device with two dummies
   * - MP2, inner input PMOS
     - OUT, IN, pmid
     - 0.42/0.5
   * - MN2, inner input NMOS
     - OUT, IN, nmid
     - 0.42/0.5
   * - MN1, outer input NMOS
     - nmid, IN, VSS
     - column of two 0.42/15
   * - MPF, feedback PMOS
     - VSS, OUT, pmid
     - column of four 0.42/15
   * - MNF, feedback NMOS
     - VDD, OUT, nmid
     - column of six 0.42/15

The NMOS devices sit in a p-tap ring and the PMOS devices in an n-tap ring,
two regions stacked in the cell, each column snaking through the rows of
its region. The cell is 1159.5 um2, and ``wake_osc_schmitt`` is 3968.9 um2
against 3710.8 um2 for ``wake_osc`` (signoff run of commit 21ab4af).

3. Sizing
=========

The four input gates present 19.32 um2 of gate area to the ring, against
22.05 um2 for the long buffer, so that the four MIM-loaded ring nodes still
carry at least 1.5 times the buffer's gate capacitance. The input capacitance
of both cells, measured the same way on their extracted netlists, is given in
``doc/studies.rst`` section 3.1.

The outer input devices limit the through-current in both halves of the
period. While OUT is low and IN falls, MP1 feeds the feedback PMOS, which
OUT holds on. While OUT is high and IN rests near its lowest level, the
feedback NMOS feeds MN1. In both cases the feedback device is on and the
outer input device alone sets the current, as the long buffer's own devices
do. MP1 and MN1 therefore keep the long buffer's structure at 15 um instead
of 17.5 um. At 16 um the extracted cell presented 100.3 % of the long
buffer's input capacitance, because its input wiring is longer.

The inner devices carry only the current that switches OUT, so they are
short. They are 0.5 um and not the kit's 0.15 um, because the 0.15 um
devices have the higher threshold (``doc/sizing_leakage.rst``), and with them
OUT rose several times more slowly at 1.0 V.

The feedback devices set the hysteresis, and their gates load OUT. Short
feedback devices give a wide hysteresis, so IN falls further below the
switching point of an inverter while MP1 conducts, and the power at 1.8 V
rises. Long feedback columns narrow the hysteresis but put their gate area
on OUT, which the inner devices charge slowly at 1.0 V. The columns of four
and six 0.42/15 um devices were chosen as the ones that drew the least power
while OUT rose no more slowly than with the long buffer at tt, 27 C, 1.2 V
and at fs, 0 C, 1.0 V. The NMOS column is the longer one, because it carries
MN1's current while OUT is high, and six devices drew less than four at
every point run.

The comparisons of candidates in this section come from exploratory
transients of schematic cells (Gear integration, gmin 1e-18) after the
extracted Osc A ring, outside the project's benches. The 100.3 % is the
reading of section 3.1 of ``doc/studies.rst`` on an earlier layout with
16 um outer devices. These runs chose the sizes, and the built cell is
judged by the benches alone.

4. Trip points
==============

The trip points of the extracted cell are read from an up and a down DC
sweep of IN at tt, 27 C (``doc/studies.rst`` section 3.1). The upper trip
lies at 51 % to 53 % of VDD and the lower at 33 % to 36 %, so the hysteresis
is 183 mV at 1.0 V, 228 mV at 1.2 V and 273 mV at 1.8 V. The lower trip
must lie above the lowest level of the ring node, and the hysteresis must
exceed the step that an OUT edge couples into the ring node through the
input gates. OUT's fall steps the node down by about 10 mV at tt, 27 C,
1.5 V in the exploratory runs above, where the upper trip lies close to the
node's mid-level. Every run of the extracted block gives exactly one OUT
rise per ring period (``doc/studies.rst`` sections 3.2 and 3.4).

5. Figures of the block
=======================

``wake_osc_schmitt`` starts after about one period, gives full swing and one
OUT rise per ring period at every point run, at tt, 27 C from 1.0 V to 1.8 V
and at the 20 corner points of the specification. At tt, 27 C it draws more
than ``wake_osc``, from 18 % more at 1.0 V to 94 % more at 1.4 V, because the
hysteresis holds OUT low while IN falls past an inverter's switching point
and MP1 conducts more. Its figures and the comparison with the Letter are in
``doc/studies.rst`` section 3.
