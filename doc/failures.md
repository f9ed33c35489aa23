# Design failures

Each failure met while building the first cut, with its cause and its fix. Figures are from the
schematic, in `signoff sim` runs of the bench named.

## Detector and reference

- **DET rose under a slow carrier (droop).** With a 20 MHz carrier on TANK, DET went 23 mV up, not
  down, and REF crept 12 mV in 200 us at ff_hot. Below about 30 MHz the carrier passes CL and the
  gate resistor: it reaches the bias replica, whose rectified current pulls MD's gate down, and it
  rides on DET into the switch and the comparator. The droop bench now holds DET at its burst level
  through 108 kohm of poly from a DC source, and the detector got a 1 pF capacitor on NB_DET so that
  the 1.9 GHz carrier stays out of the replica. Droop is now 0.25 to 0.57 mV.
- **A supply step raised REF - DET to 66 mV (quiet, tt).** The 20 mV step on VDDA reaches MD's gate
  through Cc (TANK follows VDDA) and bled off through a 20 kohm RG, 4 mV on the gate for 100 ns,
  and 17 times that on DET. RG went to 4 kohm (RF gain 17.3 to 16.3 dB at tt). What remained,
  Cc*dV/dt into the replica's 1/gm, was cut by making the replica a full 1:1 copy of the
  detector (40 uA in place of 10 uA). The peak is now 13.8, 17.4 and 9.8 mV at tt, ss_cold and
  ff_hot.
- **DET spread 35 mV (one sigma) in mismatch (trip, 30 samples).** The bias replica was one MD
  finger against four. The 1:1 replica above halves the area term; the comparator's trip points
  hold from 0.6 to 0.85 V of common mode (bench commonmode), which covers the spread.
- **Zero error read -0.72 mV where the block bench gave 0.001 mV (quiet).** On the quiet bench's
  10 ns grid, REF at the 50% point of ZERO already held part of the switch's injection.
  The measurement now reads REF 20 ns before ZERO falls; a test plants the injection on the edge.

- **DET drops only 55 mV at ss_cold under a -30 dBm burst (wake), against 100 mV planned.** The
  RF gain falls from 16.3 dB at tt to 11.8 dB at ss_cold. M1's gm falls by 2 dB there, because
  M1 (L = 0.15) does not track the constant-gm core (L = 2), and the tank peaks at 1.80 GHz with
  the MIM at its high corner. Detection still works, with VR at 34.6 mV. The row det_burst stays
  open in signoff/pending; no attempt at a fix has been made yet.

## Comparator

- **No hysteresis at ss_cold (trip).** The first PMOS loads (W/L = 1 at 5 uA) ran in strong
  inversion at 1.45 V of VSG, so the low first-stage node sat at 0.17 V and drove the lvt pair
  into triode at 1.62 V. Loads went to W/L = 24 at L = 1, in weak to moderate inversion.
- **No hysteresis at all (trip).** The cross-coupled device on the VR side was sized 1.25 times its
  diode, which with 0.57 on the VF side gives a loop gain under one. It is now 2.45 times.
- **Code 11 reached VR = 49.5 mV at ff_hot and code 00 a window of 8.7 mV at ss_cold (trip).** The
  code steps were 4.9 mV. The base cross device went up 3.5% and the code devices to 2% and 4%,
  leaving 47.8 mV and 9.8 mV.
- **Trip points moved with the ramp rate (trip).** At 12 mV/us the comparator's delay near the
  threshold added several millivolts. The ramp is now 1 mV/us.

## Bias and RF stage

- **The core never started from the grounded state.** The start-up node was armed only at VDDA,
  which only sleep sets. The injector is now armed whenever its sense node is low and disarmed by
  the core's own current.
- **A diode injector from the mirror gate hung at ss_cold.** The gate difference fell below the
  diode's threshold before the core took over. It was replaced by the gated current injector.
- **Start-up took 0.3 us at ss_cold.** About 1 pF of PMOS mirror gate charged from VDDA. Mirrors
  went to W = 10, L = 0.5: 0.27 us.
- **Current overshot 5.5% at ff_hot from the grounded state.** The injector overcharged NG while
  PG was still high. Its device went to L = 1 and the enable inverter was doubled.
- **NB_DET overshot 16% in the grounded start.** Grounding TANK at time zero rang the tank and Cc
  dumped charge into NB_DET. The bench starts TANK at VDDA, where the inductor holds it.
- **M1 drew 992 uA instead of 880 uA.** A W = 2 replica and a single W = 88 finger fall in different
  model width bins. M1 is now built from fingers of the replica's width.
- **M1 drew 726 uA at a ratio of 44.** At L = 0.15 the replica's VDS (its VGS, 0.77 V) is 0.27 V
  above M1's, so M1 carries less than the width ratio. The ratio is 53.
- **The footer cost 0.9 dB of gain.** About 10 ohm with a 5 pF bypass. It is now W = 424 with a
  9.8 pF bypass.
- **Sleep current read negative.** Tank ringing lasted through the sleep window with 2 ns
  trapezoidal steps, and the average was not time-weighted. Gear integration, TANK starting at
  VDDA, and time-weighted averages fixed it.
- **A measure named like a node hid it.** A `meas` named `nbcmp` shadowed `v(nbcmp)`. Measures now
  use names that no node has.

## Sequencer and co-simulation

- **Timestep too small at a clock breakpoint.** With the default maximum step equal to TSTEP, time
  landed a few ulps short of a PULSE breakpoint. Every whole-circuit deck sets its maximum step.
- **One analysis per run.** A d_cosim instance with Icarus runs once per ngspice session, so each
  deck that includes the sequencer runs one transient.
- **"Time reversal in Icarus Shim VPI" (wake, tt).** ngspice retried a rejected step a few ps
  earlier than Icarus's time, which the shim reports as an error when the gap exceeds one Icarus
  tick. The module's precision is now 1 ns.
- **Outputs unknown in reset before the first clock edge (Icarus).** A testbench that starts RST_N
  at 0 never produces the negedge that the asynchronous clear waits for. Testbenches drive RST_N
  from 1 to 0; d_cosim starts every input at 0 and is not affected.
- **`$isunknown` on a concatenation is wrong in Icarus 13.** It returned 1 for all-zero operands;
  it is applied to a packed vector instead.

## Simulation time

- **The wake bench took over 10 minutes at tt.** A 1.9 GHz carrier costs about 14 steps a cycle at
  2.6 ms a step for the whole circuit, and reltol = 1e-4 doubled that. The configuration now keeps
  ngspice's default reltol, and a wake run takes 4.5 minutes.
