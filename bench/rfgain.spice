* rfgain: RF stage gain, M1's gate to TANK, the detector's input, with its bias and the detector as load
.include bench/include/hzw_tank.spice

Vdd vdda 0 {vdd}
Vrf vdda_rf 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 1k

* 50 ohm source
Vin src 0 dc 0 ac 1
Rs src rfin 50

Xbias vdda 0 en nb_rf nb_cas nb_det nb_cmp hzw_bias
Xrf vdda_rf 0 rfin tank nb_rf nb_cas en hzw_rf
Xtank vdda_rf tank hzw_tank
Xcore vdda 0 tank nb_det nb_cmp en 0 0 0 vdda 0 out det aout ref hzw_core

* estimated wiring of TANK between the stage and the detector
Cwire tank 0 20f

* TANK starts at VDDA in the transients below, as it hangs from the supply through the
* inductor. Gear damps what is left of the ring at t = 0, which trapezoidal steps of 1 to 2 ns,
* far longer than its period, carry through the whole run.
.ic v(tank)={vdd}

.save i(vrf) xrf.g tank xcore.xenv.g xrf.d1 xrf.s1 xbias.rc xbias.rfs
.save @m.xbias.xmp2.msky130_fd_pr__pfet_01v8[id] @m.xbias.xmfr.msky130_fd_pr__nfet_01v8[id]
.save @m.xbias.xmdk.msky130_fd_pr__nfet_01v8[id]
.save @m.xrf.xm1.msky130_fd_pr__nfet_01v8[id] @m.xrf.xm1.msky130_fd_pr__nfet_01v8[gds]
.control
option method=gear

* supply current, woken from all nodes grounded and averaged once settled
tran 1n 2u uic
let charge = integ(i(vrf)*(time ge 1.8e-6))
let irf_ua = -1e6*charge[length(charge) - 1]/0.2e-6
echo "irf_ua = $&irf_ua"

* the chain that sets M1's current, at the end of the run: the constant-gm unit (XMP2), the NB_RF
* branch (through the replica's footer), M1, and the drain voltages of M1 and of its replica;
* and NB_CAS's branch, which the stage's current budget counts
let last = length(time) - 1
let i_unit_ua = 1e6*abs(@m.xbias.xmp2.msky130_fd_pr__pfet_01v8[id][last])
let i_nbrf_ua = 1e6*@m.xbias.xmfr.msky130_fd_pr__nfet_01v8[id][last]
let i_m1_ua = 1e6*@m.xrf.xm1.msky130_fd_pr__nfet_01v8[id][last]
let i_nbcas_ua = 1e6*@m.xbias.xmdk.msky130_fd_pr__nfet_01v8[id][last]
let m1_vds_v = v(xrf.d1)[last] - v(xrf.s1)[last]
let replica_vds_v = v(xbias.rc)[last] - v(xbias.rfs)[last]
let m1_gds_per_id = @m.xrf.xm1.msky130_fd_pr__nfet_01v8[gds][last]/@m.xrf.xm1.msky130_fd_pr__nfet_01v8[id][last]
echo "i_unit_ua = $&i_unit_ua"
echo "i_nbrf_ua = $&i_nbrf_ua"
echo "i_m1_ua = $&i_m1_ua"
echo "i_nbcas_ua = $&i_nbcas_ua"
echo "m1_vds_v = $&m1_vds_v"
echo "replica_vds_v = $&replica_vds_v"
echo "m1_gds_per_id = $&m1_gds_per_id"

* gain around 1.9 GHz, 1 MHz steps; peak and -3 dB edges are read off the grid
ac lin 2001 1.0g 3.0g
let f = real(frequency)
* The detector's input is TANK, its pin. MD's gate lies behind the detector's own Cc, which the
* gate's 0.35 pF divides by about 0.75; that is printed beside it.
let gain = db(v(tank)/v(xrf.g))
meas ac gain_db find gain at=1.9g
let gate_gain = db(v(xcore.xenv.g)/v(xrf.g))
meas ac gate_gain_db find gate_gain at=1.9g
let peak = vecmax(gain)
let f_peak_ghz = vecmax(f*(gain ge peak))/1e9
let band = gain ge (peak - 3)
let bw_mhz = (vecmax(f*band) - vecmin(f + 1e12*(1 - band)))/1e6
echo "f_peak_ghz = $&f_peak_ghz"
echo "bw_mhz = $&bw_mhz"

* the whole curve into the run folder, for the datasheet's plot
set wr_vecnames
set wr_singlescale
wrdata rfgain_ac.txt gain

* sleep leakage of the stage, BIAS_EN low
alter ven dc=0
tran 2n 4u uic
let charge = integ(i(vrf)*(time ge 3e-6))
let isleep_rf_na = -1e9*charge[length(charge) - 1]/1e-6
echo "isleep_rf_na = $&isleep_rf_na"
.endc
