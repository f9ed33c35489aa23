| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Rise after the burst | at most 1 | 0.6 | us | ss_cold | 0.3 | 0.6 | met on the schematic |
| Fall after the burst | at most 1 | 0.9 | us | ff_hot | 0.2 | 0.9 | met on the schematic |
| RF gain | at least 10 | 15 | dB | ss_cold | 15 | 17 | met on the schematic |
| Falling trip point | at least 18 | 23 | mV | ss_cold hys=1 | 23 | 29 | met on the schematic |
| Rising trip point | at most 50 | 42 | mV | tt hys=1 | 37 | 42 | met on the schematic |
| Window | at least 8 | 13 | mV | tt hys=0 | 13 | 15 | met on the schematic |
| Rise, every mismatch sample | at most 1 | 0.5 | us | tt sample 3 | 0.35 | 0.5 | met on the schematic |
| Falling trip point, 3 sigma | at least 18 | 25 | mV | tt, 3sigma of 30 samples | 25 | 32 | met on the schematic |
| Zero error \|REF - DET\| | at least -0.5, at most 0.5 | 0.08 | mV | ss_cold | 0.01 | 0.08 | met on the schematic |
| Zero error \|REF - DET\| | at least -0.5, at most 0.5 | 0.05 | mV | ss_cold | 0.02 | 0.05 | met on the schematic |
| Sequencer failures | at most 0 | 0 | count | tt | 0 | 0 | met |
| Noise | at most 1 | 1.3 | mV | ff_hot | 1.1 | 1.3 | missed on the schematic |
| Model agreement | at most 25 |  | % |  |  |  | not measured |
