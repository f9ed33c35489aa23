# hazewake

hazewake is a duty-cycled wake-up detector, a hard macro for SKY130 (sky130A, 1.8 V devices). An
always-on timer raises EN just before a known beacon. The macro is valid within 2 us, zeroes its own
threshold, and turns each on-off-keyed burst of 1.9 GHz at -30 dBm into one clean pulse on OUT. The
pulses recover the beacon's 1.2 kHz frame clock. Asleep it draws at most 25 nA.

The threshold is self-zeroed at every wake. The detector's drop is amplified about five times by
an inverting baseband stage, hzw_gain, whose input is AC-coupled from DET and whose gate is reset
to its output AOUT while AUTOZERO is high. A sampled reference then copies AOUT's idle level onto a
2 pF hold capacitor while ZERO is high, so the comparator sees only the change that a burst makes
(AOUT - REF), and the threshold rests on the comparator's offset, hysteresis, injection and droop,
with no trim.

```
 RFIN --+-- Cin --+    VDDA -- 8 nH, Q 8 (external) --+ TANK (pin of hzw_top)
       50 ohm     M1 -- M2 (cascode) -----------------+-- Cc -- MD (square law) -- DET
        |       hzw_rf   footer                           hzw_envdet  RL, CV to VDDA
       VSS

 DET -- RF, CX --||-- G -- hzw_gain (about x5, inverting) -- AOUT --+-------------------- INP  hzw_comp -- OUT
                 Cin      G tied to AOUT while AUTOZERO            +-- switch -- REF -- INN       HYS1 HYS0
                                                                       ZERO     hzw_refhold (2 pF MIM to VSS)

 hzw_core (drawn): hzw_envdet, hzw_gain, hzw_refhold, hzw_comp
 hzw_bias: constant-gm core with gated start-up, a cascoded replica of M1, and a copy of the detector -> NB_RF NB_CAS NB_DET NB_CMP
 EN --> hzw_seq (SystemVerilog, VDDD, CLK 16 MHz, RST_N) --> BIAS_EN  ZERO  AUTOZERO  RELEASE  VALID
```

A burst lowers DET and raises AOUT. A 4.5 kohm poly resistor (RF) and CX take the carrier out of DET
before the stage's input capacitor Cin. AUTOZERO rises with ZERO and falls after 12 of ZERO's 16
cycles, so the step that the gate's reset makes as it opens is sampled into REF, and DET's idle
level, which spreads with the corners and with mismatch, never reaches AOUT.

## Results

Every figure below comes from the run `signoff run signoff/hazewake.toml` that `.ci/run` made on a
clean clone at commit a356c0f (2026-12-22; report in build/signoff/hazewake/report.json), whose
circuits and benches are those of this tree. The view column says what was simulated:
"extracted" is the drawn core (hzw_core, DRC clean and LVS matched) as signoff extracts it, with
the bias, the RF stage and the lumped 8 nH tank inductor as schematics and estimated wire loads
between the blocks; "schematic" has no drawn block in it. Where the wake bench gives a figure for
each of its two windows, the worse is shown. The trip points are those of AOUT - REF at the
comparator's input.

