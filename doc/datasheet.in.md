# hazewake datasheet

hazewake is a duty-cycled wake-up detector for 1.9 GHz, a hard macro for SKY130 (sky130A, 1.8 V
devices). An always-on timer raises EN shortly before a known beacon. The macro then powers up,
samples its own idle level at the comparator's input as the threshold's zero, and raises VALID.
From then on each on-off-keyed burst of 1.9 GHz at -30 dBm gives one clean pulse on OUT, and the
pulses recover the beacon's 1.2 kHz frame clock. While EN is low the analog part is off and draws
only leakage. The threshold needs no trim, because it is zeroed again at every wake.

## Block diagram

```
                  VDDA
                   |
           8 nH, Q 8 (external)
                   | TANK (pin)
 RFIN ---> hzw_rf -+-> hzw_envdet -- DET --||-- hzw_gain -- AOUT --+-----------------> INP
 50 ohm    cascode     square law         Cin   about x5,         |                     hzw_comp ---> OUT
                                                inverting,        +--> hzw_refhold ---> INN   ^
                                                reset on AUTOZERO      2 pF, ZERO   REF    HYS1 HYS0

 hzw_bias: constant-gm bias for every block (NB_RF NB_CAS NB_DET NB_CMP)

 EN CLK RST_N ---> hzw_seq (VDDD) ---> BIAS_EN ZERO AUTOZERO RELEASE ---> analog top
                                  +--> VALID
```

A burst lowers DET. The gain stage amplifies that drop about five times and inverts it, so AOUT
rises, and the comparator trips on AOUT - REF. The stage's input is AC-coupled from DET, and its
gate is tied to AOUT while AUTOZERO is high, so AOUT idles at the stage's own level whatever DET's
is. REF then samples AOUT while ZERO is high, which zeroes the stage's offset along with the
detector's.

The detector, the gain stage, the reference hold and the comparator are drawn as one cell,
hzw_core. The bias and the RF stage are schematics so far, and the sequencer hzw_seq is
SystemVerilog on VDDD.

## Ports

| name | direction | domain | function |
|---|---|---|---|
| VDDA | supply | analog | analog supply |
| VSS | ground | both | ground of both domains |
| VDDD | supply | digital | supply of the sequencer and of its output buffers, held equal to VDDA |
| RFIN | input | VDDA | RF input, terminated in 50 ohm on the macro and AC-coupled to the RF stage |
| TANK | analog | VDDA | RF stage's output and detector's input; the external 8 nH inductor goes from VDDA to this pin |
| EN | input | VDDD | wake request, asynchronous to CLK, and low puts the macro to sleep at once |
| CLK | input | VDDD | sequencer clock, 16 MHz |
| RST_N | input | VDDD | asynchronous reset of the sequencer, active low; see the power-up rule below |
| HYS0, HYS1 | input | VDDA | hysteresis code, static (default 01) |
| OUT | output | VDDA | comparator output, high while a burst is present |
| VALID | output | VDDD | high once the threshold is zeroed, and OUT is meaningful only while it is high |
| BIAS_EN | inner, sequencer to analog top | VDDD | powers the bias, the RF stage and the core |
| ZERO | inner, sequencer to analog top | VDDD | closes the reference switch, so that REF samples AOUT |
| AUTOZERO | inner, sequencer to analog top | VDDD | resets the gain stage's input while high, by tying its gate to AOUT |
| RELEASE | inner, sequencer to analog top | VDDD | frees the comparator's first stage, which is held low until then |

The inner signals are driven by sky130_fd_sc_hd__buf_2 cells on VDDD and are not brought out.

## Operating conditions

| condition | value |
|---|---|
| VDDA | 1.62 to 1.98 V |
| VDDD | equal to VDDA |
| temperature | -20 to 70 C |
| CLK | 16 MHz |
| RF source | 50 ohm, 1.9 GHz, on-off-keyed bursts of -30 dBm |
| tank inductor | 8 nH, Q 8, external, from VDDA to TANK |

Hold RST_N low until VDDA and VDDD are within their operating range. The bias starts only when
BIAS_EN rises on a powered supply.

The tank's tuning capacitor is on the macro. The tank is tuned for the inductor alone.
Capacitance added on TANK (pad, ESD, package) lowers its resonance and the RF gain at 1.9 GHz.

The benches connect the inductor between VDDA and TANK as an ideal 8 nH with 11.9 ohm in series
(Q 8 at 1.9 GHz), from one shared netlist (`bench/include/hzw_tank.spice`). Every figure below is
simulated at the specification's three corners:

