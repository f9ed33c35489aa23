sleep: the whole macro after a wake window, analog supply current in sleep
.include bench/include/hzw_seq_cosim.spice
.include spice/hzw_top.spice
.include bench/include/hzw_tank.spice

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* one wake window, then 10 us asleep
VEN enx 0 pwl(0 0 0.52u 0 0.522u {vddd} 3.52u {vddd} 3.522u 0)
REN enx en 1k
VCLK clkx 0 pulse(0 {vddd} 0 2n 2n 29.25n 62.5n)
RCLK clkx clk 1k
VRST rstx 0 pwl(0 0 0.2u 0 0.202u {vddd})
RRST rstx rst_n 1k

XSEQ vddd 0 en clk rst_n bias_en zero autozero release valid hzw_seq_harness
RSRC rfin 0 50
XTOP vdda 0 rfin tank bias_en zero autozero release vdda 0 out hzw_top
XTANK vdda tank hzw_tank
XLOAD out 0 0 vddd vddd outb sky130_fd_sc_hd__inv_1

.save v(out) v(xtop.aout) i(vdda)
.tran 10n 13.52u 0 20n
.control
run
meas tran isleep avg i(vdda) from=11.52u to=13.52u
meas tran iawake avg i(vdda) from=2.5u to=3.5u
meas tran out_asleep max v(out) from=4u to=13.52u
meas tran aout_asleep max v(xtop.aout) from=11.52u to=13.52u
let aout_asleep_mv = aout_asleep*1000
echo "aout_asleep_mv = $&aout_asleep_mv"
let isleep_na = -isleep*1e9
let iawake_ua = -iawake*1e6
echo "isleep_na = $&isleep_na"
echo "iawake_ua = $&iawake_ua"
.endc
.end
