// ============================================================================
// ulvr_reset_tb.sv   unknown outputs after sequencer reset
// ============================================================================

`timescale 1ns / 1ps

module ulvr_reset_tb;

    localparam realtime PERIOD  = 20.0;
    localparam int      SAMPLES = 8;

    logic        clk  = 1'b0;
    logic        rstn = 1'b1;
    logic [15:0] q_low, q_high;
    logic        rdy_low, rdy_high;

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // One macro with RET low, one with RET high
    // ------------------------------------------------------------------------

    ulvr16x16 ret_low (
        .CLK (clk), .EN (1'b0), .WE (1'b0), .A (4'd0), .D (16'd0),
        .Q (q_low), .RET (1'b0), .RSTN (rstn), .RDY (rdy_low)
    );

    ulvr16x16 ret_high (
        .CLK (clk), .EN (1'b0), .WE (1'b0), .A (4'd0), .D (16'd0),
        .Q (q_high), .RET (1'b1), .RSTN (rstn), .RDY (rdy_high)
    );

    // ------------------------------------------------------------------------
    // Unknown outputs
    // ------------------------------------------------------------------------
    // Q is left out, because the output latch is not reset and holds X until
    // the first read. Each output counts once, however many samples find it
    // unknown.

    localparam int OUTPUTS = 12;

    logic [OUTPUTS-1:0] unknown = '0;

    function automatic logic [OUTPUTS-1:0] sample_outputs();
        return {rdy_low,                rdy_high,
                ret_low.sequencer.rdy,  ret_low.sequencer.park,  ret_low.sequencer.sleep,
                ret_low.header_off,     ret_low.reton,
                ret_high.sequencer.rdy, ret_high.sequencer.park, ret_high.sequencer.sleep,
                ret_high.header_off,    ret_high.reton};
    endfunction

    task automatic record(input string when);
        logic [OUTPUTS-1:0] outputs = sample_outputs();
        for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                if (!unknown[bit_index])
                    $display("unknown output %0d %s: %b", bit_index, when, outputs);
                unknown[bit_index] = 1'b1;
            end
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------
    // RSTN falls just after time zero, because a signal that starts low gives
    // the asynchronous reset no falling edge in Icarus.

    initial begin
        #0.5 rstn = 1'b0;
        #5;
        record("in reset");
        @(posedge clk) #1;
        record("in reset");
        @(posedge clk) #1;
        rstn = 1'b1;
        repeat (SAMPLES) begin
            record("after reset");
            @(posedge clk) #1;
        end
        record("after reset");

        $display("reset_unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
