..
   ===========================================================================
   design_review.rst  plan findings of wake_osc and their tests
   ===========================================================================

=======================
wake_osc design review
=======================

``wake_osc`` is a five-stage ring of starved inverters (Osc A) with a
long-device output buffer. It runs straight from a 1.0 V to 1.8 V cell and
idles at picowatts, so every leakage path and every model limit counts. The
plan was examined against the locked specification before any design work,
with ngspice runs of the exploratory schematic deck and variants of it (ideal
stage loads, gmin 1e-18). No run was made on a layout. The fixes are carried
in the architecture, and no requirement was eased.

1. Findings on the plan
=======================

The first step of the work built the stage cell ``osc_a_stage``, the buffer
cell ``long_buffer``, the device size checks of ``tests/test_devices.py`` and
the primitive tests of ``tests/test_primitives.py``. The second added the
sizing model and its tests in ``tests/test_sizing.py``. The third built the
``wake_osc`` block with its tran bench (``doc/wake_osc.rst``). Every other
check named below is added by a later part of the work, as the last column
states.

The table below lists each finding with its failing case, its severity, the
fix, and the test or run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 27 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - R1
     - The start-up figure as first written reads -0.001 to 0.022 periods at
       all 21 points, because OUT follows VDD during the ramp while the
       buffer input sits low. A ring stuck at DC for ten periods would pass.
     - high
     - Start-up is timed from the first 90 % rise of OUT that follows a
       moment after the ramp at which OUT was below 10 % of VDD.
     - ``tests/test_tran_bench.py`` feeds the measurement of the tran bench
       a waveform that starts four periods late, which reads 5, and one that
       starts at once, which reads 1.0. The startup row reads 0.85 to 1.04
       periods on the extracted block (signoff run of commit b025021).
   * - R2
     - At 1.8 V the ring nodes reach only 0.36 V to 0.77 V, while the buffer
       trips at 0.65 V to 0.75 V. At fs, 0 C, 1.8 V an extra 10 fF to 20 fF
       on the buffer input node (or a fifth MIM load there) keeps OUT low,
       and no frequency is printed.
     - high
     - The buffer input node carries no MIM and is the lightest node of the
       ring. The other four nodes carry at least 1.5 times the buffer gate
       capacitance. The buffer trip point must lie 150 mV or more from both
       the lowest and the highest level of its input node at every point.
     - The sizing model reports the swing margin at every grid point and
       flags one under 150 mV (``doc/sizing.rst``). The vol, voh and
       freq_range rows are met at 1.8 V on the extracted layout of
       ``wake_osc``, whose buffer input node carries no MIM.
   * - R3
     - The typical frequency cannot be centred near 100 Hz. The starved
       device's own drain capacitance (about 0.6 fF per um) grows with its
       leakage. Widths of 40, 330 and 1000 um give 12.2, 42 and 53 Hz at tt,
       27 C, 1.2 V without junction areas, and 11, 29 and 33 Hz with them.
     - high
     - The centre is about 35 Hz, set by the stage capacitance and the buffer
       gate area, with junction areas in the sizing model. Margins are
       restated from the extracted figures.
     - The sizing model, with junction areas, gives its grid in
       ``doc/sizing.rst`` and is set beside schematic transients at five
       points; ``tests/test_sizing.py`` compares it at tt, 27 C, 1.2 V
       within 30 %. freq_tt reads 20.97 Hz on the extracted layout, and
       ``doc/sizing.rst`` sets the model beside the extracted block at the
       21 binding points.
   * - R4
     - The planning table left out the slowest and fastest points. Over the
       20 corner points the deck runs from 0.81 Hz (fs, 0 C, 1.0 V) to
       172 Hz (sf, 60 C, 1.8 V), a spread of about 210 times rather than 44.
     - high
     - The planning table and the margins are restated from all 20 points.
     - The sizing model's grid over the five corners, 1.0 V to 1.8 V and
       0 C to 60 C, in ``doc/sizing.rst``. freq_range reads 1.294 Hz to
       310.3 Hz on the extracted layout of ``wake_osc``.
   * - R5
     - The model-range rule allowed sizes that stop ngspice. A
       ``pfet_01v8`` of W 0.52 um to 0.55 um and L 8 um to 16 um is fatal at
       ff (Pclm negative), which would void every ff run. The fault of
       ``nfet_01v8`` 0.42/20 um at ss was also confirmed.
     - medium
     - Every device size is run through an ngspice operating point at all
       five corners and at 0 C and 60 C, and a size that ngspice refuses is
       refused. Long devices are series columns of shorter ones.
     - ``tests/test_devices.py`` runs the operating-point check at all five
       corners and at 0 C and 60 C. It refuses ``nfet_01v8`` 0.42/20 um at
       ss and ``pfet_01v8`` 0.55/10 um at ff. ``tests/test_primitives.py``
       shows that a cell with the refused NMOS draws nothing.
   * - R6
     - The buffer-length fault was not caught while the columns were kept.
       Each device of a column of two or four cut to 0.15 um gave 0.48 nW to
       0.87 nW at tt, under the 1 nW limit of power_tt.
     - medium
     - The patch replaces each buffer column by one 0.15 um device, and the
       expected figure is recorded before the catch is claimed. Single
       devices gave 2.0 nW.
     - The ``buffer_short_length`` fault against spec:power_tt, caught at
       5.01 nW (section 7).
   * - R7
     - Tying the starving gate of one stage to VDD moves tt only to 15 Hz to
       17 Hz, inside freq_tt.
     - medium
     - The patch changes the starved-stack primitive, so that every stage is
       tied. That gave 621 kHz.
     - The ``starve_gate_vdd`` fault against spec:freq_tt, caught at
       218.5 kHz (section 7).
   * - R8
     - A short across one starving device gives 14.0 Hz and 0.30 nW at tt,
       inside both freq_tt and power_tt.
     - low
     - None in the design. LVS catches the short, and its frequency entry
       stays as a listed miss with its measured figure.
     - The ``short_starving_device`` fault against lvs, caught, and its
       frequency entry ``short_starving_device_freq``, a listed miss at
       25.0 Hz in ``signoff/pending`` (section 7).
   * - R9
     - The CI budget did not add up. The locked table implies about 54 bench
       runs (20 corner points, 1 typical point, 30 mismatch samples and
       3 fault runs), which take 40 minutes on 2 cores at 90 s each, before
       DRC, LVS and extraction of four layout fault copies.
     - medium
     - Each run must stay under 60 s on the extracted netlist, about
       27 minutes in all. The first extracted run at fs, 0 C, 1.0 V is timed
       before the period count is fixed.
     - One tran run on the extracted netlist at fs, 0 C, 1.0 V took 28.9 s
       with eight counted periods (``doc/wake_osc.rst``). The time of the
       whole CI run is given in each closing note.
   * - R10
     - The plan quoted a stage gain of -2.6 at sf, 0 C, 1.0 V from a run at
       the default gmin of ngspice. With gmin 1e-18 the gain is -38 to -115
       with a 1 um switching PMOS, and -0.05 at tt with a 0.15 um one.
     - low
     - The hazard table is corrected. The DC-lock rule stays (switching
       PMOS of 0.5 um or longer), and ``osc_a_stage`` uses a 1 um switching
       PMOS.
     - ``gmin=1e-18`` is set in the [spice] options of the sign-off
       configuration and in every deck of the sizing model. The model
       reports the stage gain at every grid point and flags a magnitude of
       2 or less, and ``tests/test_sizing.py`` requires the transient
       frequency to move by less than 5 % between gmin 1e-18 and 1e-20.

