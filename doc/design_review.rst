Design review
=============

The plan was reviewed before design work by readers who saw only the requirements and the plan.
Each finding below gives the failing case they worked through, its severity, the fix, and the
bench, row or test that now covers it. R1 to R11 come from the first round. S1 to S4 come from a
second reading of the plan, and each was checked by the shortest simulation that could show it.
All figures are from the schematic.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The hold switch (nfet_01v8, L = 1 um) has no overdrive at ss_cold with DET near 1 V, so REF
       keeps its old value and a burst is missed or OUT fires at release.
     - blocker
     - DET idles one VGS above VSS (0.67 to 0.72 V over the corners). The switch is nfet_01v8_lvt,
       W/L = 4/1, gated rail to rail by two inverters on VDDA.
     - Bench ``refhold`` at every corner, DET pulled from 0.56 to 0.91 V, REF from 0 V and from
       VDDA: row ``refhold_zero_error`` (within 0.5 mV). Bench ``wake`` at every corner.
   * - R2
     - With PMOS diode loads near 1.1 V at ss_cold, an nfet_01v8 input pair leaves saturation
       above about 1.0 V of common mode.
     - blocker
     - nfet_01v8_lvt pair in weak inversion, PMOS loads at W/L = 24 (weak to moderate inversion),
       DET's window of R1.
     - Bench ``commonmode`` at 0.6 and 0.85 V at every corner: rows ``commonmode_fall`` and
       ``commonmode_rise``; the bench also prints the first stage's gain and the tail voltage.
   * - R3
     - The zero phase's pole left out RL with the hold capacitor: REF ends 10 mV high at release.
     - blocker
     - RL = 27 kohm, CL = 0.2 pF, switch about 4 kohm: 60 ns at tt, under 90 ns at ss_cold.
     - Rows ``refhold_zero_error``, ``wake_zero_error`` and ``quiet_zero_error``.
   * - R4
     - The offset budget left out the loads: 4.5 sigma plus the other errors exceeded VF.
     - major
     - Input pair 25 um2 each, loads 24 um2 each; VF near 26 mV at tt.
     - Bench ``trip`` with 30 mismatch samples at tt: rows ``trip_fall_mismatch``,
       ``trip_rise_mismatch`` and ``trip_window_mismatch`` (3 sigma). The 300-sample make target
       is still to be run (``signoff/pending``).
   * - R5
     - No row measured the trip points, and the other HYS codes were never simulated.
     - major
     - The hysteresis code adds width to the cross-coupled device that sets VR only, so VF does
       not move with the code.
     - Bench ``trip`` for every code: rows ``trip_fall``, ``trip_rise`` and ``trip_window``.
   * - R6
     - ``enable_to_valid`` read VALID, which the counter raises whatever the analog does.
     - major
     - ``valid_us`` waits for VALID and for REF - DET to lie within 1 mV of the value a perfect
       zero gives (see S3).
     - Bench ``wake``, row ``enable_to_valid``; ``tests/test_hzwmeasure.py``.
   * - R7
     - The start-up row began from all nodes grounded, where the mirror starts the core by
       itself, so a bias with its injector cut still passed.
     - major
     - The bias bench starts from the grounded state and again from the sleep state reached by a
       transient, prints the worse, to 0.1%. The injector is gated by BIAS_EN.
     - Bench ``bias``, row ``bias_startup``; the planted fault
       ``tests/faults/bias_injector_open.patch`` must fail that row.
   * - R8
     - The RF gain corner budget left 0.65 dB of margin to the row at ss_cold.
     - major
     - 16.3 dB at tt, 0.86 mA in M1.
     - Bench ``rfgain`` at every corner, row ``rf_gain``. The crossings run is still to be done.
   * - R9
     - Four VDDA gates at the budget of one would exceed the sleep limit at ff_hot.
     - major
     - Every gate on VDDA has L = 0.5 um.
     - Bench ``sleep`` at every corner, row ``sleep_current``.
   * - R10
     - The -36 dBm stretch row was out of reach by construction.
     - minor
     - Not reached yet. DET drops 122 mV at tt at -30 dBm (55 mV at ss_cold), and 31 mV at
       -36 dBm, below VR, so the stretch row is still missed; the open row ``det_burst`` tracks the
       detector's signal.
     - Stretch row ``detect_m36_stretch`` (printed, gates nothing).
   * - R11
     - A 20 mV supply step moved REF - DET by 20 mV, because REF sat on a capacitor to VSS while DET
       followed VDDA.
     - major
     - Superseded by S1: DET no longer follows VDDA, so the hold capacitor returns to VSS. A step
       couples through the detector's Cc into MD's gate; RG (4 kohm) and a 1:1 bias replica keep
       the resulting rise of REF - DET to 13.8 mV at tt and 17.4 mV at ss_cold.
     - Bench ``quiet`` (20 mV in 100 ns on VDDA) at every corner and in mismatch:
       rows ``no_false_edge`` and ``no_false_edge_mismatch``; it prints the largest REF - DET.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - A constant-gm current times a matched poly RL grows with temperature, so at 70 C and
       1.62 V DET would idle near 0.5 V and the comparator's tail would collapse. The locked
       corners never pair hot with low supply.
     - major
     - MD's bias is a full copy of the detector (header, RL, four MD fingers, footer) fed from
       VDDA through RL, so I*RL = VDDA - VGS and DET sits at one VGS: 0.67 to 0.72 V at the three
       corners, 0.66 to 0.67 V at 1.62 V and 70 C, and independent of the supply.
     - Rows ``det_level``, ``det_level_hot_low_supply``, ``trip_fall_hot_low_supply`` and
       ``trip_rise_hot_low_supply`` (bench ``trip`` at 1.62 V and 70 C at every corner).
   * - S2
     - With the hold capacitor on VDDA, a supply ramp in sleep lifts REF near VDDA, and the
       switch, with little overdrive at ss_cold, can not zero it in 0.7 us.
     - major
     - The premise held for the plan. In this circuit MD sinks its whole bias current while the
       hold capacitor discharges, so zeroing from VDDA still settles (0.01 mV at ss_cold). REF is
       now on a capacitor to VSS and is pulled to VSS in sleep (nfet_01v8, L = 2, gated by the
       inverse of BIAS_EN), so every zero starts from below DET. hzw_refhold gained a BIAS_EN port.
     - Bench ``refhold``: REF preset to VDDA at the instant of wake, row ``refhold_zero_error``.
   * - S3
     - ``valid_us`` compared REF - DET with its own frozen value, so a 13 mV zeroing error still
       passed, and window 2 never made a full acquisition.
     - major
     - ``valid_us`` now needs REF - DET within 1 mV of the value a perfect zero would leave
       (DET's idle level plus the injection), and ``zero_error_mv`` has a limit of 0.5 mV.
       Every window starts from REF at VSS.
     - Rows ``enable_to_valid``, ``wake_zero_error``, ``quiet_zero_error``,
       ``refhold_zero_error``; ``tests/test_hzwmeasure.py`` plants a 13 mV error.
   * - S4
     - If CLK stops when EN falls, the sequencer never reaches SLEEP and the macro draws about
       1 mA through the off time.
     - major
     - EN and RST_N together clear every flop of hzw_seq asynchronously, so every output falls
       within a nanosecond of EN without a clock edge, and the next EN runs the whole sequence.
     - The sequencer's self-checking bench with a stopped-clock case is not built yet; it is
       listed in ``signoff/pending``.
