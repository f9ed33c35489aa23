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
- **A 20 mV supply step still lifted REF - DET by 13.8 to 17.4 mV (quiet).** The step reaches MD's
  gate through Cc and not the replica's. Giving the replica a copy of the gate network (RG, and
  Cc from VDDA) made both gates move alike, but left 7.5, 9.5 and 5.6 mV (scratch deck of the
  whole analog path, tt, ss_cold, ff_hot): the two Cc push their current into NB_DET, the replica
  sinks it, and MD copies it onto DET. Moving CL (0.2 pF to VSS) to CV (1 pF from VDDA, equal to
  the two Cc together) pushes the same current into DET. The quiet bench now gives 0.9, 0.9 and
  0.6 mV. Cc went from 1 to 0.5 pF so that CV stays small enough for the zero phase.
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
  RF gain falls from 16.3 dB at tt to 11.8 dB at ss_cold. M1's gm falls by 2.5 dB there, and the
  tank peaks at 1.81 GHz with the MIM at its high corner. Three attempts, each measured on a
  scratch deck of the bias, RF stage and detector (operating point, .ac, and a -30 dBm transient)
  and then in the wake bench:
  1. M1's replica got a cascode at NB_CAS, so its VDS is M1's at every corner. The plain diode sat
     0.27 V above M1's VDS, and M1's current fell 36% from tt to ss_cold. M1's gm at ss_cold went
     from -2.5 dB to -1.5 dB against tt, and from +2.6 to +1.9 dB at ff_hot. Gain at 1.9 GHz:
     12.7 dB at ss_cold (from 11.8).
  2. The tank was retuned from 1.91 to 1.94 GHz at tt (XCT 19.15 to 18.8 um), which puts the MIM
     corners at 1.84 and 2.06 GHz, equally far from the carrier in gain. Gain: 15.4, 14.0 and
     14.3 dB at tt, ss_cold and ff_hot. Moving the peak onto 1.9 GHz at ss_cold alone (18.2 um)
     left ff_hot at 13.5 dB, and DET's drop there near 60 mV.
  3. M1 went from 53 fingers at 8 uA/um (gm/ID 13.7) to 90 fingers at 5 uA/um (gm/ID 15), with
     Cin from 0.98 to 1.6 pF to keep the input divider: gm 15 mS in 0.95 mA at tt, up from
     12 mS. The whole macro draws 1.11 mA at tt.
  With all three, the wake bench gives 165, 116 and 105 mV at tt, ss_cold and ff_hot
  (schematic). A wider MD (eight fingers) was also tried for a higher gm/ID in the detector and
  gave less, not more (98 mV against 103 mV at tt on the scratch deck), because its gate loads
  the coupling capacitor.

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

- **Zeroing from REF at VDDA missed by 2.6 mV at ss, 1.62 V and 70 C (refhold, crossings).** The
  comparator, in its high state while REF came down from VDDA, flipped slowly near VF and finished
  after the switch had opened, so its kickback (A rising 0.9 V with B almost still, which the
  neutralisation does not cancel) landed on REF. A PMOS now holds A at VDDA until RELEASE, so the
  first stage sits in its low state through zero and nothing flips at its end. What is left is
  slow settling: 1.5 mV with DET at the top of its window, because RL times (CV + CH + the pair)
  is about 120 ns there.

- **Zeroing from REF at VDDA missed by 28 mV at ss_cold on the extracted core (refhold).** The
  bench started with uic, so the comparator's A and B began at 0 V against REF and DET at VDDA.
  A, pulled up to VDDA by its hold device, and B then dragged REF and DET above VDDA through the
  neutralisation fingers, which invert and become 0.4 pF capacitors at that bias, and the switch
  had no gate drive left. No sleep state looks like that. The bench now starts from its
  operating point in sleep, with REF and DET held at their presets: 0.26 mV at ss_cold.
- **The extracted core detuned the tank by 1.2% (rfgain).** The core's TANK wiring and Cc's
  plates add about 20 fF, and the peak moved from 1.94 to 1.92 GHz at tt; DET's drop at ss_cold
  fell to 96 mV. XCT went from 18.8 to 18.6 um to put the peak back.
