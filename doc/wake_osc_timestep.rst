.. written by python3 -m vernal_tick.studies.timestep (make timestep); do not edit

The tran bench was run through signoff sim on the extracted netlists with its step capped at 1/2000 and at 1/8000 of the period (make timestep, the run of commit b67e926). The Schmitt rival's deck placed its breakpoints at the edges of OUT at the same share of each cap. The runs gave the figures below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 12 16 16 16

   * - Block
     - Point
     - Figure
     - 1/2000
     - 1/8000
     - Move
   * - ``wake_osc``
     - tt, 27 C, 1.2 V
     - freq
     - 20.966 Hz
     - 20.965 Hz
     - -0.002 %
   * - ``wake_osc``
     - tt, 27 C, 1.2 V
     - power
     - 0.10076 nW
     - 0.10074 nW
     - -0.025 %
   * - ``wake_osc``
     - ff, 60 C, 1.8 V
     - freq
     - 264.19 Hz
     - 264.21 Hz
     - +0.009 %
   * - ``wake_osc``
     - ff, 60 C, 1.8 V
     - power
     - 10.49 nW
     - 10.495 nW
     - +0.047 %
   * - ``wake_osc``
     - fs, 0 C, 1.8 V
     - freq
     - 1.553 Hz
     - 1.5531 Hz
     - +0.004 %
   * - ``wake_osc``
     - fs, 0 C, 1.8 V
     - power
     - 5.8225 nW
     - 5.8229 nW
     - +0.005 %
   * - ``wake_osc_schmitt``
     - ff, 60 C, 1.8 V
     - freq
     - 266.21 Hz
     - 266.24 Hz
     - +0.011 %
   * - ``wake_osc_schmitt``
     - ff, 60 C, 1.8 V
     - power
     - 14.094 nW
     - 14.1 nW
     - +0.044 %
   * - ``wake_osc_schmitt``
     - tt, 27 C, 1 V
     - freq
     - 20.595 Hz
     - 20.596 Hz
     - +0.005 %
   * - ``wake_osc_schmitt``
     - tt, 27 C, 1 V
     - power
     - 0.062386 nW
     - 0.062393 nW
     - +0.012 %
   * - ``wake_osc_schmitt``
     - tt, 27 C, 1.2 V
     - freq
     - 21.105 Hz
     - 21.106 Hz
     - +0.006 %
   * - ``wake_osc_schmitt``
     - tt, 27 C, 1.2 V
     - power
     - 0.15615 nW
     - 0.15625 nW
     - +0.068 %
   * - ``wake_osc_schmitt``
     - tt, 27 C, 1.5 V
     - freq
     - 22.139 Hz
     - 22.142 Hz
     - +0.015 %
   * - ``wake_osc_schmitt``
     - tt, 27 C, 1.5 V
     - power
     - 1.0615 nW
     - 1.0618 nW
     - +0.036 %
   * - ``wake_osc_schmitt``
     - tt, 27 C, 1.8 V
     - freq
     - 23.584 Hz
     - 23.587 Hz
     - +0.016 %
   * - ``wake_osc_schmitt``
     - tt, 27 C, 1.8 V
     - power
     - 8.1212 nW
     - 8.1237 nW
     - +0.031 %

The largest moves are +0.016 % in frequency (wake_osc_schmitt, tt temp=27 vdd=1.8) and +0.068 % in power (wake_osc_schmitt, tt temp=27 vdd=1.2).
Every figure moved by less than 1 %, so the cap of 1/2000 stands.
