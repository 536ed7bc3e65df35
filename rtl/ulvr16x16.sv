// ============================================================================
// ulvr16x16.sv   behavioural view of the ULVR16X16 macro
// ============================================================================

`timescale 1ns / 1ps

module ulvr16x16 #(
    // Switch driver at tt, from signoff sim of switch_driver, schematic, with
    // 3 pF on VVDD in place of the array
    parameter realtime HEADER_OFF_NS  = 0.34,   // SLEEP rise to HDRG within 0.2 V of VDDA
    parameter realtime RETON_ON_NS    = 0.23,   // then to RETON above 10 %
    parameter realtime RETON_OFF_NS   = 0.31,   // SLEEP fall to RETON below 10 %
    parameter realtime HEADER_ON_NS   = 0.78,   // then to HDRG 0.2 V below VDDA
    parameter realtime VVDD_RISE_NS   = 5.99,   // then to VVDD at 95 % of VDDA

    // Hold limit, wordline at tt (extracted core), read_access at tt, 0 C
    // (whole extracted macro, results table); the circuit's Q comes up to
    // 4.18 ns after the edge, at ss_cold
    parameter realtime FLOAT_LIMIT_NS = 1000.0,
    parameter realtime WORDLINE_NS    = 1.0,
    parameter realtime READ_NS        = 2.60
) (
    input  logic        CLK,
    input  logic        EN,
    input  logic        WE,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q,
    input  logic        RET,
    input  logic        RSTN,
    output logic        RDY,

    // Supplies are kept as ports so that the view drops in where the netlist
    // goes. The view neither reads nor drives them.
    inout  wire         VDDH,   // periphery and sequencer, on in retention
    inout  wire         VDDA,   // source of the main header
    inout  wire         VRET,   // retention rail and feedback gate bias
    inout  wire         VSS     // ground
);

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    logic park;
    logic sleep;

    ulvr_sequencer sequencer (
        .clk   (CLK),
        .rstn  (RSTN),
        .ret   (RET),
        .rdy   (RDY),
        .park  (park),
        .sleep (sleep)
    );

    // ------------------------------------------------------------------------
    // Switch driver
    // ------------------------------------------------------------------------
    // HDRG is pulled up by SLEEP and pulled down only once SLEEP is low and
    // the wake detector sees RETON low. RETON rises only once the entry
    // detector sees HDRG high, and falls as soon as SLEEP does. Both are
    // inertial, so a SLEEP pulse shorter than a delay is swallowed as the
    // driver's gates would swallow it.

    logic header_off;
    logic reton;

    assign #(HEADER_OFF_NS, HEADER_ON_NS) header_off = sleep | reton;
    assign #(RETON_ON_NS, RETON_OFF_NS)   reton      = sleep & header_off;

    // ------------------------------------------------------------------------
    // VVDD
    // ------------------------------------------------------------------------
    // Every change of state restarts the timers, so VVDD counts as settled
    // only VVDD_RISE_NS after the header last turned on. FLOAT_LIMIT_NS is
    // far below the hold time of a floating VVDD: 3 pF drained by the worst
    // retention leakage of the array and switches (6.5 nA, fs_hot) loses
    // only 2 mV in 1 us.

    typedef enum logic [2:0] {
        VVDD_HEADER,
        VVDD_RETENTION,
        VVDD_FLOATING,
        VVDD_OVERLAP,
        VVDD_UNKNOWN
    } vvdd_t;

    vvdd_t vvdd;
    logic  settled;
    int    vvdd_changes;

    always_comb
        case ({header_off, reton})
            2'b00:   vvdd = VVDD_HEADER;
            2'b11:   vvdd = VVDD_RETENTION;
            2'b10:   vvdd = VVDD_FLOATING;
            2'b01:   vvdd = VVDD_OVERLAP;
            default: vvdd = VVDD_UNKNOWN;
        endcase

    initial begin
        settled      = 1'b0;
        vvdd_changes = 0;
    end

    always @(vvdd) begin
        vvdd_changes = vvdd_changes + 1;
        settled      = 1'b0;

        case (vvdd)
            VVDD_OVERLAP: lose("header and retention switch conduct together");
            VVDD_UNKNOWN: lose("switch control unknown");
            default: ;
        endcase

        fork
            time_supply(vvdd_changes, vvdd);
        join_none
    end

    task automatic time_supply(input int change, input vvdd_t state);
        if (state == VVDD_HEADER) begin
            #(VVDD_RISE_NS);
            if (vvdd_changes == change) settled = 1'b1;
        end else if (state == VVDD_FLOATING) begin
            #(FLOAT_LIMIT_NS);
            if (vvdd_changes == change) lose("VVDD left floating beyond the hold limit");
        end
    endtask

    // ------------------------------------------------------------------------
    // Data loss
    // ------------------------------------------------------------------------

    logic [15:0] memory [16];
    int          losses;
    string       last_loss;
    string       instance_name = $sformatf("%m");

    initial begin
        losses    = 0;
        last_loss = "";
    end

    task automatic lose(input string why);
        for (int word = 0; word < 16; word++) memory[word] = 'x;
        losses    = losses + 1;
        last_loss = why;
        $display("%s: data lost at %.2f ns: %s", instance_name, $realtime, why);
    endtask

    // ------------------------------------------------------------------------
    // Access
    // ------------------------------------------------------------------------
    // EN is gated with RDY at the sampling edge, as in the control block, so
    // the access sampled on the RET edge is taken and every later one is
    // refused until RDY rises again. An accepted access reaches the array
    // with the wordline about 1 ns after the edge and must find the bitlines
    // released and VVDD settled on the header, through to the falling edge.

    int      accepted;
    int      refused;
    int      unsafe_ready_edges;
    realtime read_time;

    initial begin
        read_time          = 0;
        accepted           = 0;
        refused            = 0;
        unsafe_ready_edges = 0;
    end

    // The output latch powers up at mid-rail and is first set by the SAE of
    // a read, so Q starts unknown and no reset clears it.
    initial Q = 'x;

    function automatic logic array_ready();
        return park === 1'b0 && vvdd == VVDD_HEADER && settled === 1'b1;
    endfunction

    function automatic string array_state();
        if (park !== 1'b0) return "bitlines parked";
        if (vvdd != VVDD_HEADER) return $sformatf("VVDD in state %s", vvdd.name());
        return "VVDD not settled";
    endfunction

    always @(posedge CLK) begin : sample
        logic        ready, enable, write;
        logic [3:0]  address;
        logic [15:0] data;
        ready   = RDY;
        enable  = EN;
        write   = WE;
        address = A;
        data    = D;

        if (enable === 1'b1 && ready !== 1'b1) refused = refused + 1;
        if (ready === 1'b1) fork
            cycle(enable, write, address, data);
        join_none
    end

    task automatic cycle(input logic enable, input logic write,
                         input logic [3:0] address, input logic [15:0] data);
        logic ready_at_wordline;
        #(WORDLINE_NS);
        ready_at_wordline = array_ready();
        if (!ready_at_wordline) begin
            unsafe_ready_edges = unsafe_ready_edges + 1;
            $display("%s: RDY high at an edge where an access fails, %.2f ns: %s",
                     instance_name, $realtime, array_state());
        end
        if (enable !== 1'b1) return;

        accepted = accepted + 1;
        if (!ready_at_wordline) begin
            lose({"access with ", array_state()});
            if (write !== 1'b1) #(READ_NS - WORDLINE_NS) Q = 'x;
            return;
        end

        if (write === 1'b0) begin
            #(READ_NS - WORDLINE_NS);
            Q         = memory[address];
            read_time = $realtime;
        end else if (write !== 1'b1) begin
            lose("access with WE unknown");
            return;
        end

        @(negedge CLK);
        if (!array_ready()) begin
            lose({"access cut short, ", array_state()});
            if (write === 1'b0) Q = 'x;
        end else if (write === 1'b1) begin
            memory[address] = data;
        end
    endtask

endmodule
