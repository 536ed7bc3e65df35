// ============================================================================
// ulvr_timing.sv   access timing on the periphery rail
// ============================================================================

`timescale 1ns / 1ps

module ulvr_timing (
    input  logic CLK,
    input  logic PARK,
    input  logic ACCESS,
    input  logic WRITE_ACCESS,
    output logic CLEAR_B,
    output logic PREB,
    output logic WLEN,
    output logic WREN,
    output logic SAE
);

    logic park_b;
    logic clk_ctl, clk_d1, clk_d2;
    logic clear_clk_b;
    logic wlen_b, wren_b;
    logic wlen_mid, wlen_late;

    // The park inverter of the always-on block has a twin here, so that
    // only the registered PARK crosses between the two rails.
    sky130_fd_sc_hd__inv_2 parkinv (.A(PARK), .Y(park_b));

    // ------------------------------------------------------------------------
    // Control clock gate
    // ------------------------------------------------------------------------
    // The clock stops from PARK to WAKE, so a clock left running in
    // retention reaches only the sequencer.

    sky130_fd_sc_hd__dlclkp_2 clkctl (.CLK(CLK), .GATE(park_b), .GCLK(clk_ctl));

    // ------------------------------------------------------------------------
    // Access register clear
    // ------------------------------------------------------------------------
    // CLEAR_B clears both access registers with a pulse after each falling
    // edge of CLK, and as soon as SAE rises in a read. clk_d2 sets the pulse
    // to about 1.2 ns at ss and 0.6 ns at ff, well above the minimum reset
    // pulse of the flip-flop.

    sky130_fd_sc_hd__clkdlybuf4s50_1 clkdly1   (.A(clk_ctl), .X(clk_d1));
    sky130_fd_sc_hd__clkdlybuf4s50_1 clkdly2   (.A(clk_d1), .X(clk_d2));
    sky130_fd_sc_hd__or2b_1          clear     (.A(clk_ctl), .B_N(clk_d2), .X(clear_clk_b));
    sky130_fd_sc_hd__and2b_1         clearsae  (.A_N(SAE), .B(clear_clk_b), .X(CLEAR_B));

    // ------------------------------------------------------------------------
    // Precharge, wordline and write enables
    // ------------------------------------------------------------------------
    // WREN waits for PREB, so the write drivers never fight the precharge.
    // WLEN does not, because PREB turns off in one gate while the enable
    // still has the decoder, the row NOR and the wordline driver to pass.

    sky130_fd_sc_hd__a211o_4 preb     (.A1(ACCESS), .A2(clk_ctl), .B1(PARK), .C1(wlen_late), .X(PREB));
    sky130_fd_sc_hd__nand3_2 wlennand (.A(ACCESS), .B(clk_ctl), .C(park_b), .Y(wlen_b));
    sky130_fd_sc_hd__inv_4   wlen     (.A(wlen_b), .Y(WLEN));
    sky130_fd_sc_hd__nand4_1 wrennand (.A(WRITE_ACCESS), .B(clk_ctl), .C(PREB), .D(park_b), .Y(wren_b));
    sky130_fd_sc_hd__inv_4   wren     (.A(wren_b), .Y(WREN));

    // ------------------------------------------------------------------------
    // Sense enable and precharge hold
    // ------------------------------------------------------------------------
    // SAE follows WLEN through the delay pair, so it tracks any extra load
    // on WLEN. It stays high until the delayed WLEN falls, and the same
    // delayed WLEN holds the precharge off until the wordline is low.

    sky130_fd_sc_hd__clkdlybuf4s25_1 wlendly1 (.A(WLEN), .X(wlen_mid));
    sky130_fd_sc_hd__buf_1           wlendly2 (.A(wlen_mid), .X(wlen_late));
    sky130_fd_sc_hd__and3b_4         sae      (.A_N(WRITE_ACCESS), .B(clk_ctl), .C(wlen_late), .X(SAE));

endmodule