2. Later cases
==============

Two further cases were raised on a later reading of the plan. The first was
run on the schematic, and the second was checked against the help of the
sign-off command.

Case 1 was run on the exploratory deck at schematic level, with ideal 100 fF
stage loads, a 10 fF load on OUT and gmin 1e-18. The buffer trip point comes
from a DC sweep of the buffer alone, and the input span is the change of the
buffer input over the 10 % to 90 % rise of OUT. The figures of these runs are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - tt, 27 C, 1.2 V
     - fs, 0 C, 1.0 V
   * - Frequency
     - 12.2 Hz
     - 0.81 Hz
   * - OUT rise time, 10 % to 90 %
     - 0.22 ms
     - 2.77 ms
   * - OUT fall time, 90 % to 10 %
     - 0.044 ms
     - 0.63 ms
   * - Buffer trip point
     - 0.434 V
     - 0.388 V
   * - Buffer input slope at the trip point, falling
     - 18.8 mV/ms
     - 1.49 mV/ms
   * - Buffer input span over the OUT rise
     - 5.4 mV
     - 4.8 mV
   * - OUT slope at mid-rail, rising
     - 6.5 V/ms
     - 0.39 V/ms
   * - OUT rise time, 10 mV step down on VDD at mid-rail
     - 0.26 ms
     - 3.57 ms
   * - OUT rise time, 10 mV step up on VDD at mid-rail
     - 0.20 ms
     - 2.37 ms

