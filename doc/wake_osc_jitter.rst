.. written by python3 -m vernal_tick.jitter (make jitter); do not edit

The figures below come from make jitter, the run of commit ee372d2, at tt, 27 C, 1.2 V.

The noise densities of the two devices of a stage that conduct during a slow fall are
read by ``.noise`` over 20 Hz to 1000 Hz, where each is flat,
and the bench's sources are sized from them.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 14 16

   * - Device
     - VDS
     - Drain current
     - Density
     - Over 2qI
     - Source rms
   * - starved NMOS
     - 0.962 V
     - 2.455e-11 A
     - 3.828e-31 A^2/Hz
     - 0.049
     - 1.956e-14 A
   * - switching NMOS
     - 0.000 V
     - 5.391e-21 A
     - 3.247e-24 A^2/Hz
     - n/a
     - 5.698e-11 A

The ring nodes, each held at 0.962 V (the middle of a fall from VDD to the stage trip),
carry the capacitances below at 1 MHz on the extracted netlist. Each fall is
the node's charge over 0.477 V at the starved device's current.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Node
     - Capacitance
     - Fall
   * - ``xring_n1``
     - 382.1 fF
     - 7.42 ms
   * - ``xring_n2``
     - 382.2 fF
     - 7.42 ms
   * - ``xring_n3``
     - 382.2 fF
     - 7.42 ms
   * - ``xring_n4``
     - 382.1 fF
     - 7.42 ms
   * - ``ring``
     - 346.1 fF
     - 6.72 ms

The hand estimate and the bench give the period jitter below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Reading
     - Period
     - Period jitter
   * - hand, falls from the node capacitances
     - 36.42 ms
     - 93.4 ppm
   * - hand, falls scaled to the bench's period
     - 47.70 ms
     - 81.6 ppm
   * - bench, 100 periods
     - 47.70 ms
     - 89.4 ppm
   * - bench with every source at zero, 100 periods
     - 47.70 ms
     - 11.4 ppm

The bench reads 0.96 times the hand estimate,
within the factor of 2 that the two must meet. With 100 periods its statistical error is about 7 %.
The switching NMOS is left out of the hand estimate, because its noise current
circulates through its own channel and barely reaches the falling node.
The kit's model gives the starved device 0.049 of the full shot noise 2qI,
so a jitter from 2qI would read 423 ppm by the same hand estimate.
