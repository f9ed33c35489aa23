# hazewake design notes

The macro amplifies the 1.9 GHz carrier in a tuned cascode, turns its envelope into a drop of DET
in a square-law detector, and compares DET with REF, a copy of DET's idle level that the wake
sequence samples onto a 2 pF capacitor. The comparator's two trip points both lie on the positive
side of REF - DET, so an idle input keeps OUT low and a burst raises it. Sizes come from the gm/ID
tables that `make gmid` builds (build/gmid/*.csv); each device's comment gives its operating point.

The detector, the sampled reference and the comparator are drawn as one cell, hzw_core
(`layout/hzw_core.py`). Every figure below names its run. "Extracted" means the drawn core
extracted by signoff, with the bias and RF stage as schematics; "schematic" means all five
blocks as netlists. The full run is `signoff run signoff/hazewake.toml` (report in
build/signoff/hazewake/report.json).

## Operating points at tt (1.8 V, 27 C)

| block | current | what sets it |
|---|---|---|
| hzw_rf | 0.95 mA | M1 is 90 fingers at 5 uA/um (gm/ID 15, gm 15 mS), 45 times its cascoded replica |
| hzw_bias | 108 uA | constant-gm unit of 10 uA, its mirror outputs, and the 40 uA detector replica |
| hzw_core | 49 uA | the detector's 40 uA, and one bias unit in the comparator's tail |

The whole macro draws 1.11 mA at tt (wake bench, `iactive_ma`, extracted), within the
specification's 1.2 mA. The constant-gm core follows its poly resistor, so at tt with the
resistors at their low corner the macro draws 1.43 mA (`records/crossings.md`).

## RF stage

M1's bias comes from a replica that copies M1 and its cascode: two fingers at NB_RF under one
finger of M2 at NB_CAS. So the replica sees M1's VDS at every corner, and M1's current follows it.
The first cut used a plain diode, whose VDS sat 0.27 V above M1's, and M1's current fell 36% from
tt to ss_cold. With the cascode, M1's gm moves -1.5 dB at ss_cold and +1.9 dB at ff_hot against
tt. What is left is the constant-gm core's own drift with the poly resistor.

The tank's MIM capacitor moves about 12% between its corners, which moves the tank's peak by 6%.
We centre the tank between the corners that the locked set pairs with it: the peak is at 1.94 GHz
at tt, 1.84 GHz at ss_cold (MIM high) and 2.05 GHz at ff_hot (MIM low), extracted. Gain at
1.9 GHz is 17.3, 14.9 and 16.6 dB (rfgain bench, extracted core as the load).

NB_CAS carries two bias units, so that its 1 pF of RF ground comes up with NB_RF at wake. Until
it does, a small lvt device closes the replica's diode around the cascode; without both, NB_RF
overshot by 56% at wake.

## Detector bias and DET's level

MD's current is not constant-gm. The bias holds a full copy of the detector: a PMOS header, one
RL, four MD fingers, a footer, and MD's gate network (RG, and a copy of Cc from VDDA). Its current
is (VDDA - VGS)/RL, and MD mirrors it 1:1 into its own RL, so the drop across RL is VDDA - VGS and
DET sits at one VGS above VSS: 0.68 to 0.72 V over the corners, 0.66 V at 1.62 V and 70 C.

A step on VDDA reaches MD's gate through Cc, because TANK hangs from VDDA. The replica's copy of
the gate network lifts its own gate by the same amount, so both currents move alike. Both Cc
also push C*dV/dt into NB_DET, which the replica sinks and MD copies, so DET's filter capacitor
CV (1 pF) sits between DET and VDDA, equal to the two Cc together, and pushes the same current
into DET. A 20 mV step in 100 ns then moves REF - DET by under 1 mV (quiet bench). The replica's
loop (diode through RG, gate on Cc) settles from a 1 uA step with about 1% overshoot (bias bench,
`det_loop_overshoot_pct`).

## Reference and hold

The hold capacitor returns to VSS, as DET does. The switch is nfet_01v8_lvt, W/L = 4/1, gated
from VDDA through two inverters; a half-size dummy on REF, driven in antiphase, takes back half
of its channel charge. The remaining injection moves REF down, away from the trip, by 0.1 to
0.7 mV. In sleep REF is pulled to VSS, so every zero starts from below DET.

While ZERO is high, DET drives CV, the hold capacitor and the comparator's inputs through RL: about
90 ns at tt. From REF at VSS the zero error stays under 0.1 mV at every corner (wake and quiet
benches). From REF held at VDDA through sleep, which the design never gives but the refhold bench
checks, it is 0.26 mV at ss_cold.

## Comparator

The input pair is nfet_01v8_lvt, eight fingers of 8/1.25 a side (80 um2), in common centroid, in
weak inversion. Each side of the first stage has a PMOS diode and a cross-coupled PMOS driven from
the other side, all built from one 12/2 unit: M3 (diode on A) nine units, M4 four, M6 (diode on
B) four and M5 eleven. VF follows M4/M3 and VR follows M5/M6, so both sit on the REF side of zero.
The hysteresis code switches one (HYS0) or two (HYS1) trims of 1.5/2 beside M5, on top of one that
is always on, so the code moves VR in even steps and leaves VF in place.

The kit's matching constants (5.46 mV um for nfet_01v8_lvt, 5.86 mV um for pfet_01v8) give a
sigma of 0.86 mV from the pair, and, with the loads' share at their gm/ID ratio of 0.7, 1.0 mV
on VF and 0.9 mV on VR. Thirty samples in the trip bench give 1.0 mV on both (schematic).

When the first stage flips, A and B swing about 0.9 V in opposite directions. Through the pair's
gate-drain capacitance that moved the held REF by 7 mV with this pair, and by 21 mV with a 16
finger pair that was tried first. Five fingers from each input to the opposite drain, source tied
to drain, carry the opposite charge and leave about 1 mV. Until RELEASE the first stage is held
in its low state (a PMOS pulls A to VDDA), so nothing flips, and nothing kicks REF, at the end of
zero.

Trip points in mV, trip bench, extracted, at the rising trip of each code and the falling trip:

| code (HYS1 HYS0) | VF at tt | VR at tt | VF, VR at ss_cold | VF, VR at ff_hot |
|---|---|---|---|---|
| 00 | 28.5 | 41.4 | 23.6, 37.0 | 33.2, 46.3 |
| 01 (default) | 28.5 | 42.3 | 23.7, 37.9 | 33.2, 47.2 |
| 10 | 28.5 | 43.1 | 23.7, 38.7 | 33.2, 48.1 |
| 11 | 28.6 | 43.9 | 23.8, 39.5 | 33.3, 49.0 |

The steps between codes are 0.9, 0.8 and 0.9 mV at tt. The trip points are those of a 1 mV/us
ramp: the first stage regenerates slowly near its trip points, so a slower ramp narrows the window
(at tt, about 10 mV at 0.1 mV/us against 12 at 1 mV/us on the schematic).

The comparator is the slowest part of the signal path. With the load units at L = 2 its first
stage carries about 2 pF on B, and OUT rises 0.39 us and falls 0.56 us after the burst at tt, and
0.59 and 0.81 us at ss_cold (wake bench, extracted), inside 1 us but with less margin than the
first cut had. After a -10 dBm burst the fall takes 0.94 us at ss_cold (strong bench, extracted),
because DET recovers from further down. A second bias unit in the tail would halve the first
stage's slewing time, but it would also raise VR by about 4% and put code 11 over 50 mV at
ff_hot, so the load ratios would have to be redone with it.

## Signal at the worst corners

Under a -30 dBm burst DET drops 160, 110 and 106 mV at tt, ss_cold and ff_hot (wake bench,
extracted), against the project's 100 mV. The drop is set by the RF gain, which the tank's MIM
corner and M1's gm move in opposite directions at ss_cold and ff_hot, so the two ends are kept
about equal. The attempts that got it there are in `doc/failures.md`. The lowest level detected
at each corner is in `records/sensitivity.md`.

## Noise

The noise bench integrates `.noise` at DET in hold, at REF with the switch closed (what the hold
capacitor keeps as ZERO ends) and the comparator's input-referred noise. The total at the
comparator input is 1.15 to 1.30 mV rms, an estimate, over the project's 1 mV. Most of it is
flicker noise of MD and of its bias replica, which reaches DET multiplied by gm*RL. A larger MD
would cut it, but its gate would load Cc and take signal that det_burst can not spare. Three
attempts are recorded in `doc/failures.md`. The third met 1 mV on the extracted core with twelve
fingers of 5/0.8 in MD and its replica, 1 pF for Cc, 20 kohm for RL and 2 kohm for RG, but it
left the fall after a -10 dBm burst at ss_cold at 0.995 us and DET's drop there at 104 mV, so
the design keeps its margins and the row stays open. VF still lies about 20 times this noise
above the idle input.

## Layout

`layout/hzw_core.py` draws hzw_core in 141.7 by 114.1 um. The comparator sits above a port bus,
and the detector and the reference hold below it. The input pair is one row in common centroid
(A B B A twice) with dummies, and the neutralisation fingers at its two ends. The thirty load
units form one row, with M4 and M6 centred and M3 and M5 within 0.06 of a finger. The hold switch
and its dummy share one strip beside the hold capacitor. A VSS track separates the INP and INN
wires, and DET and REF couple by 3.1 fF (extraction). The picture is `doc/hzw_core_layout.png`.

`signoff/hzw_core.toml` judges the core alone: DRC (KLayout's deck and Magic's full rules), LVS,
extraction, and the held reference's droop over 200 us (0.31, 0.28 and 0.62 mV at tt, ss_cold and
ff_hot, extracted). A planted layout fault, the hold capacitor's top plate left without its via,
must fail LVS.

## Sequencer

hzw_seq passes EN through a two-flop synchroniser, raises BIAS_EN and ZERO, holds ZERO for 16
cycles, waits one cycle and raises RELEASE and VALID. EN and RST_N together clear every flop
asynchronously, so the macro goes to sleep at once when EN falls, even if CLK stops with it.
VALID rises 19.2 to 19.5 cycles after EN, depending on EN's phase to CLK (1.23 us in the wake
bench). In the whole-circuit benches the module runs in Icarus through ngspice's d_cosim, and each
output passes a sky130_fd_sc_hd__buf_2 on VDDD before it reaches the analog top.

## Envelope model

`model/hzw_env.va` is the macro from M1's gate to OUT, compiled by OpenVAF and driven by the
carrier's envelope, so a 182 us window takes milliseconds instead of hours. It is written as its
equations:

| part | equation | parameters |
|---|---|---|
| RF stage | A_tank = G A/sqrt(1 + (G A/A_sat)^2) | rf_gain, tank_sat |
| detector | drop = k A_tank^2/(1 + k A_tank^2/drop_sat), into det_r and det_c | det_k, det_sat, det_idle, det_r, det_c |
| reference | g_sw while ZERO is high into hold_c, inj_c from ZERO, leak_i out of REF | switch_g, hold_c, inj_c, leak_i |
| comparator | tau dy/dt = tanh(a y + b (REF - DET - centre)) - y, a = 2 | trip_fall, trip_rise, tau_rise, tau_fall |

The comparator's hysteresis is the loop's own positive feedback. For a > 1 the loop is bistable
between its folds at y = +-sqrt(1 - 1/a), and b places the folds at the measured VF and VR. The
first stage slews at different rates up and down, so the time constant follows the sign of the
error. Nothing in the model uses cross, timer, transition, idtmod or absdelay.

The model bench (`tools/model_bench.py`, a command bench) takes every parameter from block
simulations at the same corner, on the drawn core extracted and the bias and RF stage as
schematics (`bench/model/`):

| deck | what it gives |
|---|---|
| detector.spice | A at M1's gate, A_tank and DET's drop at -36, -30 and -24 dBm, fitted by least squares; the injection as ZERO falls |
| smallsignal.spice | DET's source resistance and capacitance, the hold capacitance and the switch's time constant from .ac; REF's leakage from .op; DET's noise density and the RF input noise from .noise |
| comparator.spice | VF and VR at the default code from a 1 mV/us ramp, and OUT's delay after a 160 mV step; tau_rise and tau_fall are fitted on the model driven by that step's own waveform |
| burst.spice | the transistors' delay after a 1 us burst at -30 dBm, which the model then runs too |

In `signoff sim signoff/hazewake.toml model --corner tt,ss_cold,ff_hot` the model's rise is
0.374 us against the transistors' 0.389 us at tt (3.9%), and the fall 0.540 against 0.559 us.
At ss_cold the model is 12% fast, because one time constant fitted at 160 mV of overdrive is too
short for the 90 mV that a -30 dBm burst gives there. The row model_agreement holds tt to 25%.
The model's noiseless sensitivity is -35.2, -32.5 and -33.8 dBm at tt, ss_cold and ff_hot (row
model_sensitivity, -30 dBm), which a tank capacitor sized for the 2.4 GHz band moves to -29.7 to
-26.0 dBm over the corners (the planted fault tank_cap_wrong_band, in the faults check of
`signoff run signoff/hazewake.toml`).

Devices are silent in transient, so the model's noise is added as sampled waveforms, and the
result is an estimate. DET's own noise, mostly flicker of MD and its replica, cannot be referred
through a square law at zero input, so it enters before the model's DET pole, with the density
that .noise gives at DET divided by that pole. The RF stage's input noise at 1.9 GHz goes onto the
envelope in phase and in quadrature. `tools/fer.py` draws both from seeded Gaussian noise at
25 MHz, and `make fer` runs 1000 beacon windows at each level (records/fer.md, doc/fer.png).
No frame is lost from -34 dBm up at tt and from -32 dBm up at ss_cold, and every frame is missed
2 dB below those levels. At the edge a frame fails by a late rise rather than a false edge: at
-35 dBm at tt, 34 of 1000 rise more than 1 us after the burst starts. The trip points lie 20 to 36
times the noise away from the idle input, so the steps are as steep as the noiseless sensitivity's.
