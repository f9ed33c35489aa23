Design review
=============

The plan was reviewed before design work by readers who saw only the requirements and the plan.
Each finding below gives the failing case they worked through, its severity, the fix, and the
bench, row or test that now covers it. R1 to R11 come from the first round. S1 to S4 come from a
second reading of the plan, and each was checked by the shortest simulation that could show it.
B1 to B6 come from a review of the first landing's design as built. Figures name the run that
made them and whether it was the schematic or the extracted core.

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
     - Bench ``commonmode`` (the drawn core, DET held at 0.6 and 0.85 V) at every corner: rows
       ``commonmode_fall`` and ``commonmode_rise``.
   * - R3
     - The zero phase's pole left out RL with the hold capacitor: REF ends 10 mV high at release.
     - blocker
     - RL = 27 kohm and a switch of about 4 kohm. Since B1, DET's filter is CV (1 pF from VDDA), so
       RL (CV + CH + the pair's input) is about 90 ns at tt and up to 120 ns at ss, 1.62 V, 70 C,
       at or over the 90 ns of the plan. From REF at VSS, as every wake starts, the zero error
       stays under 0.1 mV at every corner; from REF held at VDDA it is 0.26 mV at ss_cold.
       The crossings are in ``records/crossings.md``.
     - Rows ``refhold_zero_error``, ``wake_zero_error`` and ``quiet_zero_error``.
   * - R4
     - The offset budget left out the loads: 4.5 sigma plus the other errors exceeded VF.
     - major
     - Superseded by B2: input pair 80 um2 each, loads built from a 24 um2 unit.
     - Bench ``trip`` with 30 mismatch samples at tt and ss_cold: rows ``trip_fall_mismatch``,
       ``trip_rise_mismatch`` and ``trip_window_mismatch`` (3 sigma). 300 samples at both corners
       in ``records/mismatch300.md`` (``make mismatch300``).
   * - R5
     - No row measured the trip points, and the other HYS codes were never simulated.
     - major
     - The hysteresis code switches one or two trims beside the cross-coupled device that sets VR
       only, so VR steps evenly (0.9, 0.8 and 0.8 mV at tt) and VF does not move with the code.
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
     - 16.3 dB at tt, 0.86 mA in M1 at first, then 0.95 mA at 5 uA/um while the detector's signal
       was raised (see ``det_burst`` in ``doc/failures.md``). M1 now draws 0.62 mA from a replica
       of twelve fingers at L = 0.2, cascoded like M1, and the tank is centred between the MIM
       corners: 12.8 dB at ss_cold, and 11.2 dB at mean - 3 sigma of 30 samples there.
     - Bench ``rfgain`` at every corner, row ``rf_gain``, and at the crossings of the ranges
       (``records/crossings.md``).
   * - R9
     - Four VDDA gates at the budget of one would exceed the sleep limit at ff_hot.
     - major
     - Every gate on VDDA has L = 0.5 um.
     - Bench ``sleep`` at every corner, row ``sleep_current``.
   * - R10
     - The -36 dBm stretch row was out of reach by construction.
     - minor
     - Not reached. DET drops 165 mV at tt at -30 dBm, and 43 mV at -36 dBm, about VR, so the
       stretch row is still missed. Row ``det_burst`` holds the -30 dBm drop to 100 mV at every
       corner; ``records/sensitivity.md`` gives the lowest level detected at each corner.
     - Stretch row ``detect_m36_stretch`` (printed, gates nothing).
   * - R11
     - A 20 mV supply step moved REF - DET by 20 mV, because REF sat on a capacitor to VSS while DET
       followed VDDA.
     - major
     - Superseded by S1 and B1: DET no longer follows VDDA, so the hold capacitor returns to VSS,
       and a step now moves both sides of the comparator alike.
     - Bench ``quiet`` (20 mV in 100 ns on VDDA) at every corner and in mismatch:
       rows ``no_false_edge``, ``no_false_edge_mismatch``, ``supply_step`` and
       ``supply_step_mismatch``.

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
     - Row ``sleep_without_clock`` (quiet bench: CLK stops, then EN falls). The sequencer's
       self-checking bench with a stopped-clock case is not built yet; it is listed in
       ``signoff/pending``.

Review of the design as built
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - B1
     - A 20 mV step on VDDA reached MD's gate through Cc (TANK hangs from VDDA) but not the
       replica's, and lifted REF - DET by 13.8, 17.4 and 9.8 mV at tt, ss_cold and ff_hot
       (quiet), against a VR of about 35 mV at ss_cold. The netlist's comment claimed 5 mV.
     - major
     - The replica's gate has a copy of MD's network (RG, and Cc from VDDA), so both gates move
       alike. The current that the two Cc push into NB_DET is copied onto DET by MD, so DET's
       filter is CV, 1 pF from VDDA, which pushes the same current into DET. Cc went to 0.5 pF.
       Quiet bench, schematic: 0.9, 0.9 and 0.6 mV. The replica's loop settles from a 1 uA step
       on NB_DET with 1.1% overshoot (bias bench).
     - Rows ``supply_step`` and ``supply_step_mismatch`` (quiet's greatest REF - DET, 5 mV, every
       corner, 10 samples at each), and ``det_loop_settling`` (bias bench, 5%).
   * - B2
     - The offset budget used nfet_01v8's matching constant for the lvt pair (5.46 mV um in the
       kit), M4 was 13.7 um2, and the code steps were uneven (2.2, 0.5 and 2.1 mV). 30 samples
       at tt gave a 3-sigma window of 8.6 mV against 8.
     - major
     - Pair 80 um2 a side (eight 8/1.25 fingers), loads all built from one 12/2 unit (24 um2):
       M3 nine units, M4 four, M6 four, M5 eleven. Sigma from the kit's constants: 1.0 mV on VF
       and 0.9 mV on VR (the netlist's comments carry the budget). Five fingers from each input to
       the far drain cancel the larger pair's kickback (21 mV to 1.2 mV). The code switches one
       or two trims of one size: VR steps 0.9, 0.8 and 0.8 mV at tt.
     - Rows ``trip_fall_mismatch``, ``trip_rise_mismatch`` and ``trip_window_mismatch`` at tt and
       ss_cold (30 samples, 3 sigma); 300 samples at both in ``records/mismatch300.md``
       (``make mismatch300``); rows ``trip_fall``, ``trip_rise`` and ``trip_window`` for every
       code.
   * - B3
     - The sleep bench averages 8 to 10 us after EN falls, while M1's source node discharges only
       through the footer's leakage, so it might read low.
     - minor
     - None needed. A run with 600 us of sleep gave 0.27 nA at ff_hot against 3.5 nA in the
       bench's early window: the bench reads high, not low. That run was made once for the
       review and is not repeated by a committed bench.
     - Bench ``sleep``, row ``sleep_current``.
   * - B4
     - A -10 dBm burst swings TANK far above VDDA. At ff_hot M2's VDS peaked at 1.85 V, within
       1.98 V, but nothing guarded the margin.
     - minor
     - No change to the circuit. A strong-input bench (RF stage, bias and core, one wake window,
       -10 dBm from 50 ohm) prints one-pulse, rise, fall, and the largest VDS, VGS and VDG of
       M1, M2 and the footer. The row reads them through the burst and the microsecond after
       it. Across sleep and wake, M2's VDG (TANK at VDDA, NB_CAS grounded) and the footer's VGS
       (BIAS_EN) sit at VDDA by design, and M2's VDG reaches 1.985 V for a moment at ff_hot when
       NB_CAS dips 5 mV below VSS at wake; the bench prints that too (``rf_vmax``).
     - Bench ``strong``, rows ``strong_pulse``, ``strong_rise``, ``strong_fall`` and
       ``strong_rf_stress`` at every corner.
   * - B5
     - Noise at DET is near 0.8 mV rms in hold, and part of it is frozen into REF as ZERO ends.
     - minor
     - A ``.noise`` bench integrates the noise at DET in hold, at REF with the switch closed (the
       part that is frozen) and the comparator's input-referred noise, and sums them; it also
       checks that a poly resistor makes 4kTR of noise. The figure is an estimate: devices are
       silent in transient. The total is 1.15 to 1.30 mV (extracted core), over 1 mV, mostly
       flicker noise of MD and its replica. Three attempts are recorded in ``doc/failures.md``.
       The third (a larger MD and replica with scaled capacitors and RL, RG at 2 kohm) met 1 mV
       extracted, but took the fall after a -10 dBm burst at ss_cold to 0.995 us and DET's drop at
       ss_cold to 104 mV, so it was not kept. The trip points lie 20 to 36 times the noise away from the
       idle input, and the model's frame error rate (``records/fer.md``) shows no noise-made
       error. Open in ``signoff/pending``.
     - Bench ``noise``, rows ``noise_total`` (1 mV rms at every corner, open) and ``noise_poly``.
   * - B6
     - ``make setup`` installed into the system Python, which a fresh Debian machine refuses.
     - minor
     - Python packages go into a virtual environment under build/ (``make setup``), which every
       Python step and signoff's post scripts use. ``.ci/run`` installs python3-venv where the
       system Python lacks it.
     - ``.ci/run`` on a clean clone with an empty HOME.

Review of the next step
-----------------------

The plan for long range (a gain stage after the detector, a lower RF current, a low-power mode
and the whole front end drawn) was read by one reviewer, and C6 to C9 come from runs on the built
macro: a clean clone with an empty HOME, and runs kept out of the project. C6 to C8 are closed
here. C1 to C4 and C9 are answered by the auto-zeroed gain stage hzw_gain, which is built and drawn
in hzw_core; the rows named below judge it in every CI run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - A gain stage DC-coupled from DET multiplies DET's idle spread (about 25 mV sigma from MD
       against its replica) by its gain, so a 3-sigma part idles outside the window of the
       switch and the comparator, and OUT fires at release or the tail starves.
     - blocker
     - hzw_gain's input is AC-coupled from DET, and its gate is tied to AOUT while AUTOZERO is
       high, so AOUT idles at the stage's own level whatever DET's is. AUTOZERO falls four cycles
       before ZERO, so the reset's step is sampled into REF.
     - Rows ``aout_level`` at every corner, ``aout_level_hot_low_supply`` and
       ``aout_level_mismatch`` (30 samples at ss_cold, where AOUT idles highest);
       ``no_false_edge_mismatch`` and ``supply_step_mismatch`` on the quiet bench, 10 samples at
       each corner. ff_hot is not run in mismatch for AOUT's level.
   * - C2
     - A stage load hung from VDDA makes AOUT follow a 20 mV supply step one to one, to about
       VF at ss_cold. DET's own step residue is multiplied by the gain, and an inverting stage
       turns REF's droop and injection toward the trip.
     - blocker
     - AOUT is referred to VSS by a diode load of the input device's own unit, and the load's
       current comes from a PMOS mirror whose gate follows VDDA. 19 fF from VDDA to the stage's
       gate cancels NB_CMP's share of the step.
     - Rows ``supply_step`` (AOUT - REF, step after 190 us) at every corner,
       ``supply_step_mismatch``, ``held_error`` (droop bench, at most 2 mV toward the trip point
       and 5 mV away from it) and ``hold_droop``. DET's own share of the step has no row.
   * - C3
     - From REF at VSS, a stage of 44 to 50 kohm into 2.7 pF (140 ns) leaves REF about 3 mV short
       of AOUT at the end of zero at ss_cold, toward VR.
     - major
     - REF slews from VSS through the switch while the reset holds AOUT at its level, and the
       reset opens four cycles before ZERO falls.
     - Rows ``wake_zero_error``, ``quiet_zero_error``, ``refhold_zero_error`` and
       ``enable_to_valid`` at every corner. ``make crossings`` has not been run with the gain
       stage, so 1.62 V and 70 C is not covered on the whole circuit.
   * - C4
     - Cutting the RF current to meet 1.2 mA with the resistors low takes DET's drop to about
       18.5 mV at -36 dBm at ss_cold and ff_hot, which a gain of 3 can not lift past VR.
     - major
     - A gain of about five, set by the ratio of the input's fingers to the load's, and a
       quieter detector. det_burst is read at the comparator's input (AOUT's rise).
     - Rows ``gain_stage_gain``, ``detect_m36_stretch`` at every corner, ``det_burst``,
       ``det_burst_mismatch``, ``det_noise``, ``noise_total`` and ``trip_over_noise``.
       ``make sensitivity`` has not been run with the gain stage.
   * - C5
     - Fourteen wake runs at about 9 CPU-minutes already fill the CI budget, so a gain stage, a
       second mode and a slower extracted front end can not fit.
     - major
     - CI first (C6). The gain stage and the low-power mode are sized against the measured
       budget in ``doc/design.md``.
     - ``.ci/run`` on a clean clone with an empty HOME, its wall and CPU time in the README.
   * - C6
     - On a clean clone with an empty HOME, ``.ci/run`` took 42 minutes and 249 CPU-minutes and
       every wake run at -30 dBm hit its 10-minute time-out, which is wall clock; a wake run at
       tt alone was killed after 9.6 CPU-minutes.
     - blocker
     - ngspice holds trtol at 1 wherever XSPICE devices are present, so the carrier costs about
       17 steps a cycle whatever the deck asks. The wake bench's bursts went from 2 us to 1 us
       (the rise row's own length) and the deck uses KLU. The strong bench's bursts went to 1 us
       and its trtol from 1 to 2, and the model bench's transistor burst to 1 us. The trip,
       common-mode and quiet benches take longer steps on their slow ramps, and the model's
       detector deck starts from its operating point. Each cheaper deck was run against the one before at tt and
       ss_cold (table in ``doc/design.md``): frame_ok is unchanged, every rise, fall and valid
       time moved by under 5 ns, the zero error by under 1 uV and the trip points by under 0.15 mV. Every bench's time-out is at
       least three times its run time alone, and the longest rows come first so that their runs
       start first. A wake run alone still takes 5.5 CPU-minutes and a strong run 2.3, against
       the plan's 5 and 2; both are open in ``signoff/pending`` with their attempts in
       ``doc/failures.md``.
     - ``.ci/run`` on a clean clone with an empty HOME: 23.5 minutes and 131 CPU-minutes on
       8 cores (commit 613d187), and 26.6 minutes and 151 CPU-minutes for the same benches an
       hour later on a host with steal time (commit a2ebfea), so the budget is not met with any
       margin and stays open in ``signoff/pending``. The table of runs and CPU time is in
       ``doc/design.md``.
   * - C7
     - The comparator was slow at ss_cold: the fall after the burst took 0.81, 0.90 and 0.94 us
       at -30, -20 and -10 dBm, against 1 us.
     - major
     - The comparator's tail went from one bias unit to three (26 uA at tt), and its loads from
       9:4 and 11:4 to 8:4 and 10:4, which keeps VR at code 11 at ff_hot at 48.2 mV. The
       fall after -30, -20 and -10 dBm is now 0.37, 0.46 and 0.50 us at ss_cold, and at most
       0.43 us at the crossings (``make crossings``). The faster first stage took away an
       accidental cancellation in the zero from REF at VDDA, so the hold switch went from 4 to
       8 um with a faster ZG pull-down (``doc/failures.md``).
     - Bench ``strong`` at -10 dBm and, new, at -20 dBm at every corner (rows ``strong_pulse``,
       ``strong_rise``, ``strong_fall`` and ``strong_pulse_m20``, ``strong_rise_m20``,
       ``strong_fall_m20``); bench ``wake`` at -30 dBm (``detect_fall``,
       ``detect_fall_mismatch``).
   * - C8
     - hzw_top hid the tank inductor inside hzw_rf with no pin for it, though the datasheet
       calls it external.
     - minor
     - hzw_rf lost its inductor and hzw_top has a pin TANK. Every bench connects the lumped
       8 nH of Q 8 between VDDA and TANK through one shared subcircuit,
       ``bench/include/hzw_tank.spice``. The README's block diagram and the datasheet's port
       table show the pin.
     - Every bench that contains the RF stage (wake, quiet, sleep, strong, rfgain, bias, noise
       and the model bench's decks). LVS of a drawn front end is not built yet.
   * - C9
     - The hysteresis code moves VR by about 0.9 mV a step, a tenth of a dB of sensitivity, so
       the pin can not be used against chatter.
     - minor
     - The trims sit behind the gain stage, and the code moves VR by about 1.5 mV a step at the
       comparator's input (AOUT - REF). The window runs from 11.0 mV at code 00 to 14.5 mV at
       code 11 at tt, about 3.8 times the rms noise there (noise_total times the stage's gain),
       and to 16.7 mV at ff_hot, with VF at least 22.7 mV and VR at most 48.5 mV at every code and
       corner (CI run at a356c0f). The plan's 25 mV window would put VR near 57 mV at ff_hot,
       where VF is 32 mV, past VR's 50 mV.
     - Rows ``trip_fall``, ``trip_rise`` and ``trip_window`` at every code and corner, and
       ``trip_window_top`` (code 11, at least 12 mV).