- **Noise at the comparator input is 1.15 to 1.30 mV rms (noise, extracted core), against 1 mV.** A
  scratch copy of the noise bench that prints each device's share gives, of DET's 0.98 mV in hold
  at tt (schematic): flicker noise of MD 0.57 mV and of its bias replica 0.54 mV, and thermal noise
  of RG 0.32 mV and of the replica's RGR 0.30 mV. All of it reaches DET through gm*RL, and REF's
  frozen part splits the same way. Four times the gate area alone (eight fingers of 5/1) brought
  the total to 0.93, 0.82 and 1.02 mV at tt, ss_cold and ff_hot, but DET's drop on a scratch -30
  dBm transient fell by more than half. The larger gate divides the RF voltage with Cc and with CS,
  and pulls the tank down to 1.86 GHz. Note that such scratch transients need Gear or a 10 ps step:
  trapezoidal at 25 ps read the drop at tt as 217 mV where those gave 148 and 149 mV. Three
  attempts, none kept:
  1. MD and its replica went from four fingers of 5/0.5 to twelve of 5/0.8 (10 to 48 um2), with the
     footers and headers in fingers of the same size. Cc and CCR went from 0.5 to 1 pF, CS from 0.5
     to 3.2 pF (the 0.5 pF took 10% of the signal even with the old MD), and XCT from 18.6 to 16.5
     um to keep the peak at 1.96 GHz on the schematic. CV must equal the two Cc, so it went to 2
     pF, and RL went to 62 squares (20 kohm), so that RL (CV + CH) stays at 82 ns. Each branch then
     draws 55 uA at gm/ID 18. On the schematic, the noise bench (build/att1_noise) gave 0.88, 0.77
     and 0.97 mV at tt, ss_cold and ff_hot. The wake bench (build/att1_wake) gave a drop of 186,
     150 and 125 mV, rise 0.28, 0.41 and 0.25 us, fall 0.49, 0.72 and 0.33 us, zero errors under
     0.11 mV, frame_ok = 1 and 1.14 mA at tt. rfgain gave 16.4, 14.9 and 15.7 dB, quiet at most
     0.92 mV with no false edge, and refhold and the bias start-up were met (build/att1_blocks).
     After a -10 dBm burst OUT fell within 0.60, 0.85 and 0.43 us, and hzw_rf's largest device
     voltage stayed at 1.976 V at ff_hot (strong, build/att1_trip). The drawn core passed DRC and
     LVS at 177.2 by 132.1 um. It failed on the replica's loop. det_loop_settling read 15 to 19%
     against 5%, because RGR now drives 1.24 pF (CCR and the larger gate) and its pole falls near
     the loop's crossover. The trip bench also lost VR at ff_hot, and at 1.62 V and 70 C at tt and
     ff_hot. Its ramp enters DET through 270 kohm, which with RL at 20 kohm moves DET by only 50 to
     56 mV. For the same reason the refhold bench's 108 kohm pull reached only 0.75 V of DET's
     window. Not kept.
  2. CB (NB_DET to VSS) went from 1 to 3 pF on top of the first attempt. The loop's crossover is
     about gm over the capacitance on NB_DET, 1 mS over CB and MD's gate network (1 + 1.24 pF), or
     70 MHz, against RGR's pole at 32 MHz. At 3 pF the crossover falls to 37 MHz. The bias bench
     (build/att2_bias) still read 10.4, 9.5 and 9.9% at tt, ss_cold and ff_hot against 5%, and
     more would take a 6 pF plate. Noise was unchanged (0.88, 0.77 and 0.97 mV, build/att2_noise).
     Not kept, and the other benches were not run on it.
  3. RG and RGR went from 4 to 2 kohm (L = 7.4 to 3.2), with CB back at 1 pF and everything else as
     in the first attempt. RGR's pole moves to 63 MHz, and above it RG's branch loads NB_DET with
     2 kohm, which damps the loop. RG's and RGR's noise at DET goes as the square root of their
     value, so their shares fall from about 0.30 to 0.21 mV each. The ramp of the trip bench now
     enters DET through 200 kohm (ten times RL), and the pulls of the refhold and droop benches
     through 80 kohm (four times RL), so each moves DET as far as before. On the schematic, noise
     (build/att3_noise) gave 0.80, 0.70 and 0.87 mV at tt, ss_cold and ff_hot, and the replica's
     loop no longer overshoots (build/att3_bias), with start-up in 0.16, 0.26 and 0.10 us. The
     lower RG loads the tank, so the gain fell to 15.6, 14.1 and 15.2 dB (build/att3_rfgain), and
     DET's drop to 155, 129 and 110 mV (build/att3_wake), with rise 0.30, 0.42 and 0.27 us, fall
     0.48, 0.71 and 0.32 us, zero errors under 0.1 mV, frame_ok = 1 and 1.14 mA at tt. In the trip
     bench (build/att3_trip) VF runs from 24.8 to 34.1 mV and VR from 36.5 to 48.8 mV over every
     code, and at 1.62 V and 70 C DET sits at 0.62 to 0.63 V with VF 32.5 to 33.1 and VR 46.1 to
     46.6 mV. The quiet bench gave at most 0.92 mV across the supply step with no false edge, refhold
     zero errors under 0.04 mV, commonmode VF 27.7 to 37.2 and VR 37.3 to 47.7 mV, and droop 0.23
     to 0.51 mV. After a -10 dBm burst OUT fell within 0.59, 0.85 and 0.43 us, and hzw_rf's largest
     device voltage stayed at 1.976 V at ff_hot (strong). Every row was met on the schematic, so
     the drawn core took the shorter RG, passed DRC and LVS at 177.2 by 132.1 um
     (`signoff run signoff/hzw_core.toml`, SIGNOFF PASS). On the extracted core (build/att3x_*)
     noise gave 0.78, 0.69 and 0.85 mV and every row was met at its corners, two with little
     room. DET's drop at ss_cold is 104 mV, and after a -10 dBm burst OUT falls in 0.99 us at
     ss_cold (strong, against 1 us, 0.94 us before). In mismatch, 30 trip samples put VF at or
     above 20.7 mV at ss_cold and VR at or below 45.4 mV at tt (3 sigma), and 10 quiet samples at
     tt gave no false edge and at most 0.91 mV across the supply step. Of the wake bench's 10
     samples at tt only the first three were run: frame_ok = 1, drop 118 to 186 mV, rise under
     0.50 us and fall under 0.64 us. Not kept. It buys 0.4 mV of noise, which no frame needs
     (the trip points lie 20 to 36 times the noise away from the idle input, and the model's frame
     error rate shows no noise-made error), with the margins of the rows that carry the signal: the fall
     after a -10 dBm burst at ss_cold goes to 0.995 us against 1 us, DET's drop at ss_cold to
     104 mV against 100, hzw_rf's largest device voltage to 1.978 V against 1.98, and DET at
     1.62 V and 70 C to 0.619 V against 0.6. The lower RG, which the loop needs with the larger
     MD, is what costs the signal. The netlists and layout stay as they were, and noise_total
     stays open at 1.24, 1.15 and 1.30 mV.

