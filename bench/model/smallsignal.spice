model smallsignal: DET's and AOUT's source impedances, the hold capacitance, the switch, REF's leakage and noise
* REF floats in hold, so 1 Gohm to a copy of AOUT's idle level gives it a DC level; the current
* through it is REF's leakage. With 2 pF that is a pole at 80 Hz, below every frequency read here.
.include header.spice
.include cells.spice
.include bench/include/hzw_tank.spice

VDDA vdda 0 {vdd}
VEN enx 0 {vdd}
REN enx en 1k
VZERO zx 0 0
RZERO zx zero 1k
VREL rx 0 {vdd}
RREL rx rel 1k
VRF rfx 0 dc 0 ac 0
RSRC rfx rfin 50

XBIAS vdda 0 en nb_rf nb_cas nb_det nb_cmp hzw_bias
XRF vdda 0 rfin tank nb_rf nb_cas en hzw_rf
XTANK vdda tank hzw_tank
XCORE vdda 0 tank nb_det nb_cmp en zero 0 rel vdda 0 out det aout ref hzw_core
XLOAD out 0 0 vdda vdda outb sky130_fd_sc_hd__inv_1

CW_TANK tank 0 20f
CW_RFIN rfin 0 10f
CW_NB_RF nb_rf 0 10f
CW_NB_CAS nb_cas 0 10f
CW_NB_DET nb_det 0 20f
CW_NB_CMP nb_cmp 0 15f
CW_EN en 0 30f
CW_ZERO zero 0 10f
CW_REL rel 0 10f
CW_OUT out 0 10f

* test currents into DET, AOUT and REF, AC only
VREFF reff 0 0.7
RREFF reff ref 1G noisy=0
IDET 0 det dc 0 ac 0
IAOUT 0 aout dc 0 ac 0
IREF 0 ref dc 0 ac 0

.control
* KLU gives wrong .noise results
option sparse

op
let vdd_level = v(vdda)
let aout_idle = v(aout)
set vdd_level = "$&vdd_level"
set aout_idle = "$&aout_idle"
alter vreff dc = $aout_idle
op
let leak_pa = 1e12*(v(reff) - v(ref))/1e9
echo "leak_pa = $&leak_pa"

* DET's source impedance, switch open
alter idet acmag = 1
ac dec 40 1k 1g
let zdet = mag(v(det))
let rdet = zdet[0]
meas ac f_det when zdet = rdet/sqrt(2) fall=1
let det_r_kohm = rdet/1e3
let det_c_pf = 1e12/(2*pi*f_det*rdet)
echo "det_r_kohm = $&det_r_kohm"
echo "det_c_pf = $&det_c_pf"

* AOUT's source impedance in hold, switch open
alter idet acmag = 0
alter iaout acmag = 1
ac dec 40 10k 1g
let zaout = mag(v(aout))
let raout = zaout[0]
meas ac f_aout when zaout = raout/sqrt(2) fall=1
let aout_r_kohm = raout/1e3
let aout_c_pf = 1e12/(2*pi*f_aout*raout)
echo "aout_r_kohm = $&aout_r_kohm"
echo "aout_c_pf = $&aout_c_pf"

* hold capacitance, switch open
alter iaout acmag = 0
alter iref acmag = 1
ac lin 1 100k 100k
let hold_c_pf = 1e12/(2*pi*100e3*mag(v(ref)))
echo "hold_c_pf = $&hold_c_pf"

* the switch into the hold capacitance, ZERO high
alter iref acmag = 0
alter iaout acmag = 1
alter vzero dc = $vdd_level
op
ac dec 40 10k 1g
let track = mag(v(ref)/v(aout))
meas ac f_switch when track = 1/sqrt(2) fall=1
let switch_tau_ns = 1e9/(2*pi*f_switch)
echo "switch_tau_ns = $&switch_tau_ns"

* DET's noise in hold, from 100 Hz to 100 MHz
alter iaout acmag = 0
alter vzero dc = 0
alter vrf acmag = 1
noise v(det) vrf dec 20 100 100meg
setplot previous
wrdata det_noise.txt onoise_spectrum
setplot next
let det_noise_mv = 1e3*onoise_total
echo "det_noise_mv = $&det_noise_mv"

* RF noise referred to the source's EMF at 1.9 GHz
noise v(tank) vrf lin 3 1.89g 1.91g
setplot previous
let rf_noise_nv = 1e9*inoise_spectrum[1]
echo "rf_noise_nv = $&rf_noise_nv"
.endc
.end
