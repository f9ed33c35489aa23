noise: rms noise at DET, in REF and at the comparator input, an estimate from .noise
* Devices are silent in transient, so every figure comes from .noise about the operating point.

.include spice/hzw_core.spice
.include spice/hzw_comp.spice
.include bench/include/hzw_tank.spice

VDDA vdda 0 {vdd}

* control pins through 1 kohm, ZERO low (hold)
VEN enx 0 {vdd}
REN enx bias_en 1k
VZERO zx 0 0
RZERO zx zero 1k
VREL rx 0 {vdd}
RREL rx release 1k

* 50 ohm source, idle
VRF rfx 0 dc 0 ac 1
RSRC rfx rfin 50

XBIAS vdda 0 bias_en nb_rf nb_cas nb_det nb_cmp hzw_bias
XRF vdda 0 rfin tank nb_rf nb_cas bias_en hzw_rf
XTANK vdda tank hzw_tank
XCORE vdda 0 tank nb_det nb_cmp bias_en zero release vdda 0 out det ref hzw_core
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
CW_RELEASE release 0 10f
CW_OUT out 0 10f

* bench-only forcing of REF and DET, noiseless
* REF floats in hold, so 1 Gohm gives it a DC level. With the 2 pF hold capacitor that is a pole
* at 80 Hz, below the band we integrate. DET is left open until the comparator's own noise is run.
VREFF reff 0 0.7
RREFF reff ref 1G noisy=0
VDETF detf 0 dc 0.7 ac 0
RDETF detf det 1T noisy=0

* schematic copy of the comparator, inputs forced
VREFC refc 0 0.7
VDETC detc 0 dc 0.7 ac 0
XCMPN vdda 0 refc detc outc nb_cmp bias_en release vdda 0 hzw_comp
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
let det_idle = v(det)
let ref_near_trip = det_idle + 0.02
let rlone = v(lone)/1e-6
let kelvin = v(celsius) + 273.15
set vdd_level = "$&vdd_level"
set det_idle = "$&det_idle"
set ref_near_trip = "$&ref_near_trip"
set rlone = "$&rlone"
set kelvin = "$&kelvin"
alter vreff dc = $det_idle

* Integration starts at 100 Hz. For flicker noise, zeroing and then holding for 200 us, the
* longest hold, acts like a sharp high-pass at 1/(2 pi e^0.577 200 us) = 450 Hz, so summing the
* hold and frozen parts from 100 Hz as if they were independent errs on the high side.

* DET in hold, over its own band
noise v(det) vrf dec 20 100 10g
let det_hold_mv = 1e3*onoise_total
set det_hold_mv = "$&det_hold_mv"
echo "det_hold_mv = $&det_hold_mv"

* REF with the switch closed, what the hold capacitor keeps as ZERO ends
alter vzero dc = $vdd_level
noise v(ref) vrf dec 20 100 10g
let ref_frozen_mv = 1e3*onoise_total
set ref_frozen_mv = "$&ref_frozen_mv"
echo "ref_frozen_mv = $&ref_frozen_mv"
alter vzero dc = 0

* comparator alone, its inputs forced
* The drawn core keeps the comparator's first-stage nets inside, so this part runs a separate
* schematic copy of hzw_comp on the same bias. REF sits 20 mV above DET, below the falling trip
* point at every corner, so the first stage has one operating point. Closer to the rising trip
* point it is bistable, and regeneration narrows its band, so the integrated input noise there is
* lower than here.
alter vdetc dc = $det_idle
alter vrefc dc = $ref_near_trip
alter vrf acmag = 0
alter vdetc acmag = 1
noise v(xcmpn.a, xcmpn.b) vdetc dec 20 100 10g
let first_stage_out = onoise_total
set first_stage_out = "$&first_stage_out"
setplot previous
let first_stage_gain = onoise_spectrum[0]/inoise_spectrum[0]
let comp_mv = 1e3*$first_stage_out/first_stage_gain
set comp_mv = "$&comp_mv"
echo "first_stage_gain = $&first_stage_gain"
echo "comp_mv = $&comp_mv"

* total at the comparator input
let noise_total_mv = sqrt($det_hold_mv^2 + $ref_frozen_mv^2 + $comp_mv^2)
echo "noise_total_mv = $&noise_total_mv"

* the poly resistor's own noise against 4kTR, at 1 kHz
noise v(lone) ilone dec 10 1k 1meg
setplot previous
let poly_noise_ratio = onoise_spectrum[0]^2/(4*1.380649e-23*$kelvin*$rlone)
let rlone_kohm = $rlone/1e3
echo "rlone_kohm = $&rlone_kohm"
echo "poly_noise_ratio = $&poly_noise_ratio"
.endc
.end