## Comparator resizing

- **VF's 3-sigma point at ss_cold fell to 15 mV (trip, 30 samples).** The pair went from 25 to
  80 um2 and the loads to units of 12/2, but a narrow trim (W = 1.5) beside M4 that the
  comparator-only deck said would lower VF by 2.6 mV lowered it by 6 mV in the trip bench. Narrow
  PMOS devices carry far more current per width than the 12 um units. The trim went, M3 went from
  8 to 9 units, and one trim of the same size now sits beside M5 as the base of the code.
- **The enlarged pair kicked REF down by 21 mV when the comparator flipped (scratch deck, tt).**
  That was more than the window, so a slowly crossing input could make OUT chatter. The gate-drain
  overlap of 128 um of pair against the 0.6 V swings of A and B did most of it. The pair went back
  to 8 fingers a side, and five fingers from each input to the opposite drain, source tied to
  drain, cancel the rest: 1.2 mV.
- **The code steps were uneven (2.2, 0.5 and 2.1 mV at tt).** HYS0 and HYS1 switched devices of
  different widths (1.2 and 2.4 um), which fall in different model bins. HYS0 now switches one
  trim and HYS1 two trims of the same 1.5/2 device, and the steps are 0.9, 0.8 and 0.8 mV.
- **Trip points in the comparator-only deck and in the trip bench differed by up to 4 mV.** The
  first stage regenerates slowly near its trip points, so they move with the ramp: at tt the
  window was 14.4, 12.2 and 9.8 mV at 2, 1 and 0.25 mV/us. Sizes were settled in the trip bench
  itself, at its 1 mV/us.

