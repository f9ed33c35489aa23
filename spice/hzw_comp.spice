* hzw_comp: two-stage comparator with cross-coupled loads
.subckt hzw_comp VDDA VSS INP INN OUT NB_CMP BIAS_EN RELEASE HYS0 HYS1

* tail and footer
* Six units from the one diode in hzw_bias: 52 uA at tt (40 at ss_cold, 70 at ff_hot), gm/ID 10.
* After a strong burst B sits at VDDA, and once AOUT is back only part of the tail is left to pull
* B's 2 pF down. Behind the gain stage DET must come back to within VF over the gain, which takes
* longer than VF alone did, so the tail grew from three units to six to win the time back: the
* comparator's part of the fall after AOUT returns went from 330 to 160 ns at ss_cold.
* MT sits at VDSAT at tt and slightly in triode at ff_hot and at cm = 0.6, which moves the trip
* points by under 0.5 mV (commonmode bench). The footer has a finger for each unit.
XMTA TAIL NB_CMP FT VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTB TAIL NB_CMP FT VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTC TAIL NB_CMP FT VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTD TAIL NB_CMP FT VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTE TAIL NB_CMP FT VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTF TAIL NB_CMP FT VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTFA FT BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTFB FT BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTFC FT BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTFD FT BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTFE FT BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTFF FT BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, 80 um2 a side in eight fingers: lvt for headroom at ss_cold, gm/ID 22
* (0.2 uA/um), so the trip points are set by the load ratios below
XM1A A INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1B A INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1C A INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1D A INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1E A INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1F A INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1G A INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1H A INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2A B INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2B B INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2C B INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2D B INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2E B INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2F B INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2G B INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2H B INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58

* kickback neutralisation
* When the first stage flips, A and B swing about 0.9 V in opposite directions, and the pair's
* gate-drain overlap would move the held REF by 7 mV. Five fingers from each input to the far
* drain, source tied to drain, carry the opposite charge and leave about 1 mV.
XMX1A B INP B VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMX1B B INP B VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMX1C B INP B VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMX1D B INP B VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMX1E B INP B VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMX2A A INN A VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMX2B A INN A VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMX2C A INN A VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMX2D A INN A VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMX2E A INN A VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=1.25 ad=2.32 as=2.32 pd=16.58 ps=16.58

* first-stage loads: one unit of W/L = 12/2 (24 um2), each its own instance for mismatch,
* moderate inversion near the trip (gm/ID 15)
* VF follows M4/M3 and VR follows M5/M6, both positive in (AOUT - REF): about 28 and 39 mV at tt
* at the gain stage's ramp of about 1.2 mV/us. M3 went from eight units to seven and M5 from ten to
* eight when the comparator moved behind the gain stage and its tail grew, which had lifted both
* trip points by 4 to 6 mV.
* Offset, by the kit's constants: the pair gives 0.86 mV (5.46 mV um over 80 um2, both sides).
* M3 (168 um2) and M4 (96 um2) give 0.45 and 0.60 mV, taken to the input at the gm/ID ratio of
* 0.7, so sigma(VF) = 1.0 mV. M5 (192 um2) and M6 (96 um2) give sigma(VR) = 1.0 mV.
XM3A A A VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM3B A A VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM3C A A VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM3D A A VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM3E A A VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM3F A A VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM3G A A VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM4A B A VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM4B B A VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM4C B A VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM4D B A VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM6A B B VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM6B B B VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM6C B B VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM6D B B VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM5A A B VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM5B A B VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM5C A B VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM5D A B VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM5E A B VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM5F A B VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM5G A B VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM5H A B VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* a long trim beside M4 takes VF down by about 1.5 mV, which leaves room to bring VR down with it
XM4T B A VDDA VDDA sky130_fd_pr__pfet_01v8 W=3 L=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* hysteresis code: one trim of 6/2 beside M5 is always on, and HYS0 switches in one trim of 3.4/2
* and HYS1 two, so VR steps evenly by about 1.5 mV a code and VF stays put. Both trip points grow
* with absolute temperature, so VF >= 18 mV at ss_cold and VR <= 50 mV at ff_hot leave the code a
* window of 9.8 to 13.8 mV at tt.
XMHB A B VDDA VDDA sky130_fd_pr__pfet_01v8 W=6 L=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMH0 A B H0 VDDA sky130_fd_pr__pfet_01v8 W=3.4 L=2 ad=0.986 as=0.986 pd=7.38 ps=7.38
XMH1A A B H1 VDDA sky130_fd_pr__pfet_01v8 W=3.4 L=2 ad=0.986 as=0.986 pd=7.38 ps=7.38
XMH1B A B H1 VDDA sky130_fd_pr__pfet_01v8 W=3.4 L=2 ad=0.986 as=0.986 pd=7.38 ps=7.38
XMS0 H0 HYS0B VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS1 H1 HYS1B VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIH0N HYS0B HYS0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIH0P HYS0B HYS0 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIH1N HYS1B HYS1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIH1P HYS1B HYS1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* first stage held in its low state until RELEASE
* While RELEASE is low, A is held at VDDA, so B carries the pair's current and the latch sits where
* an idle input leaves it. A zero that starts with REF far above DET then ends with no flip, and no
* kickback lands on REF after the switch has opened.
XMR A RELEASE VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* second stage: one load unit on each side into an NMOS mirror, single-ended at C
XM7 D A VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM8 C B VDDA VDDA sky130_fd_pr__pfet_01v8 W=12 L=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM9 D D VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10 C D VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sleep clamp: C floats once the tail is off
XMCL C ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIENN ENB BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIENP ENB BIAS_EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output gate: OUT = RELEASE and not C, buffered
XIRN RELB RELEASE VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIRP RELB RELEASE VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNA1 OB C VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNA2 OB RELB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNP1 N1 C VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNP2 OB RELB N1 VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIO1N OBB OB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIO1P OBB OB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIO2N OUT OBB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIO2P OUT OBB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1.68 L=0.5 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends hzw_comp