At fs, 0 C, 1.0 V a 10 mV change of VDD moves the buffer trip point by 4.5 mV, which
is nearly the whole input span of the OUT edge. The step down at mid-rail cut
the OUT slope from 0.39 V/ms to 0.012 V/ms and kept OUT between 0.500 V and
0.503 V for 0.1 ms. OUT fell back by no more than 0.014 mV in any of these
runs.

The outcome of each case is given below.

.. list-table::
   :header-rows: 1
   :widths: 5 32 10 53

   * - Case
     - Claim
     - Outcome
     - Reason and action
   * - 1
     - OUT has millisecond edges and no hysteresis, so it may not clock a
       standard-cell counter reliably. A 10 mV supply dip moves the buffer
       trip by a few mV and could reverse OUT mid-edge, a flop clocked near
       mid-rail can count twice, and its short devices draw crowbar current
       throughout the edge. A current-limited regenerative stage with
       hysteresis after the long inverter is suggested, with its own bench
       that clocks a ``sky130_fd_sc_hd`` toggle flop from OUT under supply
       dips.
     - still open
     - The schematic-level runs of the exploratory deck at tt, 27 C, 1.2 V
       and at fs, 0 C, 1.0 V with a 10 fF load on OUT bear out the slow
       edge. OUT rises in 2.77 ms at fs, 0 C, 1.0 V, and a 10 mV step on
       VDD at mid-rail stalls it there and stretches the rise to 3.57 ms.
       No reversal of OUT was seen, and no flop was simulated. ``wake_osc``
       keeps the plain long inverter ``long_buffer``. The timer tile of the
       next release places an edge-restoring stage with hysteresis between
       OUT and its first flop, with current-limited input and feedback
       paths. Its bench clocks a real ``sky130_fd_sc_hd`` toggle flop
       through that stage with a 10 mV step on VDD at the crossing, and
       must see one count per period and an edge under 50 ns at every
       corner, fs, 0 C, 1.0 V included. The case stands on the pending row
       of the timer tile (S4 in section 3).
   * - 2
     - The locked freq_spread row (samples = 30, no ``corners`` key) runs at
       all five corners, which makes 150 samples and breaks the CI budget.
     - wrong
     - The help of the sign-off command (``signoff help spec``) reads
       "samples = 30: mismatch with fixed seeds, at the typical corner or
       its corners." The freq_spread row names no corners and sets
       ``at = {vdd = 1.2, temp = 27}``, so it runs 30 samples at tt, 27 C,
       1.2 V. That is the count that the CI budget holds.

3. Findings on the changed plan
===============================

The plan was read again once the first cells were laid out, and four more
cases were worked through with ngspice runs of the extracted cells and
variants of them (ideal stage loads, gmin 1e-18). The sizing model and its
schematic transient now repeat each case that can be simulated
(``make sizing-leakage`` and ``make sizing-trade``, ``doc/sizing.rst``
sections 8 and 9).

