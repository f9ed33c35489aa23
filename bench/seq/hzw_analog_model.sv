// Behavioural stand-in for the analog top, for the sequencer's testbench.
`timescale 1ns/1ps

// Defaults are rounded from the transistor-level run at the typical corner.
module hzw_analog_model #(
    parameter real BIAS_READY_NS = 250.0,
    parameter real CLK_NS        = 62.5,
    parameter int  ZERO_CYCLES   = 16,
    parameter real DET_SETTLE_NS = 400.0,
    parameter real AOUT_SETTLE_NS = 220.0,
    parameter real RISE_NS       = 390.0,
    parameter real FALL_NS       = 560.0,
    parameter real VDDA          = 1.8,
    parameter real DET_IDLE      = 0.70,
    parameter real DET_DROP      = 0.10,
    parameter real GAIN          = 5.0,
    parameter real AOUT_IDLE     = 0.72,
    parameter real AOUT_SWING    = 0.25,
    parameter real RESET_STEP    = -0.003,
    parameter real TRIP_RISE     = 0.042,
    parameter real TRIP_FALL     = 0.028
) (
    input  logic BIAS_EN,
    input  logic ZERO,
    input  logic AUTOZERO,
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

    // gain stage: its input is reset to DET while AUTOZERO is high, and the reset's own
    // charge steps AOUT as the reset opens
    real gate_level, reset_step, aout, swing;
    initial begin
        gate_level = VDDA;
        reset_step = 0.0;
    end

    always @(AUTOZERO or det) begin
        if (AUTOZERO === 1'b1) begin
            gate_level = det;
            reset_step = 0.0;
        end
    end

    always @(negedge AUTOZERO)
        reset_step = RESET_STEP;

    always @(bias_ready or gate_level or det or reset_step) begin
        swing = GAIN * (gate_level - det);
        if (swing > AOUT_SWING)
            swing = AOUT_SWING;
        aout = bias_ready ? AOUT_IDLE + swing + reset_step : 0.0;
    end

    // sampled reference
    initial ref_level = 0.0;

    always @(ZERO or aout)
        if (ZERO === 1'b1)
            ref_level = aout;

    // comparator on AOUT - REF, held low until RELEASE
    initial OUT = 1'b0;

    always @(RELEASE or ref_level or aout) begin
        if (RELEASE !== 1'b1)
            OUT = 1'b0;
        else if (aout - ref_level > TRIP_RISE)
            OUT = 1'b1;
        else if (aout - ref_level < TRIP_FALL)
            OUT = 1'b0;
    end

    // Every check waits 100 ps before it reads its inputs. Flops that clear in the same time step
    // update one after another, and the short overlap between them is not a sequence error.
    localparam real SETTLE_NS = 0.1;

    wire zero_without_bias     = ZERO && !BIAS_EN;
    wire release_in_zero       = RELEASE && ZERO;
    wire autozero_without_zero = AUTOZERO && !ZERO;

    always @(posedge zero_without_bias) begin
        #(SETTLE_NS);
        if (zero_without_bias === 1'b1)
            flag("ZERO high without BIAS_EN");
    end

    // The reset is only ever closed inside the zero phase: without ZERO high around it, its step
    // would not reach REF.
    always @(posedge autozero_without_zero) begin
        #(SETTLE_NS);
        if (autozero_without_zero === 1'b1)
            flag("AUTOZERO high while ZERO is low");
    end

    always @(posedge release_in_zero) begin
        #(SETTLE_NS);
        if (release_in_zero === 1'b1)
            flag("RELEASE while ZERO is high");
    end

    // zeroing time since the last wake
    realtime zero_start = 0.0;
    realtime zero_length = 0.0;
    realtime bias_start = 0.0;
    realtime autozero_fall = 0.0;
    logic    autozero_seen = 1'b0;

    always @(posedge BIAS_EN) begin
        zero_length = 0.0;
        bias_start = $realtime;
        autozero_seen = 1'b0;
    end

    // The reset must stay closed until DET has settled, and open early enough for AOUT to settle
    // with the hold capacitor before ZERO falls.
    always @(negedge AUTOZERO) begin
        #(SETTLE_NS);
        if (BIAS_EN === 1'b1 && AUTOZERO === 1'b0) begin
            autozero_seen = 1'b1;
            autozero_fall = $realtime - SETTLE_NS;
            if (autozero_fall - bias_start < DET_SETTLE_NS)
                flag($sformatf("AUTOZERO fell %.1f ns after BIAS_EN, before DET settles",
                               autozero_fall - bias_start));
        end
    end

    always @(posedge ZERO)
        if (ZERO === 1'b1)
            zero_start = $realtime;

    always @(negedge ZERO) begin
        if (ZERO === 1'b0)
            zero_length = $realtime - zero_start;
        #(SETTLE_NS);
        if (BIAS_EN === 1'b1 && ZERO === 1'b0) begin
            if (!autozero_seen)
                flag("ZERO fell before the gain stage's reset opened");
            else if ($realtime - SETTLE_NS - autozero_fall < AOUT_SETTLE_NS)
                flag($sformatf("ZERO fell %.1f ns after AUTOZERO, short of %.1f ns",
                               $realtime - SETTLE_NS - autozero_fall, AOUT_SETTLE_NS));
        end
    end

    always @(posedge RELEASE) begin
        #(SETTLE_NS);
        if (RELEASE === 1'b1 && zero_length < ZERO_CYCLES * CLK_NS - SETTLE_NS)
            flag($sformatf("RELEASE after %.1f ns of ZERO, short of %0d cycles", zero_length,
                           ZERO_CYCLES));
    end

endmodule
