# hazewake design notes

Most of these notes were written before the gain stage, hzw_gain, was placed between DET and the
comparator (commit 9861024), and have not been brought up to it: where they speak of REF - DET,
the comparator now sees AOUT - REF, and their figures are those of the runs that they name. The
README and the datasheet describe the present circuit.

The macro amplifies the 1.9 GHz carrier in a tuned cascode, turns its envelope into a drop of DET
in a square-law detector, and compares DET with REF, a copy of DET's idle level that the wake
sequence samples onto a 2 pF capacitor. The comparator's two trip points both lie on the positive
side of REF - DET, so an idle input keeps OUT low and a burst raises it. Sizes come from the gm/ID
tables that `make gmid` builds (build/gmid/*.csv); each device's comment gives its operating point.

The detector, the sampled reference and the comparator are drawn as one cell, hzw_core
(`layout/hzw_core.py`). Every figure below names its run. "Extracted" means the drawn core
extracted by signoff, with the bias and RF stage as schematics; "schematic" means all five
blocks as netlists. The full run is `signoff run signoff/hazewake.toml` (report in
build/signoff/hazewake/report.json), and the figures of the reference and the comparator below
come from the one that `.ci/run` made at commit 613d187 (2026-12-21). The operating points, the
RF stage and the signal at the worst corners changed with the RF stage's bias after that run,
and name the `signoff sim` runs that they come from. Sections that name no run describe figures
from earlier runs, which the comparator's and the hold switch's changes at commit ac196c8 did
not touch.

## Operating points at tt (1.8 V, 27 C)

| block | current | what sets it |
|---|---|---|
| hzw_rf | 0.62 mA | M1 is 144 fingers of 2/0.2 at 2.1 uA/um (gm/ID 18.5, gm 11.4 mS), twelve times its cascoded replica |
| hzw_bias | 179 uA | constant-gm core of three 10 uA units, its mirror outputs (five units to NB_RF, two to NB_CAS, one to NB_CMP), and the 40 uA detector replica |
| hzw_core | 66 uA | the detector's 40 uA, and three bias units in the comparator's tail (26 uA) |

The whole macro draws 0.865 mA at tt (wake bench, `iactive_ma`, extracted core), within the
specification's 1.2 mA. The constant-gm core follows its poly resistor, so at tt with the
resistors at their low corner its unit grows by 21% and the macro draws 1.037 mA (wake bench at
the crossing tt_rc_low, `signoff sim records/crossings.toml wake --corner tt_rc_low --samples 0
--at pin_dbm=-30`). `records/crossings.md` was made before the change and still holds 1.45 mA.

## RF stage

M1's bias comes from a replica that copies M1 and its cascode: twelve of M1's fingers at NB_RF
under four fingers of M2 at NB_CAS, fed with five bias units (50 uA). M1 carries twelve times
that, 0.62 mA at tt. The replica's VDS stays within 0.04 to 0.06 V of M1's at tt and ss_cold, and
within 0.11 V at ff_hot, where its cascode runs in triode, so M1's current follows the replica.
The first cut used a plain diode, whose VDS sat 0.27 V above M1's, and M1's current fell 36% from
tt to ss_cold. M1's gm now moves -1.5 dB at ss_cold and +1.7 dB at ff_hot against tt, which is
the constant-gm core's own drift with the poly resistor and the temperature.

M1, its replica and the NB_CAS branch draw 0.69 mA at tt (0.62, 0.05 and 0.02 mA). M1 and the
replica use L = 0.2 rather than 0.15. At the same current the longer device matches better and
runs at a higher gm/ID, so it also gives more gain. It costs fT, about 7 GHz against 19 GHz, and a
gate of 0.27 pF, which Cin (3.5 pF) keeps at the same input divider as before.

The tank's MIM capacitor moves about 12% between its corners, which moves the tank's peak by 6%.
We centre the tank between the corners that the locked set pairs with it: the peak is at 1.94 GHz
at tt, 1.84 GHz at ss_cold (MIM high) and 2.05 GHz at ff_hot (MIM low). The RF gain at 1.9 GHz
follows M1's gm:

| | tt | ss_cold | ff_hot |
|---|---|---|---|
| M1's current (mA) | 0.620 | 0.461 | 0.860 |
| RF gain at 1.9 GHz (dB) | 15.2 | 12.8 | 14.5 |
| tank's peak (GHz) | 1.940 | 1.842 | 2.048 |

These come from `signoff sim signoff/hazewake.toml rfgain bias --corner tt,ss_cold,ff_hot`
(schematic bias and RF stage, extracted core as the load). The same run gives the bias's
start-up to 0.1% in 0.13, 0.20 and 0.08 us and an overshoot of at most 0.07%.

NB_CAS carries two bias units, so that its 1 pF of RF ground comes up with NB_RF at wake. Until
it does, an lvt device closes the replica's diode around the cascode. Without it NB_RF overshot by
39% at wake, and with the small device of the two-unit replica (0.42/0.35) by 17%, so it is now
8/0.35. NB_CAS sits on two triode devices 2.5 um long, which leave M1 a VDS of 0.57 V at tt and
0.45 V at ss_cold. With 2 um devices D1 sat 65 mV lower, and under a -10 dBm burst at ff, 1.98 V
and -20 C, M2's VDS reached 2.005 V. It now peaks at 1.94 V there, and the stress row's figure
(1.98 V) is the footer's VGS, which is the supply (strong bench at the crossing ff_high_cold).

### M1's current in mismatch

M1's current is a chain of ratios: the constant-gm unit, the PMOS mirror's copy of it into NB_RF,
and M1's copy of its replica. The rfgain bench prints each current of the chain and the two drain
voltages, and `tools/rf_spread.py` takes the log of each ratio in every sample, so the four
sources add up to the log of M1's current. `make rf-spread` runs 30 samples at tt and ss_cold
and writes `records/rf_spread.md`. Sigmas in percent, 30 samples at tt:

| source | two-finger replica (b1d4a40) | now |
|---|---|---|
| constant-gm unit (XMP2's current) | 8.40 | 4.56 |
| PMOS mirror (NB_RF branch over the unit) | 4.00 | 4.21 |
| replica and M1 (M1 over the branch, drain voltage taken out) | 12.72 | 2.97 |
| NB_CAS and the cascodes (M1's VDS against the replica's, through gds/ID) | 1.20 | 0.24 |
| root-sum-square of the four | 15.81 | 6.88 |
| M1's current, measured | 18.39 | 5.64 |

The first column was made by `signoff sim signoff/hazewake.toml rfgain --corner tt --samples 30`
on the netlists of commit b1d4a40, with the rfgain deck that prints the chain's figures. M1 drew 646 to 1328 uA
there, and now 558 to 679 uA (mean 618 uA).

The replica dominated. Two fingers of 2/0.15 are 0.6 um2 at gm/ID 15, and the kit's threshold
mismatch grows at short L (its factor is 1.42 at L = 0.15). Twelve fingers of 2/0.2 are 4.8 um2.
The constant-gm unit came next. With K = 4 and the NMOS pair at L = 2 (gm/ID 10 and 17), the unit
moved by one and a half times the error of the PMOS mirror XMP1:XMP2. The pair now has K = 8 at
L = 0.5, near weak inversion, where the unit moves by about two thirds of it. The mirror's own
devices could not grow, because NB_CMP must still copy one unit through XMP3 (10/0.5), so the
core was made three slices of one unit, and PG averages three diodes.

The unit and mirror rows were positively correlated before and are negatively correlated now,
which is why the root-sum-square first fell short of the measured total and now exceeds it. The
bench reads the unit in XMP2, which is now one of three diodes: its own offset raises the unit
read there and lowers NB_RF's ratio to it by about as much, and M1 does not see it. What is left
is mostly the 10/0.5 PMOS devices of the core and of NB_RF's mirror.

At ss_cold the 30 samples give a sigma of 6.6% on M1's current, and an RF gain of 12.74 dB with a
sigma of 0.51 dB, so 11.2 dB at mean - 3 sigma.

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

The hold capacitor returns to VSS, as DET does. The switch is nfet_01v8_lvt, W/L = 8/1, gated
from VDDA through two inverters, and a half-size dummy on REF, driven in antiphase, takes back half
of its channel charge. ZG's pull-down is four times the minimum width, so the switch is off before
ZB turns the dummy on. With a minimum pull-down the dummy drew its charge from DET through the
still-closed switch and cancelled little. The remaining injection moves REF down, away from the
trip, by 0.15 to 1.33 mV (refhold bench). The sharper ZG edge also kicks DET by about 12 mV as
the switch opens. DET recovers in about 100 ns, so REF - DET is still about 2 mV at RELEASE and
settles to 1 mV about 35 ns after VALID (enable_to_valid, 1.266 us at worst). In sleep REF is
pulled to VSS, so every zero starts from below DET.

While ZERO is high, DET drives CV, the hold capacitor and the comparator's inputs through RL: about
90 ns at tt. From REF at VSS the zero error stays under 0.1 mV at every corner (wake and quiet
benches, 0.074 and 0.056 mV at ss_cold). From REF held at VDDA through sleep, which
the design never gives but the refhold bench checks, it is 0.30 mV at ss_cold with DET at the top of
its window. The switch was 4 um wide until the comparator's tail grew. The slow first stage of
the one-unit tail had dragged REF and DET down together late in zero, which hid a settling error
of about 1.8 mV in that case (`doc/failures.md`).

## Comparator

The input pair is nfet_01v8_lvt, eight fingers of 8/1.25 a side (80 um2), in common centroid, near
weak inversion. Its tail is three bias units (26 uA at tt, 20 uA at ss_cold, 35 uA at ff_hot),
three W/L = 4/2 fingers mirrored from one diode in hzw_bias. Each side of the first stage has a
PMOS diode and a cross-coupled PMOS driven from the other side, all built from one 12/2 unit: M3
(diode on A) eight units, M4 four, M6 (diode on B) four and M5 ten. VF follows M4/M3 and VR follows M5/M6, so both sit on the REF side of zero.
The hysteresis code switches one (HYS0) or two (HYS1) trims of 1.5/2 beside M5, on top of one that
is always on, so the code moves VR in even steps and leaves VF in place.

The kit's matching constants (5.46 mV um for nfet_01v8_lvt, 5.86 mV um for pfet_01v8) give a
sigma of 0.86 mV from the pair, and, with the loads' share at their gm/ID ratio of 0.7, 1.0 mV
on VF and 1.0 mV on VR. Thirty samples in the trip bench put the 3-sigma points at 20.3 mV (VF,
ss_cold) and 44.9 mV (VR, tt).

When the first stage flips, A and B swing about 0.9 V in opposite directions. Through the pair's
gate-drain capacitance that moved the held REF by 7 mV with this pair, and by 21 mV with a 16
finger pair that was tried first. Five fingers from each input to the opposite drain, source tied
to drain, carry the opposite charge and leave about 1 mV. Until RELEASE the first stage is held
in its low state (a PMOS pulls A to VDDA), so nothing flips, and nothing kicks REF, at the end of
zero.

Trip points in mV, trip bench, extracted, at the rising trip of each code and the falling trip:

| code (HYS1 HYS0) | VF at tt | VR at tt | VF, VR at ss_cold | VF, VR at ff_hot |
|---|---|---|---|---|
| 00 | 28.8 | 40.3 | 24.3, 36.0 | 33.2, 45.5 |
| 01 (default) | 28.8 | 41.3 | 24.3, 37.0 | 33.4, 46.4 |
| 10 | 28.9 | 42.0 | 24.3, 37.8 | 33.3, 47.3 |
| 11 | 29.0 | 42.9 | 24.3, 38.4 | 33.3, 48.2 |

The steps between codes are about 0.9 mV at tt. The trip points are those of a 1 mV/us
ramp: the first stage regenerates slowly near its trip points, so a slower ramp narrows the window
(at tt, about 10 mV at 0.1 mV/us against 12 at 1 mV/us on the schematic).

With the load units at L = 2 the first stage carries about 2 pF on B. After a burst B sits near
VDDA, and once DET is back past VF only part of the tail is left to pull B down, so the tail
current sets the fall. With one bias unit the fall after a -10 dBm burst took 0.94 us at ss_cold,
0.58 us of it B's slew. Three units bring B's slew to 0.22 us, and DET's own recovery (about
0.19 us at ss_cold) is now the largest part. The three-unit tail moves the pair toward moderate
inversion, which raised VF by about 20% and VR by 6% with the old 9:4 and 11:4 loads, so M3 and M5
each lost a unit. A fourth unit would gain only 0.05 us.

OUT's delays after the burst's start and end, in us (rise, fall), extracted:

| burst | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| -30 dBm | 0.17, 0.27 | 0.25, 0.37 | 0.18, 0.18 | wake, whole circuit, worse window |
| -30 dBm | 0.22, 0.27 | 0.31, 0.37 | 0.20, 0.18 | strong, `--at pin_dbm=-30` (no row) |
| -20 dBm | 0.11, 0.34 | 0.24, 0.46 | 0.11, 0.25 | strong |
| -10 dBm | 0.09, 0.37 | 0.14, 0.50 | 0.05, 0.28 | strong |

Every fall is within the 0.6 us that the plan budgets. The -30 dBm line of the strong bench comes
from `signoff sim signoff/hazewake.toml strong --corner tt,ss_cold,ff_hot --samples 0 --at
pin_dbm=-30` on the circuits of commit ac196c8; the other lines come from the CI run named above.

## Signal at the worst corners

Under a -30 dBm burst DET drops 103, 71 and 67 mV at tt, ss_cold and ff_hot (wake bench,
extracted core, `signoff sim signoff/hazewake.toml wake --corner tt,ss_cold,ff_hot --samples 0
--at pin_dbm=-30`), against the project's 100 mV, and every window still gives one clean pulse.
With M1 at 0.95 mA the drop was 160, 110 and 106 mV. The RF gain fell by about 2 dB when M1's
current came down to make room for the baseband gain stage, and the detector's square law doubles
that in DET's drop, so the stage between DET and the comparator must make up the difference. The
drop is set by the RF gain, which the tank's MIM corner and M1's gm move in opposite directions at
ss_cold and ff_hot, so the two ends are kept about equal. The attempts that got it there are in
`doc/failures.md`. The lowest level detected at each corner is in `records/sensitivity.md`, made
before the change.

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

`layout/hzw_core.py` draws hzw_core in 166.4 by 139.9 um (23,284 um2). The comparator and the gain
stage sit above a port bus, and the reference hold and the detector below it, turned over so that
their ports face the bus. Each block is a sub-cell of its own, and every core port is labelled on
its bus track at the bus's left end.

In the detector the twelve MD fingers and the twelve footer fingers share one strip, interleaved
so that S stays short, and RL and RV run in one straight line along the block's edge. In the gain
stage the 14 input fingers and the two load fingers form one strip with a load finger at each end
inside the dummies, and the four mirror outputs sit two on each side of the PMOS diode. The reset
switch and its dummy have their own n-well, tied to AOUT and 1.6 um from the VDDA well, over the
middle of the input strip. G is the lowest track of its channel and reaches CIN's plate through a
short tab. The clocked tracks (AUTOZERO, AZB, AZT) come near it only at the switch's own gates.

The comparator's input pair is one row in common centroid (A B B A twice) with dummies, and the
neutralisation fingers at its two ends. The 25 load units form one row, M7 and M8 at its ends and
the 23 matched units between them mirrored about a central M3, so M3, M4, M5 and M6 share one
centroid. With an odd number of matched units the drains can't all pair up in one strip, so the
row breaks once, beside the central unit. The hold switch (two fingers of 4 um) and its dummy share
one strip beside the hold capacitor.

On the bus VSS runs between AOUT and REF, and VDDA between AOUT and DET. Inside the comparator a
VSS track separates the INP and INN wires. The extraction gives these couplings:

| Nets | Coupling (fF) |
|---|---|
| AOUT and REF | 2.9 |
| DET and AOUT | 2.1 |
| DET and REF | 0.06 |
| G and DET, besides CIN | 21.2 |
| G and VSS | 12.9 |
| G and AOUT | 2.8 |
| G and VDDA, besides CFF | 1.3 |
| G and AZB, G and AZT | 0.06 each |

Most of G's 12.9 fF to VSS is CIN's bottom plate over the substrate. The picture is
`doc/hzw_core_layout.png`.

`signoff/hzw_core.toml` judges the core alone: DRC (KLayout's deck and Magic's full rules), LVS,
extraction, and the held reference's droop over 200 us (0.30, 0.27 and 0.70 mV at tt, ss_cold and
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

In the CI run named above the model's rise is 0.168 us against the transistors' 0.174 us at tt
(3.6%), and its fall 0.250 against 0.272 us. At ss_cold and ff_hot the rise differs by 5.9%
and 8.7%, which no row judges; the row model_agreement holds tt to 25%. The model's noiseless
sensitivity is -35.7, -33.2 and -34.2 dBm at tt, ss_cold and ff_hot (row
model_sensitivity, -30 dBm), which a tank capacitor sized for the 2.4 GHz band moves to -30.4 and -26.2
dBm over the corners (the planted fault tank_cap_wrong_band, in the faults check of
`signoff run signoff/hazewake.toml`).

Devices are silent in transient, so the model's noise is added as sampled waveforms, and the
result is an estimate. DET's own noise, mostly flicker of MD and its replica, cannot be referred
through a square law at zero input, so it enters before the model's DET pole, with the density
that .noise gives at DET divided by that pole. The RF stage's input noise at 1.9 GHz goes onto the
envelope in phase and in quadrature. `tools/fer.py` draws both from seeded Gaussian noise at
25 MHz, and `make fer` runs 1000 beacon windows at each level (records/fer.md, doc/fer.png). The
record below was made at commit abd8670, with the comparator's one-unit tail and the model bench's
2 us burst, and has not been run again.
No frame is lost from -34 dBm up at tt and from -32 dBm up at ss_cold, and every frame is missed
2 dB below those levels. At the edge a frame fails by a late rise rather than a false edge: at
-35 dBm at tt, 34 of 1000 rise more than 1 us after the burst starts. The trip points lie 20 to 36
times the noise away from the idle input, so the steps are as steep as the noiseless sensitivity's.

## Simulation cost

Nearly all of CI's time goes into the 1.9 GHz carrier. ngspice needs about 17 steps a carrier
cycle to keep the Q-8 tank in tune, and wherever XSPICE devices are present (the sequencer's
d_cosim bridges) it holds trtol at 1, whatever the deck sets. A microsecond of burst then costs
about 32,000 steps of the whole circuit, while a whole wake window without one costs a few
hundred. So every burst is as short as its rows allow. The rise is judged within 1 us, so the
wake, strong and model benches use bursts of 1 us. The strong deck has no XSPICE devices and runs
at trtol = 2 (at 3 its rise moved 14 ns at ss_cold). KLU takes about a tenth off each step, and
the slow ramps of the trip, common-mode and quiet benches take steps of 100 ns.

Each cheaper deck was checked against the one before it on the same circuit, at tt and ss_cold,
mostly before the comparator's tail grew:

| bench, corner | figure | before | after |
|---|---|---|---|
| wake, tt | frame_ok; rise, fall (us, both windows) | 1; 0.3898, 0.3828; 0.5593, 0.5592 | 1; 0.3898, 0.3828; 0.5591, 0.5590 |
| wake, tt | valid_us; zero error (mV) | 1.2315; 0.01058 | 1.2310; 0.01046 |
| wake, ss_cold | frame_ok; rise, fall (us, both windows) | 1; 0.5946, 0.5856; 0.8144, 0.8147 | 1; 0.5946, 0.5856; 0.8098, 0.8102 |
| wake, ss_cold | valid_us; zero error (mV) | 1.2315; 0.08149 | 1.2310; 0.08069 |
| strong -10 dBm, tt | rise, fall (us); rf_burst_vmax (V) | 0.3003, 0.6555; 1.931 | 0.3009, 0.6554; 1.934 |
| strong -10 dBm, ss_cold | rise, fall (us); rf_burst_vmax (V) | 0.4642, 0.9414; 1.72 | 0.4684, 0.9401; 1.703 |
| model's transistor burst, tt | delay, fall (us); DET's drop (mV) | 0.3892, 0.5588; 160.9 | 0.3887, 0.5591; 161.8 |
| trip, tt | VF, VR (mV) | 28.49, 42.29 | 28.61, 42.27 |
| trip, ss_cold, three-unit tail | VF, VR (mV), 50 ns steps before | 24.14, 36.91 | 24.28, 36.97 |
| common mode 0.6 V, tt, three-unit tail | VF, VR (mV) | 31.82, 41.80 | 31.83, 41.76 |

The "before" decks are those of commit abd8670 (bursts of 2 us, the strong deck at trtol = 1, the
model's burst at 50 ps steps, the trip ramp at 20 ns), run with `signoff sim` or, for the strong
bench's stress at ss_cold, read from that commit's CI run. Every delay moved by under 5 ns and
the zero error by under 1 uV. The stress figure of the strong bench is an RF peak sampled 17 to 21
times a cycle, so it moves by up to 20 mV with the step; at ff_hot, where its margin is smallest,
it is set by the footer's VGS (the supply) and did not move. The model's own burst went to 1 us
too, and there its comparator state no longer saturates before the burst ends: the model's fall
at tt went from 0.540 to 0.449 us against the transistors' 0.559 us, and its noiseless
sensitivity from -35.2 to -34.8 dBm. Neither is a row; model_agreement compares the rise.

The model's detector deck starts from its operating point with BIAS_EN and ZERO high, where it
used to wake at 50 ps steps for 1.2 us. Its fitted figures are unchanged to four digits, and the
injection, now read from a fully settled start, moved by 5 uV at tt and 28 uV at ss_cold.

The runs that CI makes, and their time in the CI run named above (each run is one thread, and
eight ran at once, so a run's time there is close to its CPU time under full load):

| bench | runs in CI | s a run in CI | CPU-minutes in CI |
|---|---|---|---|
| wake | 16: three corners at -30 dBm, 10 mismatch samples at tt, three corners at -36 dBm | 315 | 84.0 |
| model | 6: three corners, and three for the fault tank_cap_wrong_band | 182, and 191 under the fault | 18.7 |
| strong | 6: three corners at -10 and at -20 dBm | 93 | 9.3 |
| quiet | 33: three corners, and 10 mismatch samples at each | 11.5 | 6.3 |
| trip | 78: three corners at each code and at the default, three at 1.62 V and 70 C, 30 mismatch samples at tt and ss_cold | 4.7 | 6.1 |
| seq_flow | 1 (the stock flow on two cores) | 109 | 1.8 |
| bias | 6: three corners, and three for the fault bias_injector_open | 20 and 14 | 1.7 |
| sleep, rfgain, refhold, droop, noise | 3 each | 15, 11, 8, 4, 2.6 | 2.0 |
| commonmode | 6: three corners at two levels | 6.1 | 0.6 |
| seq_bench | 2: the bench, and the fault seq_zero_15_cycles | 0.1 | 0.0 |

The runs add up to 131 CPU-minutes, and the rest of CI (building, the unit tests, extraction, and
`signoff run signoff/hzw_core.toml`) to under a minute. Run alone at tt with `signoff sim ...
--corner tt --samples 0 -j 1` under `/usr/bin/time`, signoff's own extraction included, a wake run
took 5.5 CPU-minutes (6.7 in a first run while the host showed 5 to 7% steal time), the model
bench 4.6 and the strong bench 2.3; that is over the 5 and 2 minutes that the plan asks of the
wake and strong benches, and both stand in `signoff/pending`. Every bench's time-out is at least
three times its run alone.

signoff runs the faults after the rows, with two cores for each fault, so the three model runs of
tank_cap_wrong_band take two turns. `.ci/run` on a clean clone with an empty HOME and 8 cores
took 23.5 minutes and 131 CPU-minutes (2026-12-21, commit 613d187: 15.1 minutes of rows and 7
minutes of faults). The same circuits and benches took 26.6 minutes and 151 CPU-minutes an hour
later (commit a2ebfea: 17.6 and 7.9 minutes), while the host showed 5 to 7% steal time, so the
budget is met only with no margin, and it stays open in `signoff/pending`.
