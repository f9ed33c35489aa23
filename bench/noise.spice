noise: rms noise at DET and at the comparator's input referred to DET, an estimate from .noise
* Devices are silent in transient, so every noise figure comes from .noise about the hold state.
* Each source has a DC value, the hold state that .op and .noise use, and a waveform for the
* transient at the end, which finds the rising trip point on the same circuit.

.include spice/hzw_comp.spice
.include bench/include/hzw_tank.spice

VDDA vdda 0 {vdd}

* control pins through 1 kohm: DC in hold, waveforms for the trip ramp
VEN enx 0 dc {vdd} pwl(0 0 50n 0 52n {vdd})
REN enx bias_en 1k
VZERO zx 0 dc 0 pwl(0 0 50n 0 52n {vdd} 1.05u {vdd} 1.052u 0)
RZERO zx zero 1k
VAZ azx 0 dc 0 pwl(0 0 50n 0 52n {vdd} 0.8u {vdd} 0.802u 0)
RAZ azx autozero 1k
VREL rx 0 dc {vdd} pwl(0 0 1.1125u 0 1.1145u {vdd})
RREL rx release 1k

* 50 ohm source, idle
VRF rfx 0 dc 0 ac 1
RSRC rfx rfin 50

XBIAS vdda 0 bias_en nb_rf nb_cas nb_det nb_cmp hzw_bias
XRF vdda 0 rfin tank nb_rf nb_cas bias_en hzw_rf
XTANK vdda tank hzw_tank
XCORE vdda 0 tank nb_det nb_cmp bias_en zero autozero release vdda 0 out det aout ref hzw_core
XLOAD out 0 0 vdda vdda outb sky130_fd_sc_hd__inv_1

* estimated wiring outside the core
CW_TANK tank 0 20f
CW_RFIN rfin 0 10f
CW_NB_RF nb_rf 0 10f
CW_NB_CAS nb_cas 0 10f
CW_NB_DET nb_det 0 20f
CW_NB_CMP nb_cmp 0 15f
CW_BIAS_EN bias_en 0 30f
CW_ZERO zero 0 10f
CW_AUTOZERO autozero 0 10f
CW_RELEASE release 0 10f
CW_OUT out 0 10f

* bench-only forcing, noiseless
* REF floats in hold, so 1 Gohm gives it a DC level; with the 2 pF hold capacitor that is a pole
* at 80 Hz, below the band we integrate. The transient raises it out of the way. IDET measures the
* stage's gain, and the ramp moves DET for the trip point as in the trip bench (about 1.1 mV/us at
* AOUT).
VREFF reff 0 0.7
RREFF reff ref 1G noisy=0
IDET 0 det dc 0 ac 0
VRAMP rampx 0 dc 0.7 pwl(0 0.70 2u 0.70 62u 0.50 182u 0.90)
RRAMP rampx det 270k noisy=0

* schematic copy of the comparator, inputs forced
VINPC inpc 0 dc 0.7 ac 0
VINNC innc 0 0.7
XCMPN vdda 0 inpc innc outc nb_cmp bias_en release vdda 0 hzw_comp
XLOADN outc 0 0 vdda vdda outcb sky130_fd_sc_hd__inv_1

* lone copy of RL
XRLONE lone 0 0 sky130_fd_pr__res_high_po W=1 L=83
ILONE 0 lone dc 1u ac 1
BTEMP celsius 0 V = temper

.control
* KLU gives wrong .noise results
option sparse

op
let vdd_level = v(vdda)
let aout_idle = v(aout)
let det_idle = v(det)
let aout_near_trip = aout_idle + 0.015
let rlone = v(lone)/1e-6
let kelvin = v(celsius) + 273.15
set vdd_level = "$&vdd_level"
set aout_idle = "$&aout_idle"
set aout_near_trip = "$&aout_near_trip"
set rlone = "$&rlone"
set kelvin = "$&kelvin"
alter vreff dc = $aout_idle
echo "det_idle_v = $&det_idle"
echo "aout_idle_v = $&aout_idle"

