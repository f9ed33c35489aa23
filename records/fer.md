# Frame error rate of the envelope model

Made by `make fer` with tools/fer.py, which writes this file and doc/fer.png. Each level runs 1000 beacon windows on model/hzw_env.va, whose parameters come from the model bench's block simulations at the corner, on the drawn core extracted with the bias and RF stage as schematics (tt: build/records/fer/model/spec/model/tt, ss_cold: build/records/fer/model/spec/model/ss_cold). A frame is an error when its window gives anything but one clean pulse: one rise within 1 us of the burst's start and one fall within 1 us of its end. Each window is 182 us of EN with a 2 us burst in its middle. Noise is an estimate: DET's density from .noise in hold, referred to the detector's input, and the RF stage's input noise at 1.9 GHz on the envelope, both sampled at 25 MHz from seeded Gaussian noise (seed 1), so flicker noise below one run's length and RF noise beyond 12.5 MHz of the carrier are left out.

| input (dBm) | tt errors | ss_cold errors | tt FER | ss_cold FER |
|---|---|---|---|---|
| -40 | 1000 | 1000 | 1.000 | 1.000 |
| -39 | 1000 | 1000 | 1.000 | 1.000 |
| -38 | 1000 | 1000 | 1.000 | 1.000 |
| -37 | 1000 | 1000 | 1.000 | 1.000 |
| -36 | 1000 | 1000 | 1.000 | 1.000 |
| -35 | 34 | 1000 | 0.034 | 1.000 |
| -34 | 0 | 1000 | 0.000 | 1.000 |
| -33 | 0 | 1000 | 0.000 | 1.000 |
| -32 | 0 | 0 | 0.000 | 0.000 |
| -31 | 0 | 0 | 0.000 | 0.000 |
| -30 | 0 | 0 | 0.000 | 0.000 |
| -29 | 0 | 0 | 0.000 | 0.000 |
| -28 | 0 | 0 | 0.000 | 0.000 |
| -27 | 0 | 0 | 0.000 | 0.000 |
| -26 | 0 | 0 | 0.000 | 0.000 |
| -25 | 0 | 0 | 0.000 | 0.000 |
| -24 | 0 | 0 | 0.000 | 0.000 |

Errors by kind (missed: no rise; extra edges: more than one rise or fall; late: one pulse outside the 1 us bounds):

| corner | input (dBm) | missed | extra edges | late |
|---|---|---|---|---|
| tt | -40 | 1000 | 0 | 0 |
| tt | -39 | 1000 | 0 | 0 |
| tt | -38 | 1000 | 0 | 0 |
| tt | -37 | 1000 | 0 | 0 |
| tt | -36 | 1000 | 0 | 0 |
| tt | -35 | 0 | 0 | 34 |
| ss_cold | -40 | 1000 | 0 | 0 |
| ss_cold | -39 | 1000 | 0 | 0 |
| ss_cold | -38 | 1000 | 0 | 0 |
| ss_cold | -37 | 1000 | 0 | 0 |
| ss_cold | -36 | 1000 | 0 | 0 |
| ss_cold | -35 | 1000 | 0 | 0 |
| ss_cold | -34 | 1000 | 0 | 0 |
| ss_cold | -33 | 740 | 0 | 260 |
