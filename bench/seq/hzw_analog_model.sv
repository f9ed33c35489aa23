// Behavioural stand-in for the analog top, for the sequencer's testbench.
`timescale 1ns/1ps

// Defaults are rounded from the transistor-level run at the typical corner.
module hzw_analog_model #(
    parameter real BIAS_READY_NS = 250.0,
    parameter real CLK_NS        = 62.5,
    parameter int  ZERO_CYCLES   = 16,
    parameter real RISE_NS       = 390.0,
    parameter real FALL_NS       = 560.0,
    parameter real VDDA          = 1.8,
    parameter real DET_IDLE      = 0.70,
    parameter real DET_DROP      = 0.16,
    parameter real TRIP_RISE     = 0.042,
    parameter real TRIP_FALL     = 0.028
) (
    input  logic BIAS_EN,
    input  logic ZERO,
    input  logic RELEASE,
    input  logic BURST,
    output logic OUT,
    output int   errors
);

    string last_error = "";
    initial errors = 0;

    task automatic flag(input string what);
        errors++;
        last_error = what;
        $display("analog model: %s at %.1f ns", what, $realtime);
    endtask

    // bias, ready a fixed time after BIAS_EN and off at once
    wire bias_ready;
    assign #(BIAS_READY_NS, 0) bias_ready = (BIAS_EN === 1'b1);

    // detector
    logic burst_seen = 1'b0;
    real  det, ref_level;

    always @(BURST)
        burst_seen <= #(BURST ? RISE_NS : FALL_NS) BURST;

    always @(bias_ready or burst_seen) begin
        if (!bias_ready)
            det = VDDA;
        else if (burst_seen)
            det = DET_IDLE - DET_DROP;
        else
            det = DET_IDLE;
    end

    // sampled reference
    initial ref_level = 0.0;

    always @(ZERO or det)
        if (ZERO === 1'b1)
            ref_level = det;

    // comparator, held low until RELEASE
    initial OUT = 1'b0;

    always @(RELEASE or ref_level or det) begin
        if (RELEASE !== 1'b1)
            OUT = 1'b0;
        else if (ref_level - det > TRIP_RISE)
            OUT = 1'b1;
        else if (ref_level - det < TRIP_FALL)
            OUT = 1'b0;
    end

    // Every check waits 100 ps before it reads its inputs. Flops that clear in the same time step
    // update one after another, and the short overlap between them is not a sequence error.
    localparam real SETTLE_NS = 0.1;

    wire zero_without_bias = ZERO && !BIAS_EN;
    wire release_in_zero   = RELEASE && ZERO;

    always @(posedge zero_without_bias) begin
        #(SETTLE_NS);
        if (zero_without_bias === 1'b1)
            flag("ZERO high without BIAS_EN");
    end

    always @(posedge release_in_zero) begin
        #(SETTLE_NS);
        if (release_in_zero === 1'b1)
            flag("RELEASE while ZERO is high");
    end

    // zeroing time since the last wake
    realtime zero_start = 0.0;
    realtime zero_length = 0.0;

    always @(posedge BIAS_EN)
        zero_length = 0.0;

    always @(posedge ZERO)
        if (ZERO === 1'b1)
            zero_start = $realtime;

    always @(negedge ZERO)
        if (ZERO === 1'b0)
            zero_length = $realtime - zero_start;

    always @(posedge RELEASE) begin
        #(SETTLE_NS);
        if (RELEASE === 1'b1 && zero_length < ZERO_CYCLES * CLK_NS - SETTLE_NS)
            flag($sformatf("RELEASE after %.1f ns of ZERO, short of %0d cycles", zero_length,
                           ZERO_CYCLES));
    end

endmodule
