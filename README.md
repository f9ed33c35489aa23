# hazewake

hazewake is a duty-cycled wake-up detector, a hard macro for SKY130 (sky130A, 1.8 V devices). An
always-on timer raises EN just before a known beacon. The macro is valid within 2 us, zeroes its own
threshold, and turns each on-off-keyed burst of 1.9 GHz at -30 dBm into one clean pulse on OUT. The
pulses recover the beacon's 1.2 kHz frame clock. Asleep it draws at most 25 nA.

The threshold is self-zeroed at every wake. A sampled reference copies the detector's idle output
onto a 2 pF hold capacitor while ZERO is high, so the comparator sees only the change that a burst
makes, and the threshold rests on the comparator's offset, hysteresis, injection and droop, with no trim.

```
 RFIN --+-- Cin --+    VDDA -- 8 nH, Q 8 (external) --+ TANK (pin of hzw_top)
       50 ohm     M1 -- M2 (cascode) -----------------+-- Cc -- MD (square law) -- DET --+---- INN  hzw_comp -- OUT
        |       hzw_rf   footer                           hzw_envdet  RL, CV to VDDA   |               HYS1 HYS0
       VSS                                                                            +-- switch -- REF -- INP
                                      hzw_core (drawn): hzw_envdet, hzw_refhold (2 pF MIM to VSS), hzw_comp
 hzw_bias: constant-gm core with gated start-up, and a copy of the detector -> NB_RF NB_CAS NB_DET NB_CMP
 EN --> hzw_seq (SystemVerilog, VDDD, CLK 16 MHz, RST_N) --> BIAS_EN  ZERO  RELEASE  VALID
```

## Results

Every figure below comes from the run `signoff run signoff/hazewake.toml` that `.ci/run` made on a
clean clone at commit 613d187 (2026-12-21; report in build/signoff/hazewake/report.json). The view
column says what was simulated: "extracted" is the drawn core (hzw_core, DRC clean and LVS
matched) as signoff extracts it, with the bias, the RF stage and the lumped 8 nH tank inductor as
schematics and estimated wire loads between the blocks; "schematic" has no drawn block in it.
Where the wake bench gives a figure for each of its two windows, the worse is shown.

