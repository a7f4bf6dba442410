// Sequencer testbench around the channel model
`timescale 1ns / 1ps

module tmseq_sim;

    localparam real OUT_IDLE = 1.25;
    localparam real ZT = 4500.0;
    localparam real STEP = 10.0e-6;
    localparam int INJ_CYCLES = 16;
    localparam int READY_CYCLES = 16;
    localparam real SETTLED = 0.005;      // share of the step still to go at TRDY
    localparam real READ_ERROR = 0.01;    // read against the model's own transimpedance
    localparam real VCTL_SHIFT = 0.010;   // V, the test_agc_idle row's limit
    localparam real CLEAR_NS = 5.0;       // outputs low after TEST_EN or RST_N falls
    localparam real CLOCK_TO_OUT_NS = 5.0;

    logic TEST_EN;
    logic TCK;
    logic RST_N;
    wire AGC_HOLD;
    wire INJ_EN;
    wire TRDY;
    real out;
    real tout;
    real vctl;

    tmseq dut (
        .TEST_EN(TEST_EN),
        .TCK(TCK),
        .RST_N(RST_N),
        .AGC_HOLD(AGC_HOLD),
        .INJ_EN(INJ_EN),
        .TRDY(TRDY)
    );

    channel_model #(.OUT_IDLE(OUT_IDLE), .ZT(ZT), .STEP(STEP)) channel (
        .INJ_EN(INJ_EN),
        .AGC_HOLD(AGC_HOLD),
        .out(out),
        .tout(tout),
        .vctl(vctl)
    );

    int failures = 0;
    int checks = 0;

    task automatic check(input bit good, input string message);
        checks++;
        if (!good) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, message);
        end
    endtask

    // clock, which stops low
    real period = 100.0;
    bit running = 0;
    initial begin
        TCK = 1'b0;
        forever begin
            wait (running);
            #(period / 2) TCK = 1'b1;
            #(period / 2) TCK = 1'b0;
        end
    end

    task automatic start_clock(input real new_period);
        period = new_period;
        running = 1;
    endtask

    task automatic stop_clock;
        running = 0;
        if (TCK) @(negedge TCK);
        #(period);
    endtask

    // edges and output rises
    int edges = 0;
    realtime edge_time = 0;
    always @(posedge TCK) begin
        edges++;
        edge_time = $realtime;
    end

    int test_edge;
    int hold_edge;
    int inject_edge;
    int ready_edge;
    always @(posedge TEST_EN) test_edge = edges;
    always @(posedge RST_N) if (TEST_EN) test_edge = edges;
    always @(posedge AGC_HOLD) hold_edge = edges;
    always @(posedge INJ_EN) inject_edge = edges;
    always @(posedge TRDY) ready_edge = edges;

    // every rise follows a TCK edge
    always @(posedge AGC_HOLD or posedge INJ_EN or posedge TRDY)
        check($realtime - edge_time <= CLOCK_TO_OUT_NS, "an output rose with no TCK edge before it");

    // the order of the enables holds and nothing is unknown, sampled between stimulus times
    bit started = 0;
    realtime clear_time = 0;
    always @(negedge TEST_EN or negedge RST_N) clear_time = $realtime;
    initial begin
        #0.5;
        forever begin
            if (started) begin
                if ((^{AGC_HOLD, INJ_EN, TRDY}) === 1'bx)
                    check(0, $sformatf("outputs unknown: %b%b%b", AGC_HOLD, INJ_EN, TRDY));
                else begin
                    if (INJ_EN && !AGC_HOLD) check(0, "INJ_EN high with the AGC free");
                    if (TRDY && !INJ_EN) check(0, "TRDY high with the injector off");
                    if ((!TEST_EN || !RST_N) && $realtime - clear_time > CLEAR_NS && (AGC_HOLD || INJ_EN || TRDY))
                        check(0, "an output high while TEST_EN or RST_N is low");
                end
            end
            #1;
        end
    end

    // wait for an output to rise, at most limit ns
    task automatic await_rise(input int which, input real limit);
        fork
            case (which)
                0: wait (AGC_HOLD === 1'b1);
                1: wait (INJ_EN === 1'b1);
                default: wait (TRDY === 1'b1);
            endcase
            #(limit);
        join_any
        disable fork;
    endtask

    task automatic expect_outputs(input logic [2:0] value, input string where);
        check({AGC_HOLD, INJ_EN, TRDY} === value,
              $sformatf("%s: AGC_HOLD, INJ_EN, TRDY are %b%b%b, expected %b", where, AGC_HOLD, INJ_EN, TRDY, value));
    endtask

    // the whole sequence, from TEST_EN just raised with TCK running
    task automatic run_sequence(input string name);
        real tout_before;
        real vctl_before;
        real final_out;
        real read;

        $display("sequence: %s", name);
        await_rise(0, 3 * period);
        check(AGC_HOLD === 1'b1, {name, ": AGC_HOLD never rose"});
        check(hold_edge - test_edge == 2,
              $sformatf("%s: AGC_HOLD rose %0d edges after TEST_EN, expected 2", name, hold_edge - test_edge));
        expect_outputs(3'b100, {name, ": AGC held"});

        await_rise(1, (INJ_CYCLES + 2) * period);
        tout_before = tout;
        vctl_before = vctl;
        check(INJ_EN === 1'b1, {name, ": INJ_EN never rose"});
        check(inject_edge - hold_edge == INJ_CYCLES,
              $sformatf("%s: INJ_EN rose %0d cycles after AGC_HOLD, expected %0d", name, inject_edge - hold_edge, INJ_CYCLES));
        check(vctl < 0.001, $sformatf("%s: VCTL %0.4f V when the injector turned on", name, vctl));
        expect_outputs(3'b110, {name, ": injecting"});

        await_rise(2, (READY_CYCLES + 2) * period);
        check(TRDY === 1'b1, {name, ": TRDY never rose"});
        check(ready_edge - inject_edge == READY_CYCLES,
              $sformatf("%s: TRDY rose %0d cycles after INJ_EN, expected %0d", name, ready_edge - inject_edge, READY_CYCLES));

        // the read is settled and right when TRDY rises
        final_out = OUT_IDLE - ZT * STEP;
        check((out - final_out) / (ZT * STEP) < SETTLED && (final_out - out) / (ZT * STEP) < SETTLED,
              $sformatf("%s: OUT %0.5f V at TRDY, settles to %0.5f V", name, out, final_out));
        check((tout - final_out) / (ZT * STEP) < SETTLED && (final_out - tout) / (ZT * STEP) < SETTLED,
              $sformatf("%s: TOUT %0.5f V at TRDY, settles to %0.5f V", name, tout, final_out));
        read = (tout_before - tout) / STEP;
        check(read > ZT * (1 - READ_ERROR) && read < ZT * (1 + READ_ERROR),
              $sformatf("%s: read %0.1f Ohm against %0.1f Ohm", name, read, ZT));
        check(vctl - vctl_before < VCTL_SHIFT && vctl_before - vctl < VCTL_SHIFT,
              $sformatf("%s: VCTL moved %0.4f V during the read", name, vctl - vctl_before));

        // everything stays up while TEST_EN does
        repeat (20) @(posedge TCK);
        #(period / 4);
        expect_outputs(3'b111, {name, ": ready"});
    endtask

    // lower TEST_EN or RST_N a quarter period after an edge, and check that all clear at once
    task automatic clear_by(input bit by_reset, input string name);
        int edges_before;
        realtime fall_time;

        if (running) begin
            @(posedge TCK);
            #(period / 4);
        end
        edges_before = edges;
        fall_time = $realtime;
        if (by_reset) RST_N = 1'b0;
        else TEST_EN = 1'b0;
        fork
            wait ({AGC_HOLD, INJ_EN, TRDY} === 3'b000);
            #(2 * CLEAR_NS);
        join_any
        disable fork;
        check({AGC_HOLD, INJ_EN, TRDY} === 3'b000 && $realtime - fall_time <= CLEAR_NS && edges == edges_before,
              $sformatf("%s: outputs %b%b%b %0.1f ns after the fall, %0d TCK edges", name,
                        AGC_HOLD, INJ_EN, TRDY, $realtime - fall_time, edges - edges_before));
    endtask

    task automatic raise_test_en(input real after_edge);
        @(posedge TCK);
        #(after_edge);
        TEST_EN = 1'b1;
    endtask

    realtime mark;
    real vctl_mark;

    initial begin
        TEST_EN = 1'b0;
        RST_N = 1'b0;
        #100;
        started = 1;

        $display("case: reset with TCK stopped");
        expect_outputs(3'b000, "reset, TCK stopped");
        RST_N = 1'b1;
        #1000;
        expect_outputs(3'b000, "RST_N high, TEST_EN low, TCK stopped");

        $display("case: product mode, TCK stopped, RST_N high, TEST_EN low");
        vctl_mark = vctl;
        #40000;
        expect_outputs(3'b000, "product mode after 40 us");
        check(vctl - vctl_mark > 0.5, $sformatf("the model's AGC did not drift while free (%0.3f V)", vctl));
        check(out == OUT_IDLE, "OUT moved with the injector off");

        $display("case: TEST_EN high with TCK stopped");
        TEST_EN = 1'b1;
        #5000;
        expect_outputs(3'b000, "TEST_EN high, TCK stopped");
        TEST_EN = 1'b0;
        #500;

        start_clock(100.0);
        repeat (5) @(posedge TCK);
        raise_test_en(37.0);
        run_sequence("10 MHz, TEST_EN mid-cycle");
        clear_by(0, "TEST_EN falls with TCK running");
        vctl_mark = vctl;
        #2000;
        check(vctl - vctl_mark > 0.03, "the model's AGC is not free after TEST_EN fell");
        check(out > OUT_IDLE - 0.0001, "OUT did not return to idle after TEST_EN fell");
        repeat (10) @(posedge TCK);
        expect_outputs(3'b000, "TEST_EN low, TCK running");

        raise_test_en(period - 5.0);
        run_sequence("10 MHz, TEST_EN 5 ns before an edge");
        clear_by(0, "TEST_EN falls again");

        start_clock(1000.0);
        repeat (3) @(posedge TCK);
        raise_test_en(400.0);
        run_sequence("1 MHz");
        clear_by(0, "TEST_EN falls at 1 MHz");
        start_clock(100.0);
        repeat (3) @(posedge TCK);

        $display("case: TEST_EN toggled while the AGC is held");
        raise_test_en(50.0);
        await_rise(0, 3 * period);
        repeat (8) @(posedge TCK);
        clear_by(0, "TEST_EN falls before INJ_EN");
        repeat (3) @(posedge TCK);
        raise_test_en(20.0);
        run_sequence("restart after a fall before INJ_EN");
        clear_by(0, "end of the restarted sequence");

        $display("case: TEST_EN toggled while injecting");
        raise_test_en(50.0);
        await_rise(1, (INJ_CYCLES + 4) * period);
        repeat (8) @(posedge TCK);
        clear_by(0, "TEST_EN falls before TRDY");
        repeat (2) @(posedge TCK);
        raise_test_en(70.0);
        run_sequence("restart after a fall before TRDY");

        $display("case: a 20 ns low pulse on TEST_EN with TRDY high");
        @(posedge TCK);
        #30;
        TEST_EN = 1'b0;
        #20;
        TEST_EN = 1'b1;
        #1;
        expect_outputs(3'b000, "after the low pulse");
        run_sequence("restart after the low pulse");
        clear_by(0, "end of the pulse case");

        $display("case: a 20 ns high pulse on TEST_EN across an edge");
        @(posedge TCK);
        #(period - 10.0);
        TEST_EN = 1'b1;
        #20;
        TEST_EN = 1'b0;
        repeat (40) @(posedge TCK);
        expect_outputs(3'b000, "after the high pulse");

        $display("case: RST_N low with TRDY high, TCK running");
        raise_test_en(50.0);
        run_sequence("before the reset");
        clear_by(1, "RST_N falls with TRDY high");
        repeat (40) @(posedge TCK);
        #(period / 4);
        expect_outputs(3'b000, "RST_N low, TEST_EN high, TCK running");
        @(posedge TCK);
        #(period / 2);
        RST_N = 1'b1;
        run_sequence("after RST_N rises with TEST_EN high");

        $display("case: RST_N low while counting");
        clear_by(0, "TEST_EN falls");
        raise_test_en(50.0);
        await_rise(0, 3 * period);
        repeat (10) @(posedge TCK);
        clear_by(1, "RST_N falls while the AGC is held");
        repeat (5) @(posedge TCK);
        #(period / 2);
        RST_N = 1'b1;
        run_sequence("after RST_N rises again");
        clear_by(0, "end of the reset case");

        $display("case: TCK stopped and restarted mid-sequence");
        raise_test_en(50.0);
        await_rise(0, 3 * period);
        repeat (6) @(posedge TCK);
        stop_clock();
        mark = $realtime;
        #20000;
        expect_outputs(3'b100, "TCK stopped while the AGC is held");
        check(vctl < 0.001, "VCTL left the floor while held with TCK stopped");
        start_clock(100.0);
        await_rise(1, (INJ_CYCLES + 2) * period);
        check(inject_edge - hold_edge == INJ_CYCLES,
              $sformatf("INJ_EN rose %0d edges after AGC_HOLD across the stop, expected %0d", inject_edge - hold_edge, INJ_CYCLES));
        await_rise(2, (READY_CYCLES + 2) * period);
        check(ready_edge - inject_edge == READY_CYCLES, "TRDY late after the stop");

        $display("case: TEST_EN falls with TCK stopped");
        stop_clock();
        expect_outputs(3'b111, "ready, TCK stopped");
        clear_by(0, "TEST_EN falls with TCK stopped");
        #5000;
        expect_outputs(3'b000, "TEST_EN low, TCK stopped");

        $display("case: RST_N falls with TCK stopped");
        start_clock(100.0);
        raise_test_en(50.0);
        run_sequence("before the stopped reset");
        stop_clock();
        clear_by(1, "RST_N falls with TCK stopped");
        RST_N = 1'b1;
        #5000;
        expect_outputs(3'b000, "RST_N high again, TCK stopped");

        $display("%0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // a hung bench ends with an error and no figure
    initial begin
        #10ms;
        $fatal(1, "tmseq_sim: time limit reached before the last case");
    end

endmodule