| corner | process | VDDA and VDDD | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 V | 27 C | typical |
| ss_cold | ss | 1.62 V | -20 C | high |
| ff_hot | ff | 1.98 V | 70 C | low |

## Wake timing

hzw_seq runs on CLK and takes EN in through a two-flop synchroniser:

| event | when |
|---|---|
| EN rises | at any phase of CLK |
| BIAS_EN, ZERO and AUTOZERO rise | on the third rising edge of CLK after EN, once EN has passed both flops |
| AUTOZERO falls | 12 cycles later (0.75 us) |
| ZERO falls | 16 cycles after it rose (1.0 us) |
| RELEASE and VALID rise together | 1 cycle after ZERO falls, on the 20th edge after EN |
| EN falls, or RST_N | every output falls at once, with no clock edge |

VALID thus follows EN by 19 to 20 cycles, depending on EN's phase to CLK. While AUTOZERO is high
the gain stage's gate is tied to AOUT, and AUTOZERO falls four cycles before ZERO, so the step that
the reset makes as it opens is sampled into REF. The simulated figure is the enable_to_valid row
below, the later of VALID's rise and AOUT - REF settling to within 1 mV. In the wake bench AOUT -
REF has settled to within 1 mV when VALID rises, at every corner, so the row reads VALID's rise,
and the timer must raise EN at least 20 cycles (1.25 us) before the burst can arrive. CLK may stop
while VALID is high, and EN falling still puts the macro to sleep.

## Hysteresis codes

The code on HYS1 HYS0 switches trims in the comparator's load. Each step moves the rising trip
point VR by about the same amount and leaves the falling trip point VF in place. Code 01 is the
default, and every whole-circuit row is judged at it. The trip points are those of AOUT - REF at
the comparator's input, on a ramp of about 1.1 mV/us at AOUT (trip bench), and a slower ramp
gives a slightly narrower window. Referred to DET they are smaller by the gain stage's gain, about
five.

{{hysteresis trip_fall trip_rise trip_window default=1}}

The trip points against temperature at tt come from `signoff sim signoff/hazewake.toml trip
--corner tt --samples 0 --at temp=-20,27,70` (extracted core, schematic bias), which
`make datasheet` runs. The plot's title names the commit.

{{image doc/trip_temp.png | VF and VR against temperature for each hysteresis code, tt}}

## Electrical characteristics

Every line is one row of the specification or of the project, as signoff judged it. Min and max
are taken over the corners, and over the row's own conditions where it has them. Typ is the tt
corner's figure, and where tt has two (the two windows of the wake bench, for example) both ends
are shown. A mismatch row gives the spread of its samples and has no typical figure. The view
says what was simulated: "extracted" is the drawn core as signoff extracts it, and the blocks
that are not drawn yet are schematics.