The table below lists each finding in the same form as section 1.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 27 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - S1
     - A shorter starved length was named as a way to speed the ring. At
       tt, 27 C the kit's ``nfet_01v8`` leaks least at 0.15 um and most at
       0.18 um (0.0196 and 0.0965 pA/um against 0.0816 pA/um at 0.5 um,
       VDS 0.6 V). On the first extracted sizes (4 fingers, buffer 10 um,
       170 fF loads) the review found that 0.18 um sped tt only 1.57 times
       and lifted the buffer input's lowest level at fs, 0 C, 1.8 V to
       34 mV above the buffer trip, so OUT stopped. With the extracted
       wiring scaled to 4 fingers the model puts that level at 0.765 V
       against a trip of 0.745 V, and OUT stops in its schematic transient.
     - high
     - The starved length stays at 0.5 um, and the ring is sped by starved
       width (S2).
     - ``make sizing-leakage`` prints the off-current per um against length
       at all five corners and 0, 27 and 60 C (``doc/sizing.rst``
       section 8), and ``tests/test_leakage.py`` compares its tt, 27 C row
       with the planning figures. ``tests/test_trade.py`` runs the model on
       the 0.18 um case at fs, 0 C, 1.8 V, where it must raise the swing
       flag.
   * - S2
     - A lighter buffer with lighter loads at the first width broke
       power_ff_hot. With 4 fingers, a 2.5 um buffer and 51 fF loads the
       review read 16.0 Hz at tt and 52.1 nW at ff, 60 C, 1.8 V, nearly all
       buffer crowbar, which grows about as the inverse of the buffer
       length.
     - high
     - The centre is set by starved width and buffer length together. The
       cells carry 28 fingers of 10/0.5 um, a 17.5 um buffer and 172 fF
       loads (``doc/sizing.rst`` section 1), which draw 10.49 nW at ff,
       60 C, 1.8 V after extraction (``doc/wake_osc.rst``).
     - ``make sizing-trade`` prints frequency at tt and at fs, 0 C, 1.0 V,
       power at ff, 60 C, 1.8 V, the least swing margin at 1.8 V and the
       area over starved fingers and buffer length, with the power flag
       read from the locked limits (``doc/sizing.rst`` section 9).
       ``tests/test_trade.py`` sets the chosen sizes beside a schematic
       transient at ff, 60 C, 1.8 V within 30 %, and requires the model to
       flag the review's case. With the extracted wiring scaled to 4 fingers
       the model reads 57.4 nW there and its schematic transient
       59.5 nW.
   * - S3
     - The order of work lays the cells out before the sizing model sizes
       them, and adds the layout check and its faults after the parts
       they guard.
     - medium
     - None needed. The cells are regenerated from their sizes by ``make``,
       so a resize costs a run and not a redesign, and the sizes of
       ``osc_a_stage`` and ``long_buffer`` were set by the model before the
       block was signed off. A fault comes with or after the part that it
       guards, never before.
     - None beyond the existing rows.
   * - S4
     - The plan gave a supply dip as the cause of a double count. A
       ``sky130_fd_sc_hd__dfrtp_1`` toggle flop counted twice on a 0.22 ms
       clock ramp with a clean supply at tt, 27 C, 1.2 V, and once on a
       10 us ramp. A Schmitt trigger with current-limited inputs but
       unlimited feedback devices drew 0.57 nW at 30 Hz.
     - low
     - The edge-restoring stage belongs to the timer tile, with both its
       input and its feedback paths current-limited and its own line in
       the tile's power budget (section 2, case 1).
     - Not built. The case stands on the ``vernal_tick:release:timer_tile``
       row of ``signoff/pending``: a real toggle flop clocked through the
       stage with a 10 mV step on VDD at the crossing, one count per period
       and an edge under 50 ns at every corner.

4. Findings on the model repair
===============================

