// ============================================================================
// ulvr_sequencer.sv   retention entry and wake sequencer
// ============================================================================

`timescale 1ns / 1ps

module ulvr_sequencer (
    input  logic clk,
    input  logic rstn,
    input  logic ret,
    output logic rdy,
    output logic park,
    output logic sleep
);

    // ------------------------------------------------------------------------
    // State encoding
    // ------------------------------------------------------------------------
    // The three outputs are state bits themselves, so each one comes straight
    // from a flip-flop and no decode glitch can reach the switch driver. The
    // fourth bit (held) tells the exit states from the entry states.

    typedef enum logic [3:0] {
        //            rdy park sleep held
        ACTIVE = 4'b1_0_0_0,
        DRAIN  = 4'b0_0_0_0,
        PARK   = 4'b0_1_0_0,
        SLEEP  = 4'b0_1_1_0,
        RETAIN = 4'b0_1_1_1,
        WAKE   = 4'b0_1_0_1,
        RESET  = 4'b0_0_0_1
    } state_t;

    (* fsm_encoding = "none" *) state_t state;
    state_t next_state;

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------

    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rstn)
        if (!rstn) reset_sync <= 2'b00;
        else       reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // ------------------------------------------------------------------------
    // Next state
    // ------------------------------------------------------------------------
    // Entry always runs through to RETAIN once started, so a request dropped
    // during DRAIN, PARK or SLEEP is answered by a wake straight after. This
    // keeps the header and the retention switch from ever being asked to
    // reverse in mid-step. An unused code leaves through WAKE, which turns
    // the retention switch off and the header on with the park still held.

    always_comb begin
        next_state = state;
        case (state)
            ACTIVE:  if (ret)  next_state = DRAIN;
            DRAIN:             next_state = PARK;
            PARK:              next_state = SLEEP;
            SLEEP:             next_state = RETAIN;
            RETAIN:  if (!ret) next_state = WAKE;
            WAKE:              next_state = ACTIVE;
            RESET:             next_state = ACTIVE;
            default:           next_state = WAKE;
        endcase
    end

    // ------------------------------------------------------------------------
    // State register
    // ------------------------------------------------------------------------
    // Reset lands in RESET, which clears RDY and SLEEP and leaves the park
    // off. PARK must never rise between edges, because an access accepted at
    // the last edge may still have its wordline open, and the park devices
    // would empty both bitlines under it. A reset in RETAIN turns the header
    // on at once, and the synchroniser holds RDY low for at least two full
    // clock periods after that, far longer than VVDD takes to settle.

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) state <= RESET;
        else          state <= next_state;

    assign rdy   = state[3];
    assign park  = state[2];
    assign sleep = state[1];

endmodule