{{characteristics
function | One clean pulse per -30 dBm burst, two wake windows (1 = yes)
detect_m36_stretch | One clean pulse per -36 dBm burst (stretch)
detect_rise | OUT rise after a -30 dBm burst starts
detect_rise_mismatch | OUT rise after a -30 dBm burst starts
detect_fall | OUT fall after a -30 dBm burst ends
detect_fall_mismatch | OUT fall after a -30 dBm burst ends
det_burst | AOUT's rise under a -30 dBm burst (signal at the comparator's input)
det_burst_mismatch | AOUT's rise under a -30 dBm burst
strong_pulse | Pulses for one -10 dBm burst
strong_rise | OUT rise after a -10 dBm burst starts
strong_fall | OUT fall after a -10 dBm burst ends
strong_pulse_m20 | Pulses for one -20 dBm burst
strong_rise_m20 | OUT rise after a -20 dBm burst starts
strong_fall_m20 | OUT fall after a -20 dBm burst ends
strong_rf_stress | Largest device voltage in the RF stage under a -10 dBm burst
gain_recovery | AOUT's return after DET's, -10 dBm burst
no_false_edge | OUT edges with no input in 200 us
no_false_edge_mismatch | OUT edges with no input in 200 us
supply_step | Largest AOUT - REF in 200 us, with a 20 mV step on VDDA in 100 ns after 190 us
supply_step_mismatch | Largest AOUT - REF with the supply step
enable_to_valid | EN to VALID, comparator input settled to 1 mV
sleep_without_clock | EN fall to VALID fall with CLK stopped
bias_startup | Bias start-up to 0.1% of its current
wake_zero_error | REF - AOUT at the end of ZERO, whole circuit
refhold_injection | Switch injection on REF
hold_droop | Held reference droop over 200 us
held_error | Change of AOUT - REF over 200 us of hold
trip_fall hys=1 | Falling trip point VF of AOUT - REF, every code (typ at 01)
trip_rise hys=1 | Rising trip point VR of AOUT - REF, every code (typ at 01)
trip_window hys=1 | Window VR - VF, every code (typ at 01)
trip_window_top | Window at code 11
trip_fall_mismatch | VF at code 01, 3 sigma
trip_rise_mismatch | VR at code 01, 3 sigma
trip_window_mismatch | Window at code 01, 3 sigma
trip_fall_hot_low_supply | VF at 1.62 V and 70 C
trip_rise_hot_low_supply | VR at 1.62 V and 70 C
commonmode_fall | VF with AOUT at the ends of its window
commonmode_rise | VR with AOUT at the ends of its window
aout_level | AOUT's idle level
aout_level_hot_low_supply | AOUT's idle level at 1.62 V and 70 C
aout_level_mismatch | AOUT's idle level, 3 sigma
gain_stage_gain | Gain stage's small-signal gain, DET to AOUT
gain_stage_band | Gain stage's -3 dB band
gain_stage_limit | AOUT's swing with DET pulled 0.5 V down
gain_stage_current | Gain stage's supply current
rf_gain | RF stage gain at 1.9 GHz, M1's gate to TANK
rf_gain_mismatch | RF stage gain at 1.9 GHz, M1's gate to TANK, 3 sigma
sleep_current | Analog sleep current
active_current | Active current at 1.8 V and 27 C
active_current_mismatch | Active current at 1.8 V and 27 C, 3 sigma, no input
det_noise | Rms noise at DET in hold, an estimate from .noise
noise_total | Rms noise at the comparator's input referred to DET, an estimate from .noise
trip_over_noise | VR over the rms noise at the comparator's input
model_agreement view=model_against_transistors | Envelope model's delay after a -30 dBm burst against the transistors'
model_fit view=model_from_block_simulations | Envelope model's square law against DET's drop at -36, -30 and -24 dBm
model_sensitivity view=model_from_block_simulations | Envelope model's lowest level for one clean pulse, noiseless
sequencer_bench view=RTL | Sequencer testbench failures, reset test included
sequencer_unknowns view=RTL | Sequencer outputs unknown after reset
sequencer_route view=routed_sequencer | Sequencer routing violations
sequencer_setup view=routed_sequencer | Sequencer setup slack, slow and fast corners, 5% derate
sequencer_hold view=routed_sequencer | Sequencer hold slack, slow and fast corners, 5% derate
}}

## RF stage

The RF stage's gain against frequency at the three corners comes from `signoff sim
signoff/hazewake.toml rfgain --corner tt,ss_cold,ff_hot --samples 0` (extracted core as the
load, schematic bias and RF stage), which `make datasheet` runs. The gain is read from M1's gate
to TANK, the detector's input. Its peak lies at 1.955 GHz at tt, 1.871 GHz at ss_cold (MIM
high) and 2.045 GHz at ff_hot (MIM low), as the rfgain bench prints it. The gain at 1.9 GHz is
lowest at ss_cold, where M1 carries the least current.

{{image doc/rfgain.png | RF stage gain against frequency at tt, ss_cold and ff_hot}}

## Waveforms and layout

The wake bench at tt with a -30 dBm burst (extracted core, schematic bias and RF stage), as the
run named above left it and `tools/plot_wake.py` draws it, shows the two wake windows, ZERO,
AUTOZERO, VALID and OUT, DET, and AOUT with REF. `make wake` runs the same bench and plot.

{{image doc/wake_tt.png | Wake bench at tt, -30 dBm}}

The drawn core, hzw_core, as `make layout` draws it:

{{image doc/hzw_core_layout.png | hzw_core layout}}

## Frame error rate

The frame error rate comes from the envelope model with its parameters from block simulations at
each corner (`make fer`), not from the transistors. It has not been recorded for the circuit with
the gain stage, so no figure is given here.

## Open limits

The rows below are not met yet, or their bench is not built yet. Each stands in signoff/pending
with its reason, so a whole run ends in SIGNOFF OPEN and not in SIGNOFF PASS while any remains.

{{open}}

The pending list also names the misses at the crossed corners of the supply, temperature and
passive ranges, which records/crossings.md holds for the circuit before the gain stage.
