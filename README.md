# hazewake

hazewake is a duty-cycled wake-up detector, a hard macro for SKY130 (sky130A, 1.8 V devices). An
always-on timer raises EN just before a known beacon. The macro is valid within 2 us, zeroes its own
threshold, and turns each on-off-keyed burst of 1.9 GHz at -30 dBm into one clean pulse on OUT. The
pulses recover the beacon's 1.2 kHz frame clock. Asleep it draws at most 25 nA.

The threshold is self-zeroed at every wake. A sampled reference copies the detector's idle output
onto a 2 pF hold capacitor while ZERO is high, so the comparator sees only the change that a burst
makes, and the threshold rests on the comparator's offset, hysteresis, injection and droop, with no trim.

```
 RFIN --+-- Cin --+    VDDA -- 8 nH, Q 8 (external) --+ TANK
       50 ohm     M1 -- M2 (cascode) -----------------+-- Cc -- MD (square law) -- DET --+---- INN  hzw_comp -- OUT
        |       hzw_rf   footer                           hzw_envdet  RL, CL           |               HYS1 HYS0
       VSS                                                                            +-- switch -- REF -- INP
                                                                          hzw_refhold  2 pF MIM to VSS
 hzw_bias: constant-gm core with gated start-up, and a copy of the detector -> NB_RF NB_CAS NB_DET NB_CMP
 EN --> hzw_seq (SystemVerilog, VDDD, CLK 16 MHz, RST_N) --> BIAS_EN  ZERO  RELEASE  VALID
```

## Results

Every figure below comes from the schematic (transistors of the kit, estimated wire loads, the
external inductor lumped), in the run `signoff run signoff/hazewake.toml`
(report in build/signoff/hazewake/report.json). Nothing is drawn or extracted yet.

| row (limit) | tt | ss_cold | ff_hot |
|---|---|---|---|
| one clean pulse per burst, two windows, whole circuit with the sequencer (frame_ok = 1) | 1 | 1 | 1 |
| rise after the burst's start (1 us) | 0.095 us | 0.209 us | 0.085 us |
| fall after the burst's end (1 us) | 0.169 us | 0.213 us | 0.120 us |
| enable to valid, comparator input settled to 1 mV (2 us; stretch 1.5 us) | 1.23 us | 1.23 us | 1.23 us |
| output edges with no input, 200 us and a 20 mV supply step (0) | 0 | 0 | 0 |
| held reference droop over 200 us (2 mV) | 0.29 mV | 0.25 mV | 0.57 mV |
| analog sleep current (25 nA) | 3.0 nA | 2.8 nA | 3.5 nA |
| active current at 1.8 V and 27 C (1.2 mA) | 1.007 mA | | |
| RF gain, M1's gate to the detector's input, 1.9 GHz (10 dB) | 16.3 dB | 11.8 dB | 17.1 dB |
| bias start-up to 0.1%, worse of two starts (0.5 us) | 0.18 us | 0.27 us | 0.12 us |
| falling trip point VF, default code (18 mV, project's row) | 26.4 mV | 22.9 mV | 30.3 mV |
| rising trip point VR, default code (50 mV, project's row) | 39.6 mV | 34.6 mV | 45.0 mV |
| zeroing error at the end of ZERO, whole circuit (0.5 mV, project's row) | 0.00001 mV | 0.003 mV | -0.0001 mV |
| DET's drop under a -30 dBm burst (100 mV, project's row, open) | 122 mV | 55 mV | 119 mV |
| detection at -36 dBm (stretch) | missed | missed | missed |

In mismatch (10 samples at tt) the rise stays under 0.12 us and the fall under 0.20 us, and no
sample at any corner gives a false edge in the quiet window. Over 30 samples at tt the trip points
are VF >= 21.6 mV and VR <= 44.7 mV at 3 sigma. The detector's idle level DET is 0.69, 0.72 and
0.67 V, and 0.66 to 0.67 V at 1.62 V and 70 C. The macro does not yet detect a -36 dBm burst:
DET then drops 31 mV at tt and 14 mV at ss_cold, below VR. At ss_cold the -30 dBm drop also misses
the project's 100 mV, because the RF gain falls 4.5 dB from tt (see `signoff/pending`).

The waveforms of the wake bench at tt in that run are in `doc/wake_tt.png`, drawn by
`tools/plot_wake.py` from the bench's own output.

The rows still open, and the parts not built yet, are listed in `signoff/pending`, which the test
command prints. Design notes are in `doc/design.md`, the review of the plan in
`doc/design_review.rst`, and the failures met on the way in `doc/failures.md`.

## Running it

Two commands set everything up on a fresh machine, from a clone:

```
make wake    # the wake bench at typical, and build/wake/wake_tt.png of its waveforms
make test    # the project's own tests, then signoff on every configuration, then the open items
```

`make test` is what CI runs (`.ci/run`). It needs the tools of the machine (ngspice 45 with XSPICE
and Icarus's libvvp for d_cosim, Icarus Verilog, Python 3 with NumPy) and the kit under `$PDK_ROOT`.
It also needs `signoff`, the sign-off command installed on the machine: it runs the benches at the
corners and in mismatch and holds each figure to its row. Only SIGNOFF PASS on the last line of
`signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Layout of the repository

| folder | contents |
|---|---|
| spice/ | one subcircuit a block, and hzw_top with the wire loads |
| rtl/ | the wake sequencer |
| bench/ | the ngspice decks of the benches, and the sequencer's d_cosim harness |
| tools/ | gm/ID tables, the whole-circuit measurements, the waveform plot |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | unit tests of the tools, and planted faults |
| doc/ | design notes, the review table and the failure notes |
