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

RESULTS_TABLE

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
