# hazewake design notes

The macro amplifies the 1.9 GHz carrier in a tuned cascode, turns its envelope into a drop of DET
in a square-law detector, and compares DET with REF, a copy of DET's idle level that the wake
sequence samples onto a 2 pF capacitor. The comparator's two trip points both lie on the positive
side of REF - DET, so an idle input keeps OUT low and a burst raises it. Sizes come from the gm/ID
tables that `make gmid` builds (build/gmid/*.csv); each device's comment gives its operating point.
Figures below are from the schematic: from the whole run that the README names, or from
`signoff sim` of the bench named. The comparator's current and the supply sensitivity of DET come
from a DC operating point and a scratch supply-step deck at tt that no committed bench repeats.

## Operating points at tt (1.8 V, 27 C)

| block | current | what sets it |
|---|---|---|
| hzw_rf | 0.86 mA | M1 is 53 fingers of the NB_RF replica at L = 0.15 (gm 12.3 mS) |
| hzw_bias | 99 uA | constant-gm unit of 10 uA, its mirror outputs, and the 40 uA detector replica |
| hzw_envdet | 40 uA | four MD fingers, W/L = 5/0.5, at 2 uA/um (gm/ID 16) |
| hzw_comp | 9 uA | one bias unit in the tail; the second stage draws current only while OUT is high |
| hzw_refhold | 0 | switch, dummy and static inverters |

The whole macro draws 1.01 mA at tt (wake bench, `iactive_ma`).

## Detector bias and DET's level

MD's current is not constant-gm. The bias holds a full copy of the detector: a PMOS header, one
RL, four MD fingers and a footer, from VDDA to VSS, with the fingers diode-connected. Its current
is (VDDA - VGS)/RL, and MD mirrors it 1:1 into its own RL, so the drop across RL is VDDA - VGS and
DET sits at exactly one VGS above VSS. DET is then 0.67 V to 0.72 V over the corners, and it does
not follow the supply (a 20 mV step moved it by 1.1 mV in the scratch deck at tt). A constant-gm current would have
grown with temperature and taken DET down to about 0.5 V at 70 C and 1.62 V, where the
comparator's tail has no headroom.

The detector's own header is always on and only matches the bias header, so the two drops cancel.

## Reference and hold

Because DET does not follow VDDA, the hold capacitor returns to VSS. The switch is
nfet_01v8_lvt, W/L = 4/1, gated from VDDA through two inverters; a half-size dummy on REF, driven
in antiphase, takes back half of its channel charge. The remaining injection moves REF down, away
from the trip, by 0.1 to 1.3 mV. In sleep REF is pulled to VSS (nfet_01v8, L = 2), so every zero
starts from below DET, where the switch is strongest; hzw_refhold has a BIAS_EN port for this,
which the plan did not have.

While ZERO is high, DET drives CL and the hold capacitor through RL and the switch:
27 kohm times 2.2 pF is about 60 ns at tt. Zero lasts 16 clock cycles (1 us), and the residue at
its end is below 0.02 mV at every corner, from either end of REF (refhold bench).

## Comparator

The input pair is nfet_01v8_lvt, W/L = 20/1.25, in weak inversion. Each side of the first stage
has a PMOS diode (W/L = 24/1) and a cross-coupled PMOS driven from the other side. The trip points
follow from the ratios of those devices: VF = -nUT ln(M4/M3) and VR = nUT ln(M5/M6). M4 is 0.57
times its diode and M5 is 2.45 times, so VF is near 26 mV and VR near 40 mV at tt, both positive.
HYS0 and HYS1 switch in 2% and 4% more of M5, so the code moves VR only and leaves VF in place.
The second stage copies the two diode currents into an NMOS mirror. OUT is the NOR of the
single-ended node and the inverse of RELEASE, so OUT stays low until RELEASE.

| code (HYS1 HYS0) | VF at tt | VR at tt | VF, VR at ss_cold | VF, VR at ff_hot |
|---|---|---|---|---|
| 00 | 26.3 mV | 37.4 mV | 22.7, 32.5 mV | 30.2, 42.6 mV |
| 01 (default) | 26.4 mV | 39.6 mV | 22.9, 34.6 mV | 30.3, 45.0 mV |
| 10 | 26.5 mV | 40.1 mV | 22.9, 35.1 mV | 30.4, 45.6 mV |
| 11 | 26.6 mV | 42.2 mV | 23.1, 37.1 mV | 30.5, 47.9 mV |

These come from the trip bench in `signoff run signoff/hazewake.toml` (schematic). The trip points
move little with the input common mode: from 0.6 to 0.85 V they shift by under 1 mV (bench
commonmode).

## Supply steps

TANK hangs from VDDA through the 8 nH part, so a step on VDDA also reaches MD's gate through Cc.
Two things keep the resulting dip of DET small: the gate resistor RG is only 4 kohm (4.4 ns with
Cc), and the bias replica's 1/gm is low enough that Cc*dV/dt barely moves NB_DET. A 20 mV step in
100 ns lifts REF - DET to 13.8 mV at tt, 17.4 mV at ss_cold and 9.8 mV at ff_hot (quiet bench),
and to 18.1 mV in the worst of 30 mismatch samples, against a VR of 34 mV or more.

## Sequencer

hzw_seq passes EN through a two-flop synchroniser, raises BIAS_EN and ZERO, holds ZERO for 16
cycles, waits one cycle and raises RELEASE and VALID. EN and RST_N together clear every flop
asynchronously, so the macro goes to sleep at once when EN falls, even if CLK stops with it.
VALID rises 19.2 to 19.5 cycles after EN, depending on EN's phase to CLK (1.23 us in the wake
bench). In the whole-circuit benches the module runs in Icarus through ngspice's d_cosim, and each
output passes a sky130_fd_sc_hd__buf_2 on VDDD before it reaches the analog top.