The plan was read again once ``wake_osc`` was signed off, with schematic runs
of the committed cells and ``signoff`` runs on a copy of the project. The
finding on the sizing model's wiring is entered below in the same form as
section 1. The findings on the rival blocks are entered with those blocks.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 27 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - T2
     - A wiring term taken from the extracted block moves every model point
       by about 1.18 and brings 20 of the 21 binding points inside 10 %, but
       ff, 0 C, 1.8 V read only 1.041 times the extracted figure and would
       fall to about -10 %.
     - medium
     - The wiring comes from the extraction and is not fitted. The point
       departed because the tran bench counted a trapezoidal ringing on
       OUT's first rise as two more rises and read 6.035 Hz where the ring
       ran at 5.281 Hz. The bench now integrates with Gear's method and
       reads 5.283 Hz there (``doc/sizing.rst`` section 7).
     - ``make sizing-extracted`` with the wiring of ``make sizing-wiring``
       on the signoff run of commit b025021: every binding point inside
       10 % in frequency and power (``doc/sizing_extracted.rst``).

5. Findings on the rivals
=========================

The same reading of the plan ran ``wake_osc_b`` and a Schmitt-trigger
buffer on the schematic with the committed cells. Its two findings on the
rivals are entered below. The finding on the model repair that it raised
with them (T2) is in section 4.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 27 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - T1
     - ``wake_osc_b`` with the Osc A devices, loads and long buffer gave
       full swing at OUT at 1.0 V only of 1.0, 1.2, 1.5 and 1.8 V on the
       schematic. Each fall of an Osc B stage starts with a step, because
       the output shares its charge with the foot node and the starved
       drain on it, so the ring ran about 7 times faster than Osc A (173 Hz
       against 25.6 Hz at tt, 27 C, 1.2 V), the foot no longer leaked to
       VSS between falls, and the buffer input stayed between 0.51 V and
       1.20 V at 1.2 V. A block whose buffer never switches drew 0.257 nW
       against 5.13 nW for Osc A at tt, 27 C, 1.8 V, which a table of OUT
       figures alone would show as a saving.
     - high
     - Osc B is not re-sized. The ``ring`` bench reads each ring at the
       buffer input node (frequency at the node's own mid-level, lowest
       and highest levels, the block's power over those periods), and the
       study prints it beside the OUT result at every supply, with "no full
       swing" where OUT gives no clock and the energy per cycle of each
       ring. Extracted, Osc B gives no full swing at any supply from 1.0 V
       to 1.8 V, because its buffer input falls no lower than 0.345 V at
       1.0 V and 1.145 V at 1.8 V, and its ring runs 7.07 to 7.84 times as
       fast as Osc A's.
     - ``make study`` of commit 976f87f: ``doc/studies.rst`` section 1.
       The ring rows
       ``osc_a_ring_*`` and ``osc_b_ring_*`` of every signoff run at tt,
       27 C, 1.2 V. ``tests/test_studies.py`` (a point without OUT figures
       prints as no full swing, never as a number) and
       ``tests/test_ring_bench.py``.
   * - T3
     - A Schmitt trigger with 0.42/5 um input and feedback devices on the
       Osc A ring gave extra OUT rises at every point run: 42 against 27
       ring periods at fs, 0 C, 1.0 V, 73 against 65 at tt, 27 C, 1.2 V and
       309 against 283 at ff, 60 C, 1.8 V. The OUT edge couples back
       through the input gates into the slow ring node (1.905 V on it at
       ff, 60 C, 1.8 V, above VDD) and carries it back across the trip
       point, so an edge count read 5.06 Hz where the ring ran at 1.69 Hz.
     - high
     - The tran and ring benches count the ring's periods at the buffer
       input node over the window of their OUT figures and print
       ``edges_per_period``, the least and the greatest count of OUT rises
       in one ring period. A rise of the node through its mid-level opens a
       period only after the node has fallen under a quarter of its swing,
       so that a kick of the node is not read as a period. The project rows
       ``edges_per_period`` and ``edges_per_period_tt`` hold ``wake_osc``
       at exactly one at the 21 points of the specification, and
       ``schmitt_edges`` prints the Schmitt rival's count. The Schmitt
       trigger is sized with 15 um outer input devices, 0.5 um inner
       devices and feedback columns of four and six 0.42/15 um devices
       (``doc/schmitt_buffer.rst``). Its hysteresis of 183 mV to 273 mV is
       far above the kick that OUT's fall gives the ring node, and its
       extracted block gives one OUT rise per ring period at every point
       run, fs, 0 C, 1.0 V included. The review's own 0.42/5 um cell, run
       in the Schmitt rival's tran bench on the schematic, also gives one
       rise per period at the four points of the finding with Gear
       integration, and at the three points that print with the
       trapezoidal rule. That rule moved its power by up to 2.44 times at
       the bench's step cap (make study of commit 21ab4af), and by up to
       1.25 times once the Schmitt rival's deck placed breakpoints at the
       edges of OUT (make study of commit 74fede1). It prints no figures
       at fs, 0 C, 1.8 V, so the
       review's count is not reproduced here, and its deck's integration
       and way of counting are not known. The kick itself is real: it takes
       the ring node back across its mid-level at 1.3 V to 1.6 V, which the
       ring bench now passes over by the same quarter rule.
     - Project rows ``edges_per_period`` and ``edges_per_period_tt`` of
       every signoff run, and the stretch row ``schmitt_edges``.
       ``tests/test_tran_bench.py`` and ``tests/test_ring_bench.py`` (a
       clean OUT, a glitch 2 ms after a rise, a ring period split in two, a
       kick across the mid-level, and a node that never crosses, which
       prints no figure). ``make study`` of commit 74fede1:
       ``doc/studies.rst`` sections 3.2, 3.4 and 3.5.

The reading's other cases held on the extracted blocks. The header-less
ring runs within 0.09 % of Osc A's frequency and 0.02 % of its power at
every supply from 1.0 V to 1.8 V, so the study adds the header-width sweep
(``doc/studies.rst`` section 2). The tran bench at first ran all six of its
probes at each Osc B point without an OUT figure, about 170 s on the
extracted netlist, which would have taken most of the rivals' CI share. It
now stops probing a ring whose OUT stays put, after about 10 s
(``doc/wake_osc.rst`` section 3).

6. Findings on the datasheet, proofs and faults step
====================================================

The plan was read again once the rivals and their studies were built, with
ngspice runs of the extracted netlists, ``signoff extract`` and
``signoff sim`` on a copy of the project. Its findings on the netlist that a
layout fault leaves (U1), on the tran bench's probe (U2, U4) and on the CACE
datasheet (U3, U5) are entered below in the same form as section 1.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 27 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - U1
     - A layout that does not match its schematic is extracted with its
       port names only. The short's frequency entry then stopped on
       ``no such vector as 'v(xdut.ring)'`` and gave no figure, which
       counts as a crash and not as a result.
     - high
     - ``wake_osc.block_layout`` puts a plain label ``ring``, which is no
       port, on the metal4 jog from the ring's output to the buffer input
       in the top cell of every block. The extraction names that net from
       the label whatever LVS finds. The blocks pass drc, lvs and pex with
       the label (commit 57cb7d7).
     - The ``short_starving_device_freq`` entry of every faults run prints
       its frequency (section 7). ``tests/test_blocks.py`` requires the
       label on metal4, as no port, on the ring net of each block.
   * - U2
     - With every starving gate tied to VDD the ring runs at about
       219 kHz, and the fixed 10 ms first probe held about 2,190 of its
       periods. One run took 417 s and 985 MB, seven times the 60 s cap of
       a run.
     - medium
     - The probes run from the end of the ramp, the first 150 us past it
       and the retries from 9.6 ms past it, four times as far each time. Where the counted run would end
       more than 16 periods from zero, its step cap is 1/2000 of a
       sixteenth of the run, because the cap of 1/2000 of a 4.6 us period
       held over the 100 us ramp alone costs about 43,000 steps
       (``doc/wake_osc.rst`` section 3.1).
     - A copy of commit 450946e with every starving gate tied to VDD, in
       the schematic and the layout, read 218.5 kHz and 1699 nW at tt,
       27 C, 1.2 V from its first probe, in 41 s of ngspice time. The
       deck of commit 49a57ff on such a copy took 791 s.
       ``tests/test_tran_bench.py`` finds a synthetic 219 kHz ring in one
       probe.
   * - U4
     - The bench read OUT at the end of the ramp inside its fixed 10 ms
       first probe, so a ramp longer than that voided every row. With a
       30 ms ramp ``signoff sim`` reported that ``out_at_ramp`` found
       nothing.
     - medium
     - Each probe runs a span past the end of the ramp, never shorter than
       the ramp.
     - The project rows ``startup_slow_ramp_tt`` and
       ``startup_slow_ramp_fs`` of every signoff run, from 10 ms and 1 s
       ramps (0.235 to 0.903 periods in the signoff run of commit 80a6375,
       ``doc/wake_osc.rst`` section 3.3). ``tests/test_tran_bench.py`` and
       ``tests/test_ring_bench.py`` give figures from ramps of 30 ms and
       1 s.
   * - U3
     - The pytest suite runs before ``signoff run``, so a test that runs
       CACE finds no extracted netlist in a clean clone and a stale one on a
       working tree. A netlist copied before the last layout build is older
       than the GDS, and CACE then extracts the layout again with its own
       Magic script.
     - medium
     - The CACE test takes its netlist from ``signoff extract`` after the
       layout build, and ``make datasheet`` copies it after the GDS is
       built. Before CACE starts, both copies must equal signoff's netlist
       and be newer than the GDS. After the run, the deck of every run must
       include that netlist, equal to signoff's byte for byte, and CACE's
       flow log must say that it took both netlists as up to date and
       extracted nothing.
     - ``tests/test_datasheet.py`` runs CACE at tt, 27 C, 1.2 V and 1.8 V
       on the netlist of ``signoff extract`` in every CI run, and fails on a
       missing copy, a copy older than the GDS, a copy that differs from
       signoff's, a deck that includes another netlist, and a flow log that
       names an extraction. ``make datasheet`` of commit c09d8fb counted all
       67 runs on signoff's netlist.
   * - U5
     - A template that carries the bench's ``.param vdd=1.2`` line runs every
       condition at 1.2 V, because the last ``.param`` of a name wins in
       ngspice and CACE appends no supply after the deck. A check at 1.2 V
       alone, and a second reading of the same raw file, would both agree.
     - medium
     - ``xschem/bench.sh`` writes the template with CACE's header in place
       of the bench's supply line and stops where that line is missing or a
       fixed supply survives. The second reading fails where the last sample
       of v(VDD) is more than 1 mV from the condition's supply.
     - ``tests/test_datasheet.py`` holds the template free of a fixed
       supply and its control block equal to the bench's, and reads the CI
       run at 1.8 V against its supply. In ``make datasheet`` of commit
       c09d8fb every one of the 67 runs ended within 1 mV of its supply,
       and tt, 27 C read 20.97 Hz and 0.1008 nW at 1.2 V against 23.41 Hz
       and 5.337 nW at 1.8 V.

The same reading asked whether the bench's figures had settled at a step
cap of 1/2000 of the period. ``make timestep`` on commit 4111d7c moved the
frequency by at most 0.009 % and the power by at most 0.335 % at the
four points of the check, tt, 27 C, 1.2 V, ff, 60 C, 1.8 V and fs, 0 C,
1.8 V for ``wake_osc`` and ff, 60 C, 1.8 V for ``wake_osc_schmitt``, so the
cap stands. At the Schmitt rival's typical point the power moved by
0.919 %, and a 1/4000 run read 1.5 % under the 1/2000 one, because at
1/2000 the charge of single periods reads up to 6.6 % under the mean at
1/8000. That figure stands on a pending row (``doc/wake_osc.rst``
section 3.4).

7. Planted faults and the layout check
======================================

The faults of the plan are built as ``[[fault]]`` entries of
``signoff/wake_osc.toml`` (``doc/wake_osc.rst`` section 6), and the
specification's proof of guard rings and dummies as ``make layout-check``
(``doc/wake_osc.rst`` section 5). Each is set below beside the finding that
shaped it, with the figure of the clean-clone CI run of commit f1846c0.

.. list-table::
   :header-rows: 1
   :widths: 24 14 30 32

   * - Fault or proof
     - Finding
     - Caught by
     - Figure
   * - ``starve_gate_vdd``
     - R7, U2
     - spec:freq_tt
     - 218.5 kHz and 1699 nW against 10 Hz to 1 kHz, its ngspice run 46 s
   * - ``buffer_short_length``
     - R6
     - spec:power_tt
     - 5.01 nW against at most 1 nW
   * - ``short_starving_device``
     - R8
     - lvs:wake_osc
     - 18 nets in the layout against 19 in the schematic
   * - ``short_starving_device_freq``
     - R8, U1
     - spec:freq_tt, missed and listed in ``signoff/pending``
     - 25.01 Hz and 0.334 nW, inside freq_tt, printed through the labelled
       ring node
   * - ``well_spacing_cut``
     - plan section 8
     - drc:wake_osc
     - nwell.2a, from Magic and KLayout
   * - ``guard_ring_missing``, ``guard_ring_gap``
     - plan section 8
     - ``make layout-check``
     - the lines of the open p-tap and n-tap rings
   * - ``dummy_missing``, ``dummy_missing_last``
     - plan section 8
     - ``make layout-check``
     - one line each, at the two ends of the buffer's NMOS column
   * - layout check (the specification's proof of rings and dummies)
     - plan section 7
     - every built cell, in every CI run ahead of ``signoff run``
     - 13 of 13 cells pass, and the four layout faults fail

8. Crossings and the studies on today's deck
============================================

The crossings of the transistor corners with the kit's capacitor and resistor
corners (``doc/wake_osc.rst`` section 8) and the Schmitt rival's step-cap
question raised the cases below, entered in the same form as section 1.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 27 26

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - W1
     - On the extracted netlist the buffer input's swing margin at fs,
       0 C, 1.8 V is 139 mV with typical passives and 99 mV with the cap
       key low, under the 150 mV of the sizing model's swing rule. The
       model read 175 mV there on the schematic sizes, and the cause of
       the difference was not traced.
     - low
     - None. No binding row reads the margin, and OUT keeps its full
       swing at every crossing (least VOH 96.86 %). A change of the
       loads would move every signed-off figure.
     - ``make crossings`` prints the trip, both levels and the margin at
       every point of ``wake_osc``.
   * - W2
     - The Schmitt rival's power at tt, 27 C, 1.2 V read 0.1526, 0.1504
       and 0.1540 nW at step caps of 1/2000, 1/4000 and 1/8000 of the
       period. The solver crossed the trigger's snap in one step in some
       periods and cut the crowbar charge before it short, so the charge of
       single periods scattered by up to 6.6 %.
     - medium
     - The rival's tran and ring decks make their counted run a second
       time with breakpoints around every edge of OUT
       (``doc/wake_osc.rst`` section 3.4). Both now move by under 0.07 %
       from 1/2000 to 1/8000 and lie within 0.09 % of the cap alone at
       1/64000.
     - ``make timestep`` of commit b67e926 (tran deck), the ring deck's
       runs of commit f8c23cb, and ``tests/test_tran_bench.py``.
   * - W3
     - ``doc/studies.rst`` carried the figures of ``make study`` of commit
       21ab4af, before the tran bench's probes changed and before W2.
     - low
     - ``make study`` of commit 74fede1 rewrote it. The ``wake_osc``,
       Osc B and header-less figures moved by at most 0.07 %. The Schmitt
       rival's power rose by 1.2 % (1.8 V) to 10.1 % (1.3 V), so the long
       buffer's saving at tt, 27 C rose from 33.9 % to 36.7 % on average
       (15.3 % at 1.0 V to 48.3 % at 1.4 V), against the Letter's 49 %.
       With the breakpoints the trapezoidal rule's power on the review's
       Schmitt trigger lies within 1.25 times of Gear's, against 2.44
       times before. The Schmitt rival's start-up at tt and ff, 0 C, 1.0 V
       fell from 1.053 and 1.032 periods to 0.887 and 0.874. The decks of
       commits 21ab4af and 2d94b25, rerun through ``signoff sim`` at tt,
       0 C, 1.0 V, both read 1.053, so the deck with the breakpoints moves
       that reading, although the first rise lies outside the breakpoints.
       The cause was not traced, and the rival's start-up figure carries
       that uncertainty.
     - ``make study`` of commit 74fede1.