## Comparator speed (fall within 0.6 us)

Trip and strong benches on the extracted core unless named, with the 1 us bursts.

- **The fall after a -10 dBm burst took 0.94 us at ss_cold (strong).** Probing the first stage
  showed that DET was back past VF after 0.19 us, but B then slewed from VDDA to 0.6 V for 0.58 us,
  because only part of the one-unit tail was left to pull its 2 pF down, and the latch and the
  second stage took 0.17 us more. The tail is now three units (26 uA at tt), and the fall is
  0.50 us.
- **Three tail units with the 9:4 and 11:4 loads (trip, schematic).** VF at tt rose from 28.5 to
  34.2 mV, VR at code 11 at ff_hot reached 52.1 mV and the code-00 window fell to 9.8 mV, because
  the pair moves toward moderate inversion. M3 went to 8 units and M5 to 10.
- **Four tail units (trip and strong, schematic).** The fall was only 0.05 us faster, since DET's
  recovery and the second stage do not change, and VR at code 11 at ff_hot was 48.8 mV. Not kept.
- **Dropping the always-on trim (trip, 30 samples).** VR at code 11 at ff_hot went to 47.3 mV, but
  the window's 3-sigma point at ss_cold fell to 9.05 mV. Reverted.
- **Extra tail units switched by RELEASE or by OB (scratch decks).** Turning on after the switch
  opened, the RELEASE-switched units kicked REF by -4.2 to -6.6 mV. Switched by OB, a boost only
  while OUT is high, they made OUT chatter at the rising trip (up at 37.4 mV, down at 31.7, up at
  39.0). Neither was kept.
- **The comparator-only schematic deck read the fall 0.13 us short of the extracted core at
  ss_cold.** Most of it is the 39 fF between A and B and the wiring of C and D in the drawn core.
  Sizes were settled on the extracted core.
- **Zeroing from REF at VDDA missed by 1.1 mV at ss_cold with the fast tail (refhold).** With DET
  at the top of its window the hold itself leaves about 1.8 mV at the end of zero. The old first
  stage finished its own settling late in zero and dragged REF and DET down together, which
  happened to cancel most of it; the faster stage no longer does. The switch went from 4 to 8 um
  (its dummy from 2 to 4 um), which leaves 0.30 mV.
- **The wider switch pushed REF down by 2.7 mV at ff_hot (refhold).** ZB turns the dummy on before
  ZG has turned the switch off, so the dummy drew its charge from DET through the closed switch
  and cancelled little. A slower ZG made it worse (5.9 mV with IZ2N at L = 2, schematic). IZ2N is
  now four times wider, ZG falls before the dummy turns on, and the injection is -0.15 to -1.33 mV.

## Bias and RF stage

- **M1's current spread 18% (one sigma) in mismatch (rfgain, 30 samples at tt).** M1 drew 646 to
  1328 uA. Splitting it by ratios (`tools/rf_spread.py`) gave 12.7% from the replica, two fingers
  of 2/0.15, 8.4% from the constant-gm unit and 4.0% from the PMOS mirror into NB_RF. The replica
  is now twelve fingers of 2/0.2 under five units, M1 144 such fingers at 0.62 mA, and the core
  three slices of one unit with a K = 8 pair near weak inversion: 5.6%, 558 to 679 uA.
- **The three-slice core did not start in the rfgain bench at tt.** Its first pair, 27 devices of
  8/2, put about 4 pF on NG, and MPS disarmed the injector before the core ran; the bias bench,
  whose BIAS_EN rises after 1 ns, still started. The pair at L = 0.5 has 54 um2 of gate and starts
  in 0.13 us at tt in both benches.
- **NB_RF overshot 37% at wake with five units in the replica.** The clamp XMQ (0.42/0.35) passed
  the five units only at a high VGS, so the replica's VDS collapsed until NB_CAS was up. At 8/0.35
  the overshoot is 0.07%.
- **M2's VDS still reached 2.005 V at ff, 1.98 V and -20 C under -10 dBm (strong),** with M1 at
  0.62 mA (2.09 V at 0.95 mA). NB_CAS's triode devices went from L = 2 to 2.5, which lifts D1 by
  65 mV: 1.94 V.
