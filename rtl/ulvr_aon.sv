// ============================================================================
// ulvr_aon.sv   always-on sequencer and input registers
// ============================================================================

`timescale 1ns / 1ps

module ulvr_aon (
    input  logic        CLK,
    input  logic        RSTN,
    input  logic        RET,
    input  logic        EN,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic        CLEAR_B,
    output logic        RDY,
    output logic        PARK,
    output logic        SLEEP,
    output logic [3:0]  AR,
    output logic [15:0] DR,
    output logic        ACCESS,
    output logic        WRITE_ACCESS
);

    logic park_b;
    logic clk_reg;
    logic accept, write;

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    ulvr_sequencer sequencer (
        .clk   (CLK),
        .rstn  (RSTN),
        .ret   (RET),
        .rdy   (RDY),
        .park  (PARK),
        .sleep (SLEEP)
    );

    sky130_fd_sc_hd__inv_2 parkinv (.A(PARK), .Y(park_b));

    // ------------------------------------------------------------------------
    // Register clock gate
    // ------------------------------------------------------------------------

    sky130_fd_sc_hd__dlclkp_4 clkreg (.CLK(CLK), .GATE(park_b), .GCLK(clk_reg));

    // ------------------------------------------------------------------------
    // Address and data registers
    // ------------------------------------------------------------------------
    // Cleared from PARK to WAKE, so the decoder and write drivers retain in
    // one state whatever the pins do.

    sky130_fd_sc_hd__dfrtp_2 areg0  (.CLK(clk_reg), .D(A[0]),  .RESET_B(park_b), .Q(AR[0]));
    sky130_fd_sc_hd__dfrtp_2 areg1  (.CLK(clk_reg), .D(A[1]),  .RESET_B(park_b), .Q(AR[1]));
    sky130_fd_sc_hd__dfrtp_2 areg2  (.CLK(clk_reg), .D(A[2]),  .RESET_B(park_b), .Q(AR[2]));
    sky130_fd_sc_hd__dfrtp_2 areg3  (.CLK(clk_reg), .D(A[3]),  .RESET_B(park_b), .Q(AR[3]));

    sky130_fd_sc_hd__dfrtp_1 dreg0  (.CLK(clk_reg), .D(D[0]),  .RESET_B(park_b), .Q(DR[0]));
    sky130_fd_sc_hd__dfrtp_1 dreg1  (.CLK(clk_reg), .D(D[1]),  .RESET_B(park_b), .Q(DR[1]));
    sky130_fd_sc_hd__dfrtp_1 dreg2  (.CLK(clk_reg), .D(D[2]),  .RESET_B(park_b), .Q(DR[2]));
    sky130_fd_sc_hd__dfrtp_1 dreg3  (.CLK(clk_reg), .D(D[3]),  .RESET_B(park_b), .Q(DR[3]));
    sky130_fd_sc_hd__dfrtp_1 dreg4  (.CLK(clk_reg), .D(D[4]),  .RESET_B(park_b), .Q(DR[4]));
    sky130_fd_sc_hd__dfrtp_1 dreg5  (.CLK(clk_reg), .D(D[5]),  .RESET_B(park_b), .Q(DR[5]));
    sky130_fd_sc_hd__dfrtp_1 dreg6  (.CLK(clk_reg), .D(D[6]),  .RESET_B(park_b), .Q(DR[6]));
    sky130_fd_sc_hd__dfrtp_1 dreg7  (.CLK(clk_reg), .D(D[7]),  .RESET_B(park_b), .Q(DR[7]));
    sky130_fd_sc_hd__dfrtp_1 dreg8  (.CLK(clk_reg), .D(D[8]),  .RESET_B(park_b), .Q(DR[8]));
    sky130_fd_sc_hd__dfrtp_1 dreg9  (.CLK(clk_reg), .D(D[9]),  .RESET_B(park_b), .Q(DR[9]));
    sky130_fd_sc_hd__dfrtp_1 dreg10 (.CLK(clk_reg), .D(D[10]), .RESET_B(park_b), .Q(DR[10]));
    sky130_fd_sc_hd__dfrtp_1 dreg11 (.CLK(clk_reg), .D(D[11]), .RESET_B(park_b), .Q(DR[11]));
    sky130_fd_sc_hd__dfrtp_1 dreg12 (.CLK(clk_reg), .D(D[12]), .RESET_B(park_b), .Q(DR[12]));
    sky130_fd_sc_hd__dfrtp_1 dreg13 (.CLK(clk_reg), .D(D[13]), .RESET_B(park_b), .Q(DR[13]));
    sky130_fd_sc_hd__dfrtp_1 dreg14 (.CLK(clk_reg), .D(D[14]), .RESET_B(park_b), .Q(DR[14]));
    sky130_fd_sc_hd__dfrtp_1 dreg15 (.CLK(clk_reg), .D(D[15]), .RESET_B(park_b), .Q(DR[15]));

    // ------------------------------------------------------------------------
    // Accept logic and access registers
    // ------------------------------------------------------------------------
    // The access registers take the register clock, so that EN and WE are
    // captured on this rail like the address. CLEAR_B comes back from the
    // timing block, which clears both after each falling edge of CLK and
    // when SAE rises in a read.

    sky130_fd_sc_hd__and2_1  acceptgate (.A(EN), .B(RDY), .X(accept));
    sky130_fd_sc_hd__and3_1  writegate  (.A(EN), .B(WE), .C(RDY), .X(write));
    sky130_fd_sc_hd__dfrtp_2 access     (.CLK(clk_reg), .D(accept), .RESET_B(CLEAR_B), .Q(ACCESS));
    sky130_fd_sc_hd__dfrtp_1 wraccess   (.CLK(clk_reg), .D(write),  .RESET_B(CLEAR_B), .Q(WRITE_ACCESS));

endmodule
