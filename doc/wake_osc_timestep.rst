.. written by python3 -m vernal_tick.studies.timestep (make timestep); do not edit

The tran bench was run through signoff sim on the extracted netlists with its step capped at 1/2000 and at 1/8000 of the period (make timestep, the run of commit 4111d7c). It gave the figures below.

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
     - 266.22 Hz
     - 266.24 Hz
     - +0.009 %
   * - ``wake_osc_schmitt``
     - ff, 60 C, 1.8 V
     - power
     - 14.034 nW
     - 14.081 nW
     - +0.335 %
   * - ``wake_osc_schmitt``
     - tt, 27 C, 1.2 V
     - freq
     - 21.105 Hz
     - 21.105 Hz
     - +0.001 %
   * - ``wake_osc_schmitt``
     - tt, 27 C, 1.2 V
     - power
     - 0.15261 nW
     - 0.15401 nW
     - +0.919 %

The largest moves are +0.009 % in frequency (wake_osc_schmitt, ff temp=60 vdd=1.8) and +0.919 % in power (wake_osc_schmitt, tt temp=27 vdd=1.2).
Every figure moved by less than 1 %, so the cap of 1/2000 stands.
