* hzw_bias: constant-gm bias with gated start-up, and the supply-derived detector bias
.subckt hzw_bias VDDA VSS BIAS_EN NB_RF NB_CAS NB_DET NB_CMP

* enable inverter, L = 0.5 for leakage
XIEN_P ENB BIAS_EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIEN_N ENB BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS mirror: 1 uA/um, gm/ID 13. L = 0.5 keeps PG near 0.35 pF, which sets the start-up time.
* The core is three slices of one unit. Each mirror device is the size of XMP3, so NB_CMP still
* copies one unit, and PG sits on three diodes. With one slice and the K = 4 pair the unit spread
* by 8.4% (one sigma, 30 samples at tt), and now by 4.6%.
XMP1 NG PG VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP1B NG PG VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP1C NG PG VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP2 PG PG VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP2B PG PG VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP2C PG PG VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* NMOS pair, K = 8: MN1 at 2.5 uA/um (gm/ID 16), MN2 at 0.31 uA/um (gm/ID 22)
* Near weak inversion the unit moves by about two thirds of the mirror's error. The K = 4 pair
* at L = 2 (gm/ID 10 and 17) moved by one and a half times it.
XMN1A NG NG FOOT VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1B NG NG FOOT VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1C NG NG FOOT VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2A PG NG NR VSS sky130_fd_pr__nfet_01v8 W=32 L=0.5 nf=8 ad=4.64 as=5.8 pd=2.32 ps=10.9
XMN2B PG NG NR VSS sky130_fd_pr__nfet_01v8 W=32 L=0.5 nf=8 ad=4.64 as=5.8 pd=2.32 ps=10.9
XMN2C PG NG NR VSS sky130_fd_pr__nfet_01v8 W=32 L=0.5 nf=8 ad=4.64 as=5.8 pd=2.32 ps=10.9

* 3.0 kohm: 90 mV of VGS difference gives the three units at tt
XRB NR FOOT VSS sky130_fd_pr__res_high_po W=2 L=17.2

* footer, 4 mV at 60 uA
XMF FOOT BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 W=30 L=0.5 nf=2 ad=4.35 as=8.7 pd=0.58 ps=31.16

* sleep: PG to VDDA, NG to VSS
XMPU PG BIAS_EN VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNG NG ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* X is low in sleep, and after power-up only if BIAS_EN stayed low through the supply's ramp.
* MPI then feeds NG until MPS, a tenth of a mirror device, has charged X to VDDA; MPI is then off
* and MPS carries no current. With BIAS_EN high through the ramp, X rises with VDDA, MPI never
* injects and the core can stay off until the next sleep.
* MPI's L = 1 limits the kick, so the current does not overshoot from the grounded state.
XMPS X PG VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNX X ENB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPE INJ ENB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPI NG X INJ VDDA sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NB_CMP: one unit into the comparator's tail device
XMP3 NB_CMP PG VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMDC NB_CMP NB_CMP VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCC NB_CMP ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NB_RF: five units into a replica of M1, twelve of its fingers (2/0.2 at 2.1 uA/um, gm/ID 18.5)
* under four fingers of M2. M1 is twelve times the replica, 0.62 mA at tt. At 4.8 um2 the replica
* and M1 spread M1's current by 3.0% (one sigma), where two fingers of 2/0.15 gave 12.7%.
* The replica's cascode holds its VDS 0.04 to 0.06 V below M1's at tt and ss_cold, and 0.11 V
* at ff_hot, where the cascode runs in triode. A plain diode sat 0.27 V above M1's VDS, and M1's
* current fell 36% from tt to ss_cold.
XMP4A NB_RF PG VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP4B NB_RF PG VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP4C NB_RF PG VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP4D NB_RF PG VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP4E NB_RF PG VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMKR NB_RF NB_CAS RC VSS sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=4 ad=1.16 as=1.74 pd=1.16 ps=5.74
XMDR RC NB_RF RFS VSS sky130_fd_pr__nfet_01v8 W=24 L=0.2 nf=12 ad=3.48 as=4.06 pd=3.48 ps=8.06
* start-up clamp: until NB_CAS is up the cascode is off, and NB_RF would rise 39% above its
* final value. XMQ closes the diode around the replica then, and is off once it runs (VGS 0.18 V
* at tt, 0.06 V at ff_hot). It must pass five units at a low VGS: at W = 0.42 NB_RF still
* overshot 17%.
XMQ NB_RF NB_RF RC VSS sky130_fd_pr__nfet_01v8_lvt W=8 L=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* footer, a twelfth of M1's
XMFR RFS BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 W=36 L=0.5 nf=4 ad=5.22 as=7.83 pd=1.16 ps=19.74
XMCR NB_RF ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NB_CAS: two units through one finger of M2 (9.4 uA/um, gm/ID 14) over a triode device, which
* leaves M1 a VDS of 0.57 V at tt and 0.45 V at ss_cold. Two units, so that NB_CAS (1 pF of RF
* ground) comes up with NB_RF at wake.
* The triode devices are 2.5 um long, not 2, to lift D1 by 65 mV: under a -10 dBm burst at ff,
* 1.98 V and -20 C, M2's VDS then peaks at 1.94 V (2.005 V at L = 2).
XMP5A NB_CAS PG VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP5B NB_CAS PG VDDA VDDA sky130_fd_pr__pfet_01v8 W=10 L=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMDK NB_CAS NB_CAS CASS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTKA CASS NB_CAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMTKB CASS NB_CAS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=2.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMCK NB_CAS ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NB_DET: (VDDA - VGS)/RL, about 55 uA at tt, not constant-gm
* The branch is a full copy of the detector (header, RL, twelve MD fingers, footer, and MD's gate
* network RG and Cc, here from VDDA), so DET sits near one VGS whatever the supply and temperature.
* A VDDA step lifts both gates alike through their Cc, and the current that the two Cc push into
* NB_DET is matched by CV on DET.
XMHD DH ENB VDDA VDDA sky130_fd_pr__pfet_01v8 W=60 L=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
XRD DH NB_DET VSS sky130_fd_pr__res_high_po W=1 L=62
XMDD1 NB_DET GR DS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMDD2 NB_DET GR DS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMDD3 NB_DET GR DS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMDD4 NB_DET GR DS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMDD5 NB_DET GR DS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMDD6 NB_DET GR DS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMDD7 NB_DET GR DS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMDD8 NB_DET GR DS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMDD9 NB_DET GR DS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMDD10 NB_DET GR DS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMDD11 NB_DET GR DS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMDD12 NB_DET GR DS VSS sky130_fd_pr__nfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRGR NB_DET GR VSS sky130_fd_pr__res_high_po W=0.69 L=3.2
XCCR VDDA GR sky130_fd_pr__cap_mim_m3_1 W=19.7 L=19.7
XMFD DS BIAS_EN VSS VSS sky130_fd_pr__nfet_01v8 W=60 L=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMCD NB_DET ENB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends hzw_bias
