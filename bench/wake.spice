wake: the whole macro, two wake windows with a burst each
* Window 1's burst starts at VALID; window 2's after 4 us of quiet. Each burst lasts 0.5 us, and its
* envelope rises and falls in 100 ns (10-90%); start and end are its 50% points.
* The carrier costs about 17 steps a cycle (XSPICE holds trtol at 1), so nearly all of the run is
* spent inside the bursts. Behind the gain stage OUT rises about 0.1 us into a burst, and DET and
* AOUT reach their burst levels well inside 0.5 us; a rise later than that would not be seen and
* fails the bench. Against bursts of 1 us the rise, fall and valid times agree within 1 ns at tt
* and ss_cold (doc/design.md).
.param pin_dbm = -30

.include bench/include/hzw_seq_cosim.spice
.include spice/hzw_top.spice
.include bench/include/hzw_tank.spice

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* enable, clock, reset through 1 kohm
* window 2 opens 87 clock cycles after window 1, so both meet CLK at the same phase
VEN enx 0 pwl(0 0 0.52u 0 0.522u {vddd} 4.25u {vddd} 4.252u 0 5.9575u 0 5.9595u {vddd} 13.6875u {vddd} 13.6895u 0)
REN enx en 1k
VCLK clkx 0 pulse(0 {vddd} 0 2n 2n 29.25n 62.5n)
RCLK clkx clk 1k
VRST rstx 0 pwl(0 0 0.2u 0 0.202u {vddd})
RRST rstx rst_n 1k

XSEQ vddd 0 en clk rst_n bias_en zero autozero release valid hzw_seq_harness

* burst from 50 ohm
VENV env 0 pwl(0 0 1.6875u 0 1.8125u 1 2.1875u 1 2.3125u 0 11.125u 0 11.25u 1 11.625u 1 11.75u 0)
VCAR carrier 0 sin(0 {2*sqrt(0.1*pow(10, pin_dbm/10))} 1.9g)
BRF rfx 0 V = v(env)*v(carrier)
RSRC rfx rfin 50

XTOP vdda 0 rfin tank bias_en zero autozero release vdda 0 out hzw_top
XTANK vdda tank hzw_tank
XLOAD out 0 0 vddd vddd outb sky130_fd_sc_hd__inv_1

.save v(en) v(zero) v(autozero) v(valid) v(out) v(xtop.ref) v(xtop.det) v(xtop.aout) v(env) i(vdda)
* KLU saves a tenth of the run
.option klu
.tran 1n 14.1875u 0 10n
.control
set wr_vecnames
set wr_singlescale
run
let ivdda = -i(vdda)
let ref = v(xtop.ref)
let det = v(xtop.det)
let aout = v(xtop.aout)
linearize en zero autozero valid out ref det aout env ivdda
wrdata wake.txt en zero autozero valid out ref det aout env ivdda
.endc
.end