| row (limit) | view | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| one clean pulse per -30 dBm burst, two windows, whole circuit with the sequencer (frame_ok = 1) | extracted | 1 | 1 | 1 |
| one clean pulse per -36 dBm burst (stretch) | extracted | 1 | 1 | 1 |
| rise after the burst's start, -30 dBm (1 us) | extracted | 0.101 us | 0.132 us | 0.097 us |
| fall after the burst's end, -30 dBm (1 us) | extracted | 0.297 us | 0.395 us | 0.216 us |
| enable to valid, comparator input settled to 1 mV (2 us; stretch 1.5 us) | extracted | 1.231 us | 1.231 us | 1.231 us |
| output edges with no input, 200 us and a 20 mV supply step (0) | extracted | 0 | 0 | 0 |
| greatest AOUT - REF through that window, step after 190 us (5 mV, project's row) | extracted | 1.00 mV | 0.76 mV | 1.70 mV |
| held reference droop over 200 us (2 mV) | extracted | 0.30 mV | 0.26 mV | 0.68 mV |
| change of AOUT - REF over 200 us of hold (2 mV toward the trip point, project's row) | extracted | 0.29 mV | 0.27 mV | 0.66 mV |
| analog sleep current (25 nA) | extracted | 2.5 nA | 2.2 nA | 3.6 nA |
| active current at 1.8 V and 27 C (1.2 mA); mean + 3 sigma of 30 samples (project's row) | extracted | 0.968 mA; 1.084 mA | | |
| RF gain, M1's gate to TANK, 1.9 GHz (10 dB); mean - 3 sigma of 30 samples at ss_cold (project's row) | extracted load | 15.6 dB | 14.0 dB; 12.5 dB | 15.5 dB |
| signal at the comparator's input (AOUT's rise) under -30 dBm (100 mV, project's row); DET's own drop | extracted | 152 mV; 77 mV | 126 mV; 67 mV | 140 mV; 54 mV |
| gain stage: gain (4 to 6), band (3 MHz), current (50 uA at tt), project's rows | extracted | 4.98, 20.8 MHz, 46 uA | 5.12, 15.6 MHz | 4.83, 26.7 MHz |
| AOUT's idle level (0.6 to 0.85 V, project's row) | extracted | 0.713 V | 0.744 V | 0.691 V |
| bias start-up to 0.1%, worse of two starts (0.5 us) | schematic | 0.13 us | 0.21 us | 0.07 us |
| falling trip point VF, default code (18 mV, project's row) | extracted | 27.8 mV | 22.8 mV | 32.1 mV |
| rising trip point VR, default code (50 mV, project's row) | extracted | 39.6 mV | 36.2 mV | 45.4 mV |
| zeroing error at the end of ZERO, whole circuit (0.5 mV, project's row) | extracted | 0.001 mV | -0.030 mV | 0.002 mV |
| -20 dBm burst: one pulse, rise, fall (1 and 0.6 us, project's rows) | extracted | 1, 0.13, 0.38 us | 1, 0.08, 0.50 us | 1, 0.07, 0.29 us |
| -10 dBm burst: one pulse, rise, fall (1 and 0.6 us, project's rows) | extracted | 1, 0.03, 0.42 us | 1, 0.05, 0.55 us | 1, 0.02, 0.33 us |
| -10 dBm burst: largest device voltage in hzw_rf (1.98 V, project's row) | extracted | 1.80 V | 1.62 V | 1.979 V |
| noise at the comparator's input referred to DET, estimate from .noise (1 mV, project's row) | extracted | 0.76 mV | 0.66 mV | 0.85 mV |
| envelope model's rise after a -30 dBm burst against the transistors' (25%, at tt) | model, and extracted | 10.7% (0.091 and 0.102 us) | | |
| envelope model's noiseless sensitivity (-36 dBm, project's row) | model | -39.3 dBm | -37.7 dBm | -38.0 dBm |
| sequencer testbench failures, and outputs unknown after reset (0) | RTL in Icarus | 0, 0 | | |
| sequencer after the stock flow: routing violations (0), worst setup and hold slack at the slow and fast Liberty with 5% derate (0 ns) | routed | 0, 9.27 ns, 0.18 ns | | |

The gain stage's input is AC-coupled from DET and its gate is tied to AOUT until AUTOZERO falls,
four cycles before ZERO, so DET's idle spread never reaches AOUT and the reset's step is sampled
into REF. AOUT idles within 0.730 to 0.757 V at mean -+ 3 sigma of 30 samples at ss_cold, and at
0.682 to 0.712 V at 1.62 V and 70 C. DET's rms noise is at most 0.69 mV, and VR at the default
code is at least 10.4 times the noise at the comparator's input. The hysteresis code moves VR by
about 1.5 mV a step and VF by at most 1.1 mV, and the window at code 11 is 14.5 to 16.7 mV over
the corners (`doc/datasheet.md` has every code).

In mismatch (10 samples at tt) the rise stays under 0.108 us and the fall under 0.315 us, and AOUT
rises by 139 to 162 mV under the burst. No sample at any corner gives a false edge in the quiet
window or lifts AOUT - REF over 1.76 mV across the supply step. Over 30 samples the trip points at
3 sigma are VF >= 19.5 mV at ss_cold and VR <= 43.1 mV at tt. The drawn core alone
(`signoff run signoff/hzw_core.toml`, same run) ends in SIGNOFF PASS: no DRC error in KLayout's
deck or Magic's full rules, LVS matched, 24,047 um2.

A -36 dBm burst gives one clean pulse at tt, ss_cold and ff_hot in that run, with AOUT rising by
58 to 71 mV and DET dropping by 15 to 21 mV. The long runs in records/ were made before the gain
stage and have not been run again: `records/sensitivity.md`, `records/crossings.md` and
`records/mismatch300.md` at commit 613d187 on the circuit of dadae34, and `records/fer.md` at
abd8670. Their tables describe that circuit, in which -36 dBm was missed at every corner, and the
three misses that the crossings found then stay in `signoff/pending` until they are run again.
`records/rf_spread.md` (commit 152518d) has M1's current chain as it is now, but its RF gain
predates the tank's retuning.

`.ci/run` on a clean clone with an empty HOME took 9.6 minutes and 53.6 CPU-minutes on 8 cores
(2026-12-22, commit a356c0f). The CI run that landed 57ebbfd, with the same circuits and benches,
took 25.9 minutes on its own host, so the time depends on the host by a factor of about 2.7, and the
25-minute budget stays open in `signoff/pending`. Run alone at tt on the same host (`signoff sim ...
--corner tt --samples 0 -j 1` under `/usr/bin/time`, signoff's extraction included), a wake run took
1.95 CPU-minutes and the strong bench 0.72 CPU-minutes a run, against the 5 and 2 that the plan
asks; on the host that landed 57ebbfd the wake run would take about 5.2, an estimate from the ratio
of the two CI runs. The cost of each bench in the run at 613d187, before the gain stage, and how the
benches were made cheaper without moving their figures, are in `doc/design.md`.

The model's figures come from two benches that take the model's parameters from block simulations of
the extracted core at the same corner: the envelope bench at every corner, and the model bench at
tt, which also runs one burst on the transistors. Five planted faults are caught in the run: the
bias's start-up injector left open (bias_startup, 3.0 us against 0.5), ZERO held 15 cycles and
AUTOZERO falling with ZERO (sequencer_bench, 28 failures each), the tank capacitor sized for the
2.45 GHz band, which moves the model's noiseless sensitivity to -32.6 to -30.4 dBm against -36
(model_sensitivity), and the gain stage's reset switch with its gates swapped in the layout
(gain_stage_gain). The last is caught because none of the gain bench's three runs gives a value: its
-3 dB measurement finds no fall, and signoff reports that the other figures rest on it. A sixth, the
hold capacitor's top plate left open in the drawn core's layout, is caught by LVS in
`signoff/hzw_core.toml`. The datasheet for users of the macro is `doc/datasheet.md`, made by `make
datasheet` from the same run.

The waveforms of the wake bench at tt in that run are in `doc/wake_tt.png`, drawn by
`tools/plot_wake.py` from the bench's own output (`make wake` runs the same bench and plot), and
the drawn core is in `doc/hzw_core_layout.png`.

The rows still open, and the parts not built yet, are listed in `signoff/pending`, which the test
command prints. Design notes, most of them written before the gain stage, are in `doc/design.md`,
the review tables in `doc/design_review.rst`, and the failures met on the way in `doc/failures.md`.

## Running it

Two commands set everything up on a fresh machine, from a clone:

```
make wake    # the wake bench at typical on the drawn core, and build/wake/wake_tt.png of its waveforms
make test    # the project's own tests, then signoff on every configuration, then the open items
```

`make test` is what CI runs (`.ci/run`). It needs the tools of the machine (ngspice 45 with XSPICE
and Icarus's libvvp for d_cosim, Icarus Verilog, Magic, Netgen and KLayout for the drawn core, and
Python 3 with its venv module) and the kit under `$PDK_ROOT`. NumPy, Matplotlib and gdstk go into a
virtual environment under build/ (`make setup`, which both commands run first), so a system Python
that refuses pip installs, as a fresh Debian machine's does, is no obstacle.
It also needs `signoff`, the sign-off command installed on the machine: it runs the benches at the
corners and in mismatch and holds each figure to its row. Only SIGNOFF PASS on the last line of
`signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Longer runs are make targets whose tables are committed in records/ (`make crossings`,
`make sensitivity`, `make mismatch300`, `make rf-spread`, `make fer`; see records/README.md). `make layout` draws the core into
build/gds/hzw_core.gds, which is never committed.

`make datasheet` writes doc/datasheet.md from its template doc/datasheet.in.md and the run in
build/signoff/hazewake (`RUN_DIR` points elsewhere, and `DATASHEET_RUN` names the run). It
first runs the rfgain and trip benches for the plots doc/rfgain.png and doc/trip_temp.png.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, hzw_core (the drawn core's four blocks), and hzw_top with the wire loads |
| layout/ | the gdstk script that draws hzw_core |
| rtl/ | the wake sequencer |
| model/ | hzw_env.va, the envelope model of the macro for OpenVAF |
| flow/ | the sequencer's ORFS configuration and SDC for sky130hd, and the script that runs the stock flow and times the result at the slow and fast corners (`make flow`) |
| bench/ | the ngspice decks of the benches, and the sequencer's d_cosim harness |
| bench/seq/ | the sequencer's self-checking testbench in Icarus, and its behavioural model of the analog top |
| bench/model/ | the block decks that the model bench runs for the model's parameters, and the transistors' burst |
| tools/ | gm/ID tables, the whole-circuit measurements, the model bench and the frame error rate, the flow's figures, the waveform plot, the record tables |
| signoff/ | the configurations (the macro, and the drawn core alone), the locked limits and the pending list |
| records/ | long runs kept out of CI: the crossings of the ranges, the sensitivity, 300 mismatch samples and the model's frame error rate |
| tests/ | unit tests of the tools, their inputs, and planted faults |
| doc/ | design notes, the datasheet and its template, the review table, the failure notes and the plots |

The sequencer's testbench (`make seq-bench`) drives hzw_seq through a normal wake with a burst, EN
falling in each state with the clock running and stopped, short EN glitches and RST_N in each state
from power-up, and checks the outputs at every cycle. The model of the analog top reports ZERO
without BIAS_EN, AUTOZERO high while ZERO is low, AUTOZERO falling before DET has settled or too
close to ZERO's fall for AOUT to settle, ZERO falling before AUTOZERO, RELEASE during ZERO, and
RELEASE after less than 16 cycles of ZERO. The bench
prints a line for each case, then `failures` and `unknown_outputs`, which the rows
sequencer_bench and sequencer_unknowns judge.