- **NB_RF overshot 56% at wake (bias).** With the replica's cascode, NB_RF rose freely until
  NB_CAS, with 1 pF of RF ground on it, came up. A small lvt clamp closes the replica's diode
  until then, and NB_CAS now gets two units of current: 0.16% overshoot.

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

## Gain stage and the quieter detector

Scratch decks of the bias, RF stage and detector (schematic, in `scratch/`, not kept), then the
project's benches on the schematic (`signoff sim ... --schematic`) and on the extracted core.

- **DET moved 1.1 mV for a 20 mV VDDA step and stayed there (scratch, every corner).** Behind a
  gain of 5 that is 5.5 mV at the comparator. DET sits at the replica's VGS, whose current is
  (VDDA - VGS)/RL, so DET follows VDDA by 1/(1 + gm*RL), about 5.5%. MD's RL is now 6% longer than
  the replica's (66 against 62 squares), which is 1/(gm*RL), and the longer RL takes the extra
  drop: the lasting shift is under 0.06 mV at every corner.
- **What was left of the step was a 0.7 mV spike at the ramp's start and a 1.1 mV dip at its end
  (scratch, tt, CV 2.2 pF).** CV pushes its current into DET at once, while MD copies the Cc
  currents a few ns later, through RG and the replica's loop, so no size of CV nulled both ends.
  RV (4 squares) in series with CV delays CV's charge by as much, and CL (0.2 pF to VSS) keeps
  DET's filter at the carrier: 0.04 to 0.06 mV at the three corners with CV at 1.8 pF.
- **DET's noise against its speed (scratch).** Twelve MD fingers of 5/0.8 with Cc at 1 pF and RL at
  20 kohm gave 0.67, 0.58 and 0.75 mV; twelve of 5/1.2 with Cc at 1.3 pF, CV at 2.6 pF and RL at
  27 kohm gave 0.55, 0.48 and 0.61 mV, but with 3.2 pF on DET it took 0.43 and 0.54 us at tt and
  ss_cold to come back within 5 mV after a -10 dBm burst, against 0.16 and 0.19 us for the old
  detector. The design keeps twelve fingers of 5/1 (60 um2), Cc at 1 pF, CV at 1.8 pF and CL at
  0.2 pF with RL at 20 kohm: 0.65, 0.56 and 0.73 mV, and 0.24 and 0.30 us.
- **The gain after the wake was 4.5 at ss_cold, and 3.3 in the worst of 30 samples (gain stage's
  own decks).** With the reset opening after 8 cycles, DET was still 1 to 6 mV off its idle level
  at ss_cold, so the reset left the stage's gate away from AOUT's level and M_IN and M_L at
  different current densities. The reset now opens after 12 of the 16 cycles.
- **Zero error of -0.45 mV at ss_cold (quiet, extracted).** As the reset charged REF from VSS
  through AOUT, the stage's gate rose 1.1 V from below VSS and kicked DET up by about 120 mV
  through Cin, and DET was still 0.9 mV away when the reset opened, so AOUT was still rising as ZERO
  fell. DET now sits at VSS in sleep, with the detector's header off, so the gate follows DET up at
  wake and meets AOUT near its own level: -0.05 mV (schematic).
- **The stage's gate came out of every burst a few mV higher (scratch, transient).** AOUT stayed
  16 mV low after a -30 dBm burst at tt and 32 mV after -36 dBm, and the figure changed with the
  simulator's settings (reltol 1e-4: 7 mV, Gear: 15 mV, 5 ps steps: 13 mV). DET carries about
  40 mV of carrier ripple, whose current through Cin is large, and the floating gate kept the
  tolerance's error as charge. A 4.5 kohm RF and a 0.2 pF CX in front of Cin take the ripple out:
  0.1 to 0.4 mV.
- **Behind the gain stage the trip points read about 4 mV higher (trip, schematic): VF 32 mV at tt
  and VR at code 11 52 mV at ff_hot.** M3 went from eight units to seven and M5 from ten to eight,
  and the hysteresis trims from 1.5/2 to 7/2 (always on) and 4/2 (switched), which also widens the
  code's span from 2.6 to 4.6 mV at tt.
