* hzw_seq in Icarus through d_cosim, behind kit buffers on VDDD

* The XSPICE bridges are referenced to node 0, so VSS must be the bench's ground.
* signoff supplies sky130_fd_sc_hd__buf_2 from the PDK and expands $ROOT, so the deck runs from its own folder.
.subckt hzw_seq_harness VDDD VSS EN CLK RST_N BIAS_EN ZERO AUTOZERO RELEASE VALID

* inputs, threshold at half of VDDD
ainputs [CLK RST_N EN] [clk_d rst_n_d en_d] hzw_seq_in
.model hzw_seq_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

* sequencer; d_cosim maps inputs, then outputs, in the module's port order
aseq [clk_d rst_n_d en_d] [bias_d zero_d autozero_d release_d valid_d] hzw_seq_vvp
.model hzw_seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/hzw_seq.vvp"] delay=10p

* The bridge's 100 ps ramp only reaches a buffer input, so no ideal edge drives an analog block.
aoutputs [bias_d zero_d autozero_d release_d valid_d] [bias_a zero_a autozero_a release_a valid_a] hzw_seq_out
.model hzw_seq_out dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p

* output buffers
xbias bias_a VSS VSS VDDD VDDD BIAS_EN sky130_fd_sc_hd__buf_2
xzero zero_a VSS VSS VDDD VDDD ZERO sky130_fd_sc_hd__buf_2
xautozero autozero_a VSS VSS VDDD VDDD AUTOZERO sky130_fd_sc_hd__buf_2
xrelease release_a VSS VSS VDDD VDDD RELEASE sky130_fd_sc_hd__buf_2
xvalid valid_a VSS VSS VDDD VDDD VALID sky130_fd_sc_hd__buf_2

.ends hzw_seq_harness
