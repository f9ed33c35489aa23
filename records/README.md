# Recorded runs

Some runs of the macro take too long for CI, so we keep them as make targets and commit their
tables here, misses and failed runs included. Each table of the transistors is written by
`tools/records.py` from the `spec/values.csv` that `signoff sim` leaves in its run folder (under
`build/records/`), the spread of M1's current by `tools/rf_spread.py` from the run logs, and the
frame error rate by `tools/fer.py`; the first lines of each name the command that made it. Every run simulates the drawn core extracted (`build/gds/hzw_core.gds`, which `make layout` writes), and the bias and RF stage as schematics.

| command | configuration | what it runs | table | CPU time at 613d187 |
|---|---|---|---|---|
| `make crossings` | `crossings.toml` | the bias, rfgain, refhold, trip, gain, current, droop, quiet, noise, strong (-10 and -20 dBm) and wake benches at the crossed corners, no mismatch | `crossings.md` | about 75 min |
| `make sensitivity` | `signoff/hazewake.toml` | the wake bench at -30, -33, -36 and -39 dBm at tt, ss_cold and ff_hot | `sensitivity.md` | about 40 min |
| `make mismatch300` | `mismatch300.toml` | the trip bench with 300 mismatch samples at tt and ss_cold | `mismatch300.md` | about 1 hour |
| `make rf-spread` | `signoff/hazewake.toml` | the rfgain bench with 30 mismatch samples at tt and ss_cold, M1's current split into its sources | `rf_spread.md` | about 10 min |
| `make fer` | `signoff/hazewake.toml` | the envelope bench at tt and ss_cold, then 1000 beacon windows on the model at each level from -40 to -24 dBm | `fer.md`, `../doc/fer.png` | about 1.5 hours |

The tables now committed were made before the gain stage was added and have not been run again
since: `crossings.md`, `sensitivity.md` and `mismatch300.md` at commit 613d187 (the circuit of
dadae34), `fer.md` and `../doc/fer.png` at abd8670. They describe that circuit, with the
comparator at DET and REF. `rf_spread.md` was made at 152518d, with M1's current chain as it is
now and the tank before its retuning at 1fffb6b. The targets themselves run the present circuit.

`make records` runs the first three. The runs use 8 cores unless told otherwise, for example
`make crossings RECORDS_JOBS=2`. A target stops with an error when signoff can't read its
configuration or when a run gave no figure, and in the second case the table is still written
with "no figure" in that place.

## Crossed corners

The locked corners pair slow with cold and low supply, and fast with hot and high supply. The
specification's ranges (1.62 to 1.98 V, -20 to 70 C) also allow the crosswise pairs, and the
passives of sky130 can sit at either end whatever the transistors do. `crossings.toml` includes
`signoff/hazewake.toml` and adds these corners:

| corner | process | supply (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| ss_low_hot | ss | 1.62 | 70 | high |
| ff_low_cold | ff | 1.62 | -20 | low |
| ff_high_cold | ff | 1.98 | -20 | low |
| ss_cold_rc_low | ss | 1.62 | -20 | low |
| ff_hot_rc_high | ff | 1.98 | 70 | high |
| tt_rc_low | tt | 1.8 | 27 | low |
| tt_rc_high | tt | 1.8 | 27 | high |

Every row of the project and of the locked limits whose bench is run is shown at every corner.
A row that names its own corners (such as active_current, stated at 1.8 V and 27 C) is judged
only where the process, supply and temperature match, and its figure elsewhere is printed in
parentheses. The wake bench runs at -30 dBm alone, so the -36 dBm stretch row is left out, with a
line saying so.

## Mismatch

The project's mismatch rows on the trip bench are judged by 3 sigma of 30 samples at tt, and
signoff writes only their mean - 3 sigma and mean + 3 sigma. `mismatch300.toml` adds rows with
the same figures and no statistic or limit, so that every sample lands in `values.csv`. The table
holds each sample to the limit of the project's row, and the script checks that its own mean and
sigma give signoff's 3 sigma figures.
