// Wake sequencer of hazewake, on VDDD with a 16 MHz CLK.
// After EN rises and passes a two-flop synchroniser, the sequencer powers the bias and holds ZERO for
// 16 cycles so that the reference can sample the gain stage's output. AUTOZERO resets the gain
// stage's input for the first 12 of them, so the reset opens on a settled detector and its own step
// is still sampled. It then waits one cycle and asserts RELEASE and VALID until EN falls. EN low or
// RST_N low clears every flop at once, without a clock edge, so every output drops even when CLK
// stops together with EN, and the next rise of EN starts again from SLEEP.

// The precision is 1 ns because the co-simulation shim reports every backward step of ngspice
// longer than one tick as an error, and ngspice retries rejected steps of a few ps during a burst.
`timescale 1ns/1ns

module hzw_seq (
    input  logic CLK,
    input  logic RST_N,
    input  logic EN,
    output logic BIAS_EN,
    output logic ZERO,
    output logic AUTOZERO,
    output logic RELEASE,
    output logic VALID
);

    localparam int ZERO_CYCLES     = 16;
    localparam int AUTOZERO_CYCLES = 12;
    localparam int COUNT_BITS      = $clog2(ZERO_CYCLES);

    // EN and RST_N share one asynchronous clear, so the EN synchroniser also
    // releases the reset synchronously: nothing moves until enable_sync[1] is set.
    logic clear_n;
    assign clear_n = EN & RST_N;

    logic [1:0] enable_sync;
    logic       bias_q, zero_q, autozero_q, run_q;
    logic [COUNT_BITS-1:0] count;

    always_ff @(posedge CLK or negedge clear_n) begin
        if (!clear_n) begin
            enable_sync <= '0;
            bias_q      <= 1'b0;
            zero_q      <= 1'b0;
            autozero_q  <= 1'b0;
            run_q       <= 1'b0;
            count       <= '0;
        end else begin
            enable_sync <= {enable_sync[0], 1'b1};

            if (enable_sync[1] && !bias_q) begin
                // sleep to zero
                bias_q     <= 1'b1;
                zero_q     <= 1'b1;
                autozero_q <= 1'b1;
                count      <= '0;
            end else if (zero_q) begin
                count <= count + 1'b1;
                if (count == COUNT_BITS'(AUTOZERO_CYCLES - 1))
                    autozero_q <= 1'b0;
                if (count == COUNT_BITS'(ZERO_CYCLES - 1))
                    zero_q <= 1'b0;
            end else if (bias_q && !run_q) begin
                // one-cycle gap
                run_q <= 1'b1;
            end
        end
    end

    // outputs straight from flops
    assign BIAS_EN  = bias_q;
    assign ZERO     = zero_q;
    assign AUTOZERO = autozero_q;
    assign RELEASE  = run_q;
    assign VALID    = run_q;

endmodule
