// ============================================================================
// ulvr_sequencer_tb.sv   self-checking sequencer bench on the macro view
// ============================================================================

`timescale 1ns / 1ps

module ulvr_sequencer_tb;

    localparam realtime PERIOD        = 20.0;
    localparam realtime DRIVE_NS      = 1.0;
    localparam realtime WAKE_LIMIT_NS = 100.0;
    localparam int      LONGEST_PATH  = 5;
    localparam int      RESET_EDGES   = 3;
    localparam realtime RESET_AFTER_NS = 0.5;

    logic        clk      = 1'b0;
    logic        clock_on = 1'b1;
    logic        en       = 1'b0;
    logic        we       = 1'b0;
    logic [3:0]  a        = '0;
    logic [15:0] d        = '0;
    logic        ret      = 1'b0;
    logic        rstn     = 1'b1;
    logic [15:0] q;
    logic        rdy;

    ulvr16x16 macro (
        .CLK  (clk),
        .EN   (en),
        .WE   (we),
        .A    (a),
        .D    (d),
        .Q    (q),
        .RET  (ret),
        .RSTN (rstn),
        .RDY  (rdy)
    );

    // The clock stops low, so a stop never shortens a high phase.
    initial forever begin
        #(PERIOD / 2);
        if (clock_on || clk) clk = ~clk;
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    int          checks   = 0;
    int          failures = 0;
    logic [15:0] expected [16];

    task automatic check(input bit ok, input string what);
        checks = checks + 1;
        if (!ok) begin
            failures = failures + 1;
            $display("FAIL at %.2f ns: %s", $realtime, what);
        end
    endtask

    function automatic string outputs();
        return $sformatf("rdy %b park %b sleep %b", rdy, macro.park, macro.sleep);
    endfunction

    // PARK may rise only at a clock edge, since between edges an accepted
    // access can have its wordline open.
    realtime last_edge = -1.0;

    always @(posedge clk) last_edge = $realtime;

    always @(posedge macro.park)
        check($realtime == last_edge,
              $sformatf("PARK rose %.2f ns after the last clock edge", $realtime - last_edge));

    task automatic expect_outputs(input logic [2:0] want, input string state);
        check({rdy, macro.park, macro.sleep} === want,
              $sformatf("%s expected, %s", state, outputs()));
    endtask

    // Every scenario must end with no data lost and no edge at which RDY was
    // high while an access would have failed.
    int losses_before;
    int unsafe_before;

    task automatic begin_scenario();
        losses_before = macro.losses;
        unsafe_before = macro.unsafe_ready_edges;
    endtask

    task automatic end_scenario(input string name);
        check(macro.losses == losses_before,
              $sformatf("%s: macro lost its data (%s)", name, macro.last_loss));
        check(macro.unsafe_ready_edges == unsafe_before,
              $sformatf("%s: RDY high at %0d edges where an access would fail", name,
                        macro.unsafe_ready_edges - unsafe_before));
    endtask

    // ------------------------------------------------------------------------
    // Master
    // ------------------------------------------------------------------------
    // Inputs change DRIVE_NS after each rising edge and are sampled at the
    // next one. The master sends an access only while it sees RDY high.

    task automatic tick(input int edges = 1);
        repeat (edges) @(posedge clk);
        #(DRIVE_NS);
    endtask

    task automatic wait_ready(input string why);
        int edges = 0;
        while (rdy !== 1'b1 && edges < 16) begin
            tick();
            edges++;
        end
        check(rdy === 1'b1, $sformatf("RDY never rose before %s", why));
    endtask

    task automatic write_word(input logic [3:0] address, input logic [15:0] data);
        wait_ready("a write");
        {en, we, a, d} = {1'b1, 1'b1, address, data};
        expected[address] = data;
        tick();
        en = 1'b0;
    endtask

    task automatic read_word(input logic [3:0] address, input string why);
        wait_ready("a read");
        {en, we, a} = {1'b1, 1'b0, address};
        tick();
        en = 1'b0;
        #(PERIOD - 2 * DRIVE_NS);
        check(q === expected[address],
              $sformatf("%s: word %0d read %h, expected %h", why, address, q, expected[address]));
        tick();
    endtask

    task automatic read_all(input string why);
        for (int word = 0; word < 16; word++) read_word(word, why);
    endtask

    task automatic fill(input logic [15:0] seed);
        for (int word = 0; word < 16; word++)
            write_word(word, seed ^ {4{word[3:0]}} ^ (word[0] ? 16'hffff : 16'h0000));
    endtask

    // Runs entry from ACTIVE with RET raised now, checking each state.
    task automatic enter_retention();
        ret = 1'b1;
        tick();
        expect_outputs(3'b000, "DRAIN");
        tick();
        expect_outputs(3'b010, "PARK");
        tick();
        expect_outputs(3'b011, "SLEEP");
        check(macro.vvdd == macro.VVDD_RETENTION,
              $sformatf("VVDD on the retention switch 1 ns into SLEEP, found %s",
                        macro.vvdd.name()));
        tick();
        expect_outputs(3'b011, "RETAIN");
    endtask

    // Drops RET now and waits for RDY, counting edges.
    task automatic wake(input string why);
        int edges = 0;
        ret = 1'b0;
        while (rdy !== 1'b1 && edges < 16) begin
            tick();
            edges++;
        end
        check(rdy === 1'b1 && edges <= LONGEST_PATH,
              $sformatf("%s: RDY back after %0d edges, at most %0d allowed", why, edges,
                        LONGEST_PATH));
    endtask

    // ------------------------------------------------------------------------
    // Scenarios
    // ------------------------------------------------------------------------

    task automatic power_up();
        #0.5 rstn = 1'b0;
        tick(2);
        rstn = 1'b1;
        tick(3);
        expect_outputs(3'b100, "ACTIVE after reset");
        check(q === 16'hxxxx, $sformatf("Q %b after power-up, before any read", q));
    endtask

    task automatic entry_and_wake();
        realtime ret_fall;
        begin_scenario();
        fill(16'h5a3c);
        check(q === 16'hxxxx, $sformatf("Q %b after writes, before any read", q));

        // first read since power-up
        read_word(4'd0, "before entry");
        check((^q) !== 1'bx, $sformatf("Q %b after the first read", q));
        for (int word = 1; word < 16; word++) read_word(word, "before entry");

        enter_retention();
        tick(2);
        expect_outputs(3'b011, "RETAIN held");

        // clock stopped in retention
        clock_on = 1'b0;
        #1000;
        clock_on = 1'b1;
        tick(2);
        expect_outputs(3'b011, "RETAIN after the clock stop");

        ret_fall = $realtime;
        ret = 1'b0;
        tick();
        expect_outputs(3'b010, "WAKE");
        tick();
        expect_outputs(3'b100, "ACTIVE after wake");
        read_word(4'd9, "first read after wake");
        check(macro.read_time - ret_fall <= WAKE_LIMIT_NS,
              $sformatf("first read valid %.1f ns after RET fell, limit %.0f",
                        macro.read_time - ret_fall, WAKE_LIMIT_NS));
        read_all("after wake");
        end_scenario("entry and wake");
    endtask

    task automatic drop_during_entry();
        string names [3] = '{"DRAIN", "PARK", "SLEEP"};
        logic [2:0] states [3] = '{3'b000, 3'b010, 3'b011};
        for (int step = 0; step < 3; step++) begin
            begin_scenario();
            write_word(step, 16'hc3a5 + step);
            ret = 1'b1;
            tick(step + 1);
            expect_outputs(states[step], names[step]);
            wake($sformatf("RET dropped in %s", names[step]));
            read_all($sformatf("after RET dropped in %s", names[step]));
            end_scenario($sformatf("RET dropped in %s", names[step]));
        end
    endtask

    task automatic back_to_back();
        begin_scenario();
        write_word(4'd3, 16'h1234);
        for (int request = 0; request < 3; request++) begin
            enter_retention();
            wake($sformatf("back-to-back request %0d", request));
            ret = 1'b1;
        end

        // RET low for exactly one cycle in RETAIN
        tick(4);
        expect_outputs(3'b011, "RETAIN before a one-cycle drop");
        ret = 1'b0;
        tick();
        ret = 1'b1;
        tick();
        expect_outputs(3'b100, "ACTIVE after a one-cycle drop");
        tick();
        expect_outputs(3'b000, "DRAIN after a one-cycle drop");
        tick(3);
        wake("after a one-cycle drop");
        read_all("after back-to-back requests");
        end_scenario("back-to-back requests");
    endtask

    // Presents a write with RET and returns just after the edge that samples
    // both, with EN and RET still high.
    task automatic write_on_ret_edge(input logic [3:0] address, input logic [15:0] data,
                                     input string why);
        wait_ready(why);
        {en, we, a, d} = {1'b1, 1'b1, address, data};
        expected[address] = data;
        ret = 1'b1;
        tick();
    endtask

    task automatic access_on_ret_edge();
        int accepted;
        int refused;
        begin_scenario();

        // write sampled on the RET edge, then one attempt at the next edge
        write_on_ret_edge(4'd5, 16'hbeef, "the RET-edge write");
        expect_outputs(3'b000, "DRAIN after the RET-edge write");
        refused = macro.refused;
        {en, we, a, d} = {1'b1, 1'b1, 4'd7, ~expected[7]};
        tick();
        en = 1'b0;
        check(macro.refused == refused + 1, "write in DRAIN not refused");
        tick(2);
        wake("after the RET-edge write");
        read_word(4'd5, "write sampled on the RET edge");
        read_word(4'd7, "write refused in DRAIN");

        // read sampled on the RET edge
        wait_ready("the RET-edge read");
        {en, we, a} = {1'b1, 1'b0, 4'd6};
        ret = 1'b1;
        accepted = macro.accepted;
        tick();
        en = 1'b0;
        #(PERIOD - 2 * DRIVE_NS);
        check(q === expected[6] && macro.accepted == accepted + 1,
              $sformatf("read sampled on the RET edge gave %h, expected %h", q, expected[6]));
        tick(3);
        wake("after the RET-edge read");
        read_all("after accesses on the RET edge");
        end_scenario("accesses on the RET edge");
    endtask

    // A faulty master writes at every edge while RDY is low. The macro must
    // refuse each one and keep the array and Q as they were.
    task automatic access_while_not_ready();
        int          attempts = 0;
        int          accepted;
        int          refused;
        logic [15:0] last_q;
        begin_scenario();
        read_word(4'd8, "before the refused writes");
        last_q   = q;
        accepted = macro.accepted;
        refused  = macro.refused;

        ret = 1'b1;
        tick();
        while (rdy !== 1'b1 && attempts < 12) begin
            {en, we, a, d} = {1'b1, 1'b1, 4'd8, 16'h0bad ^ 16'(attempts)};
            if (attempts == 6) ret = 1'b0;
            tick();
            attempts++;
        end
        en = 1'b0;
        check(macro.accepted == accepted,
              $sformatf("%0d accesses accepted while RDY was low", macro.accepted - accepted));
        check(macro.refused == refused + attempts,
              $sformatf("%0d of %0d writes refused while RDY was low", macro.refused - refused,
                        attempts));
        check(q === last_q, "Q changed while RDY was low");
        read_all("after writes attempted while RDY was low");
        end_scenario("accesses while RDY is low");
    endtask

    // Waits for the outputs to reach a state, at most the given edges.
    task automatic wait_outputs(input logic [2:0] want, input int limit, input string what);
        int edges = 0;
        while ({rdy, macro.park, macro.sleep} !== want && edges < limit) begin
            tick();
            edges++;
        end
        check({rdy, macro.park, macro.sleep} === want,
              $sformatf("%s not reached in %0d edges, %s", what, limit, outputs()));
    endtask

    task automatic ret_through_reset();
        // reset from ACTIVE with RET raised during it and held
        begin_scenario();
        rstn = 1'b0;
        tick();
        ret = 1'b1;
        tick(2);
        // XOR reduction in place of $isunknown, which Icarus 13 gets wrong
        // on a concatenation
        check(macro.sleep === 1'b0 && (^{rdy, macro.park}) !== 1'bx,
              $sformatf("entry began in reset or outputs unknown, %s", outputs()));
        rstn = 1'b1;
        wait_outputs(3'b011, RESET_EDGES + LONGEST_PATH, "RETAIN after reset with RET high");
        tick();
        expect_outputs(3'b011, "RETAIN held after reset with RET high");
        wake("after reset with RET high");
        read_all("after reset with RET high");
        end_scenario("RET held through reset from ACTIVE");

        // reset arriving 5 ns before an edge in RETAIN with RET held, the
        // master idle in reset
        begin_scenario();
        enter_retention();
        tick(2);
        #(PERIOD - DRIVE_NS - 5.0);
        rstn = 1'b0;
        tick(3);
        rstn = 1'b1;
        wait_outputs(3'b011, RESET_EDGES + LONGEST_PATH, "RETAIN again after a reset in RETAIN");
        wake("after a reset in RETAIN");
        read_all("after a reset in RETAIN");
        end_scenario("RET held through reset in RETAIN");
    endtask

    // Reset asserted 0.5 ns after the wordline of the last accepted access
    // opens, or at the same point of the cycle in a state without one. RDY
    // and SLEEP must clear at once, the access must complete and every word
    // must read back.
    task automatic reset_now(input string where);
        #(RESET_AFTER_NS);
        rstn = 1'b0;
        #0.1;
        check(rdy === 1'b0 && macro.sleep === 1'b0,
              $sformatf("reset in %s: RDY and SLEEP not cleared at once, %s", where, outputs()));
    endtask

    task automatic release_reset(input string where);
        tick(2);
        en   = 1'b0;
        rstn = 1'b1;
        wait_outputs(3'b100, RESET_EDGES, $sformatf("ACTIVE after a reset in %s", where));
        read_all($sformatf("after a reset in %s", where));
        end_scenario($sformatf("reset in %s", where));
    endtask

    task automatic reset_in_every_state();
        string      names  [4] = '{"PARK", "SLEEP", "RETAIN", "WAKE"};
        logic [2:0] states [4] = '{3'b010, 3'b011, 3'b011, 3'b010};
        logic [3:0] word;

        // read in flight
        begin_scenario();
        word = 4'd11;
        wait_ready("the read cut by reset");
        {en, we, a} = {1'b1, 1'b0, word};
        tick();
        en = 1'b0;
        reset_now("ACTIVE during a read");
        #(PERIOD / 2 - DRIVE_NS - RESET_AFTER_NS - 0.1);
        check(q === expected[word],
              $sformatf("read in flight at reset gave %h, expected %h", q, expected[word]));
        release_reset("ACTIVE during a read");

        // write in flight
        begin_scenario();
        write_word(4'd12, 16'h7e81);
        reset_now("ACTIVE during a write");
        release_reset("ACTIVE during a write");

        // write sampled on the RET edge, in flight in DRAIN
        begin_scenario();
        write_on_ret_edge(4'd13, 16'h3cc3, "the write cut by reset in DRAIN");
        {en, ret} = 2'b00;
        expect_outputs(3'b000, "DRAIN before reset");
        reset_now("DRAIN during a write");
        release_reset("DRAIN during a write");

        // the states of entry and wake
        for (int step = 0; step < 4; step++) begin
            begin_scenario();
            write_word(4'd14, 16'h0ff0 ^ 16'(step));
            ret = 1'b1;
            tick(step + 2);
            if (step == 3) begin
                ret = 1'b0;
                tick();
            end
            ret = 1'b0;
            expect_outputs(states[step], $sformatf("%s before reset", names[step]));
            reset_now(names[step]);
            release_reset(names[step]);
        end
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        power_up();
        entry_and_wake();
        drop_during_entry();
        back_to_back();
        access_on_ret_edge();
        access_while_not_ready();
        ret_through_reset();
        reset_in_every_state();

        $display("bench_failures = %0d", failures);
        $display("bench_checks = %0d", checks);
        $finish;
    end

    initial begin
        #200000;
        $display("bench timed out");
        $fatal(1);
    end

endmodule