* Integration starts at 100 Hz. For flicker noise, zeroing and then holding for 200 us, the
* longest hold, acts like a sharp high-pass at 1/(2 pi e^0.577 200 us) = 450 Hz, so summing the
* hold and frozen parts from 100 Hz as if they were independent errs on the high side.

* DET in hold, over its own band
noise v(det) vrf dec 20 100 10g
let det_noise_mv = 1e3*onoise_total
echo "det_noise_mv = $&det_noise_mv"

* AOUT in hold
noise v(aout) vrf dec 20 100 10g
let aout_hold_mv = 1e3*onoise_total
set aout_hold_mv = "$&aout_hold_mv"
echo "aout_hold_mv = $&aout_hold_mv"

* REF with the switch closed and the stage's reset open, what the hold capacitor keeps as ZERO ends
alter vzero dc = $vdd_level
noise v(ref) vrf dec 20 100 10g
let ref_frozen_mv = 1e3*onoise_total
set ref_frozen_mv = "$&ref_frozen_mv"
echo "ref_frozen_mv = $&ref_frozen_mv"
alter vzero dc = 0

* comparator alone, its inputs forced
* The drawn core keeps the comparator's first-stage nets inside, so this part runs a separate
* schematic copy of hzw_comp on the same bias. AOUT sits 15 mV above REF, below the falling trip
* point at every corner, so the first stage has one operating point. Closer to the rising trip
* point it is bistable, and regeneration narrows its band, so the integrated input noise there is
* lower than here.
alter vinnc dc = $aout_idle
alter vinpc dc = $aout_near_trip
alter vrf acmag = 0
alter vinpc acmag = 1
noise v(xcmpn.a, xcmpn.b) vinpc dec 20 100 10g
let first_stage_out = onoise_total
set first_stage_out = "$&first_stage_out"
setplot previous
let first_stage_gain = onoise_spectrum[0]/inoise_spectrum[0]
let comp_mv = 1e3*$first_stage_out/first_stage_gain
set comp_mv = "$&comp_mv"
echo "first_stage_gain = $&first_stage_gain"
echo "comp_mv = $&comp_mv"
alter vinpc acmag = 0

* the stage's gain from DET to AOUT at 100 kHz, same operating point
alter idet acmag = 1
ac lin 1 100k 100k
let stage_gain = mag(v(aout)/v(det))
set stage_gain = "$&stage_gain"
echo "stage_gain = $&stage_gain"
alter idet acmag = 0

* total at the comparator's input, and referred to DET
let noise_in_mv = sqrt($aout_hold_mv^2 + $ref_frozen_mv^2 + $comp_mv^2)
let noise_total_mv = noise_in_mv/$stage_gain
set noise_in_mv = "$&noise_in_mv"
echo "noise_in_mv = $&noise_in_mv"
echo "noise_total_mv = $&noise_total_mv"

* the poly resistor's own noise against 4kTR, at 1 kHz
noise v(lone) ilone dec 10 1k 1meg
setplot previous
let poly_noise_ratio = onoise_spectrum[0]^2/(4*1.380649e-23*$kelvin*$rlone)
let rlone_kohm = $rlone/1e3
echo "rlone_kohm = $&rlone_kohm"
echo "poly_noise_ratio = $&poly_noise_ratio"

* rising trip point at the default code on the same circuit, the ramp through DET as in the
* trip bench, REF released from its forcing
alter rreff = 1e16
tran 20n 70u 0 100n
let vhalf = v(vdda)[0]/2
let diff = v(aout) - v(ref)
meas tran vr find diff when v(out)=vhalf rise=1
let vr_mv = vr*1000
let vr_over_noise = vr_mv/$noise_in_mv
echo "vr_mv = $&vr_mv"
echo "vr_over_noise = $&vr_over_noise"
.endc
.end
