quiet: the whole macro awake for 200 us with no input, and a 20 mV step on VDDA late in the window
.include bench/include/hzw_seq_cosim.spice
.include spice/hzw_top.spice
.include bench/include/hzw_tank.spice

* VDDA steps up by 20 mV in 100 ns at 191 us, where the reference's droop has built up
VDDA vdda 0 pwl(0 {vdd} 191u {vdd} 191.1u {vdd+0.02})
VDDD vddd 0 {vddd}

* enable, clock, reset through 1 kohm
* CLK stops after 48 cycles, once VALID is up: the sequencer holds RUN without a clock and nothing
* analog sees CLK, while 200 us of its edges would take nine tenths of the run. EN then falls with
* CLK stopped, where the sequencer must still put the macro to sleep.
VEN enx 0 pwl(0 0 0.52u 0 0.522u {vddd} 200.52u {vddd} 200.522u 0)
REN enx en 1k
VCLK clkx 0 pulse(0 {vddd} 0 2n 2n 29.25n 62.5n 48)
RCLK clkx clk 1k
VRST rstx 0 pwl(0 0 0.2u 0 0.202u {vddd})
RRST rstx rst_n 1k

XSEQ vddd 0 en clk rst_n bias_en zero autozero release valid hzw_seq_harness

* no input: RFIN sees its 50 ohm source at rest
RSRC rfin 0 50

XTOP vdda 0 rfin tank bias_en zero autozero release vdda 0 out hzw_top
XTANK vdda tank hzw_tank
XLOAD out 0 0 vddd vddd outb sky130_fd_sc_hd__inv_1

.save v(en) v(zero) v(valid) v(out) v(xtop.ref) v(xtop.det) v(xtop.aout)
* against 30 ns steps, 100 ns steps move REF - DET by 0.01 mV and save a quarter of the run
.tran 10n 201.5u 0 100n
.control
set wr_vecnames
set wr_singlescale
run
let ref = v(xtop.ref)
let det = v(xtop.det)
let aout = v(xtop.aout)
wrdata quiet.txt en zero valid out ref det aout
.endc
.end