- **The fall after a -10 dBm burst took 0.69 us at ss_cold (strong, schematic).** DET took 0.31 us
  to come back within 4 mV (VF over the gain), AOUT followed in 16 ns, and the comparator took
  0.37 us more: with only part of the three-unit tail left to pull it, B slews down from VDDA. Four
  units gave 0.26 us and five 0.21 us in a comparator step deck at ss_cold. The tail is five units.
- **KLayout's via2.5 and Magic's via2.4a flagged RF's DET end (hzw_core DRC).** The riser's via2
  sat on via1's small metal 2 pad. The head now takes a full via stack up to metal 3.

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
- **Every wake run timed out on a clean 8-core machine (C6).** Sixteen wake runs of about 10
  CPU-minutes each shared the cores with the rest of CI, and each passed its 10-minute time-out,
  which is wall clock. ngspice holds trtol at 1 wherever XSPICE devices are present (the log says
  "Reducing trtol to 1 for xspice 'A' devices"), so `.option trtol` does nothing on the wake deck
  and the carrier costs about 17 steps a cycle through both 2 us bursts. The bursts are now 1 us,
  as long as the rise row allows, and KLU takes a tenth off each step. Against the 2 us deck the
  rise, fall and valid times agree within 5 ns at tt and ss_cold (doc/design.md).
- **The wake run alone still takes 5.5 CPU-minutes at tt, against the plan's 5 (open).** Three
  attempts, each compared with the deck before at tt and ss_cold (extracted core; the third with
  bursts of 1.2 us):
  1. Bursts of 1 us and KLU: from about 10 to 5.5 CPU-minutes; every delay within 5 ns. Kept.
  2. `.option xtrtol=2`, which overrides the trtol of 1 that XSPICE holds: 3.2 minutes, but at
     ss_cold the rise moved by 29 ns, the fall by 44 ns and DET's drop from 109 to 97 mV, because
     the detuned tank sits on its slope there. Not kept.
  3. `.option bypass=1`: no saving, and the rise moved by 35 ns at tt. Not kept.
- **The strong run alone still takes 2.3 CPU-minutes, against the plan's 2 (open).** Bursts of
  1 us, KLU and trtol = 2 brought it from 5.4 minutes. trtol = 3 took it to 1.7 minutes but moved
  the rise by 14 ns at ss_cold, and a fixed 33 ps step at the default trtol took longer (4.6
  minutes). Neither was kept.
- **The model's transistor burst read its rise 45 ns late with a 1 ns step.** The burst starts from
  nothing, and 1 ns steps alias the carrier, so the error control saw it late. 200 ps steps (2.6 a
  cycle) see it from the first cycle.
- **valid_us moved by 13 ns when only the bursts were shortened.** Window 2 then opened at another
  phase of the free-running CLK, so the synchroniser took a different share of a cycle. Window 2
  now opens a whole number of clock periods earlier than before, and valid_us agrees within 1 ns.
- **The strong bench lost its TANK probes when TANK became a pin of hzw_top.** The deck still read
  `v(xtop.tank)`, which no longer exists, and ngspice's errors voided the run. It reads `v(tank)`.
- **A deck rerun by hand gave another circuit.** Run outside signoff, ngspice found no start-up
  file, so it ran without the hsa compatibility mode and on several threads: the RF stage drew
  1284 uA instead of 954 uA in the rfgain deck. Hand reruns set SPICE_USERINIT_DIR to the run's
  `spice/` folder.

## Envelope model

- **The model's detector deck saw nothing at -36 dBm.** With a 10 ns maximum step and no other
  breakpoint, ngspice sampled the 1.9 GHz carrier at 100 MHz, exactly on its zeros, so the first
  level never reached the circuit and the step never shrank. Decks that start a burst from nothing
  now hold the step to 50 ps. The whole-circuit benches have the clock's edges every 31 ns and saw
  every burst.
- **The model stalled in ZERO.** The comparator's time constant first switched with the sign of
  its error, as a state-dependent coefficient of ddt. ngspice then took 1.75 ps steps and a million
  iterations for the first microsecond, and a 4.7 us run did not finish in 10 minutes. The rate now
  follows the sign instead, and the run takes 40 ms.