| row (limit) | view | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| one clean pulse per burst, two windows, whole circuit with the sequencer (frame_ok = 1) | extracted | 1 | 1 | 1 |
| rise after the burst's start (1 us) | extracted | 0.17 us | 0.25 us | 0.18 us |
| fall after the burst's end (1 us) | extracted | 0.27 us | 0.37 us | 0.18 us |
| enable to valid, comparator input settled to 1 mV (2 us; stretch 1.5 us) | extracted | 1.266 us | 1.264 us | 1.258 us |
| output edges with no input, 200 us and a 20 mV supply step (0) | extracted | 0 | 0 | 0 |
| greatest REF - DET through that window (5 mV, project's row) | extracted | 2.13 mV | 1.97 mV | 1.53 mV |
| held reference droop over 200 us (2 mV) | extracted | 0.31 mV | 0.28 mV | 0.73 mV |
| analog sleep current (25 nA) | extracted | 4.7 nA | 4.6 nA | 5.1 nA |
| active current at 1.8 V and 27 C (1.2 mA) | extracted | 1.127 mA | | |
| RF gain, M1's gate to the detector's input, 1.9 GHz (10 dB) | extracted load | 17.3 dB | 14.9 dB | 16.6 dB |
| DET's drop under a -30 dBm burst (100 mV, project's row) | extracted | 160 mV | 110 mV | 106 mV |
| bias start-up to 0.1%, worse of two starts (0.5 us) | schematic | 0.16 us | 0.24 us | 0.11 us |
| falling trip point VF, default code (18 mV, project's row) | extracted | 28.8 mV | 24.3 mV | 33.4 mV |
| rising trip point VR, default code (50 mV, project's row) | extracted | 41.3 mV | 37.0 mV | 46.4 mV |
| zeroing error at the end of ZERO, whole circuit (0.5 mV, project's row) | extracted | 0.010 mV | 0.074 mV | 0.0005 mV |
| -20 dBm burst: one pulse, rise, fall (1 us, project's rows) | extracted | 1, 0.11, 0.34 us | 1, 0.24, 0.46 us | 1, 0.11, 0.25 us |
| -10 dBm burst: one pulse, rise, fall (1 us, project's rows) | extracted | 1, 0.09, 0.37 us | 1, 0.14, 0.50 us | 1, 0.05, 0.28 us |
| -10 dBm burst: largest device voltage in hzw_rf (1.98 V, project's row) | extracted | 1.93 V | 1.70 V | 1.976 V |
| noise at the comparator input, estimate from .noise (1 mV, project's row, open) | extracted | 1.24 mV | 1.15 mV | 1.30 mV |
| detection at -36 dBm (stretch) | extracted | missed | missed | missed |
| envelope model's rise after a -30 dBm burst against the transistors' (25%, at tt) | model, and extracted | 3.6% (0.168 and 0.174 us) | | |
| envelope model's noiseless sensitivity (-30 dBm, project's row) | model | -35.7 dBm | -33.2 dBm | -34.2 dBm |
| sequencer testbench failures, and outputs unknown after reset (0) | RTL in Icarus | 0, 0 | | |
| sequencer after the stock flow: routing violations (0), worst setup and hold slack at the slow and fast Liberty with 5% derate (0 ns) | routed | 0, 9.35 ns, 0.19 ns | | |

Every fall is within the 0.6 us that the plan budgets for it, the -10 dBm burst at ss_cold
(0.50 us) included, where the comparator with its earlier one-unit tail took 0.94 us. The
comparator's tail is now three bias units, and the hold switch is twice as wide (`doc/design.md`).
The comparator's input settles to 1 mV 1.266 us after EN at worst, about 35 ns after VALID rises
and 15 ns past the 20 cycles that the plan allows, well inside the 1.5 us stretch row. ZG's
pull-down, now four times wider, kicks DET by about 12 mV as the switch opens, and DET takes about
100 ns to recover, so REF - DET is still about 2 mV at RELEASE. That tail is also the quiet
bench's greatest REF - DET (2.13 mV at tt); the 20 mV supply step itself moves REF - DET by about
0.5 mV.

In mismatch (10 samples at tt) the rise stays under 0.21 us and the fall under
0.32 us, and no sample at any corner gives a false edge in the quiet window or lifts
REF - DET over 2.17 mV across the supply step. Over 30 samples the trip points at 3
sigma are VF >= 20.3 mV at ss_cold and VR <= 44.9 mV at tt. The hysteresis code moves VR
by about 0.9 mV a step and leaves VF within 0.2 mV. DET idles at 0.68 to 0.72 V over
the corners and at 0.66 to 0.67 V at 1.62 V and 70 C. The drawn core alone
(`signoff run signoff/hzw_core.toml`) ends in SIGNOFF PASS: no DRC error in KLayout's deck or
Magic's full rules, LVS matched, 23,284 um2.

The lowest burst level that gives one clean pulse per burst is -33 dBm at tt and ss_cold and
-30 dBm at ff_hot (`records/sensitivity.md`; ss_cold reached only -30 dBm with the one-unit tail).
At the crossings of the supply and temperature ranges and the passives' corners every block
works, every window gives one clean pulse, and the fall after a -20 or -10 dBm burst stays under
0.43 us (`records/crossings.md`). Three rows miss there and stand in `signoff/pending`: DET's drop
falls to 93 to 99 mV at three crossings, at tt with the resistors low the macro draws 1.45 mA, and
at ff, 1.98 V and -20 C M2's VDS reaches 2.09 V under a -10 dBm burst. These two records and
`records/mismatch300.md` were made at commit dadae34, with the three-unit tail and the wide hold
switch.

`.ci/run` on a clean clone with an empty HOME took 23.5 minutes and 131 CPU-minutes on 8 cores
(2026-12-21, commit 613d187). A second run of the same circuits and benches an hour later (commit
a2ebfea, which changed only comments and documents) took 26.6 minutes and 151 CPU-minutes, over
the 25 minutes and 150 CPU-minutes that CI is allowed: this host showed 5 to 7% steal time that
hour, and the budget has too little margin to absorb it. That item stands in `signoff/pending`. A wake run alone at tt takes 5.5 CPU-minutes and a strong run 2.3,
over the 5 and 2 that the plan asks, so both stand in `signoff/pending`. The cost of each bench,
and how the benches were made cheaper without moving their figures, are in `doc/design.md`.

The model's figures come from the model bench, a command that takes the model's parameters from
block simulations of the extracted core at the same corner and then runs one burst on the model
and on the transistors. Over 1000 beacon windows with noise, the model lost no frame from -34 dBm
up at tt and from -32 dBm up at ss_cold (`records/fer.md`, `make fer`). That record was made at
commit abd8670, with the comparator's one-unit tail and the model bench's 2 us burst, and has not
been run again since. Three planted faults are
caught in the run: the bias's start-up injector left open (bias_startup), ZERO held 15 cycles
(sequencer_bench), and the tank capacitor sized for the 2.4 GHz band, which moves the model's
sensitivity to between -30.4 and -26.2 dBm over the corners, past -30 dBm at two of them
(model_sensitivity). A fourth, in the drawn core's layout, is in
`signoff/hzw_core.toml`. The datasheet for users of the macro is `doc/datasheet.md`, made by
`make datasheet` from a whole run.

The waveforms of the wake bench at tt in that run are in `doc/wake_tt.png`, drawn by
`tools/plot_wake.py` from the bench's own output, and the drawn core is in
`doc/hzw_core_layout.png`.

The rows still open, and the parts not built yet, are listed in `signoff/pending`, which the test
command prints. Design notes are in `doc/design.md`, the review tables in
`doc/design_review.rst`, and the failures met on the way in `doc/failures.md`.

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
| spice/ | one subcircuit a block, hzw_core (the drawn core's three blocks), and hzw_top with the wire loads |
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
without BIAS_EN, RELEASE during ZERO, and RELEASE after less than 16 cycles of ZERO. The bench
prints a line for each case, then `failures` and `unknown_outputs`, which the rows
sequencer_bench and sequencer_unknowns judge.
