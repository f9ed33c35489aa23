wake: the whole macro, two wake windows with a burst each
* Window 1's burst starts at VALID; window 2's after 4 us of quiet. Each burst lasts 2 us, and its
* envelope rises and falls in 100 ns (10-90%); start and end are its 50% points.
.param pin_dbm = -30

.include bench/include/hzw_seq_cosim.spice
.include spice/hzw_top.spice

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* enable, clock, reset through 1 kohm
VEN enx 0 pwl(0 0 0.52u 0 0.522u {vddd} 5.25u {vddd} 5.252u 0 6.77u 0 6.772u {vddd} 15.5u {vddd} 15.502u 0)
REN enx en 1k
VCLK clkx 0 pulse(0 {vddd} 0 2n 2n 29.25n 62.5n)
RCLK clkx clk 1k
VRST rstx 0 pwl(0 0 0.2u 0 0.202u {vddd})
RRST rstx rst_n 1k

XSEQ vddd 0 en clk rst_n bias_en zero release valid hzw_seq_harness

* burst from 50 ohm
VENV env 0 pwl(0 0 1.6875u 0 1.8125u 1 3.6875u 1 3.8125u 0 11.9375u 0 12.0625u 1 13.9375u 1 14.0625u 0)
VCAR carrier 0 sin(0 {2*sqrt(0.1*pow(10, pin_dbm/10))} 1.9g)
BRF rfx 0 V = v(env)*v(carrier)
RSRC rfx rfin 50

XTOP vdda 0 rfin bias_en zero release vdda 0 out hzw_top
XLOAD out 0 0 vddd vddd outb sky130_fd_sc_hd__inv_1

.save v(en) v(zero) v(valid) v(out) v(xtop.ref) v(xtop.det) v(env) i(vdda)
.tran 1n 16u 0 10n
.control
set wr_vecnames
set wr_singlescale
run
let ivdda = -i(vdda)
let ref = v(xtop.ref)
let det = v(xtop.det)
linearize en zero valid out ref det env ivdda
wrdata wake.txt en zero valid out ref det env ivdda
.endc
.end
