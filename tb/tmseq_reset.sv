// Sequencer reset test
`timescale 1ns / 1ps

module tmseq_reset;

    localparam int CASES = 7;
    localparam real PERIOD = 100.0;

    // Every case has its own copy of the sequencer, so each starts from power-up with its
    // flops unknown and its inputs undriven until the tester drives them at 10 ns.
    logic [CASES-1:0] test_en;
    logic [CASES-1:0] rst_n;
    logic [CASES-1:0] tck;
    wire [CASES-1:0] agc_hold;
    wire [CASES-1:0] inj_en;
    wire [CASES-1:0] trdy;

    for (genvar c = 0; c < CASES; c++) begin : copy
        tmseq dut (
            .TEST_EN(test_en[c]),
            .TCK(tck[c]),
            .RST_N(rst_n[c]),
            .AGC_HOLD(agc_hold[c]),
            .INJ_EN(inj_en[c]),
            .TRDY(trdy[c])
        );
    end

    string names[CASES] = '{
        "RST_N low, TEST_EN low, TCK stopped",
        "RST_N low, TEST_EN high, TCK stopped",
        "RST_N high, TEST_EN low, TCK stopped",
        "RST_N low, TEST_EN high, TCK running",
        "RST_N high, TEST_EN low, TCK running",
        "RST_N pulsed low, then TEST_EN high, TCK running",
        "RST_N high, TCK running, TEST_EN high from power-up, then pulsed low"
    };

    // which case has shown each output unknown after its reset
    bit [CASES-1:0] unknown_hold;
    bit [CASES-1:0] unknown_inject;
    bit [CASES-1:0] unknown_ready;
    bit [CASES-1:0] armed;

    task automatic sample(input int c);
        if (!armed[c]) return;
        if (agc_hold[c] !== 1'b0 && agc_hold[c] !== 1'b1) begin
            if (!unknown_hold[c]) $display("FAIL case %0d (%s): AGC_HOLD is %b at %0.1f ns", c, names[c], agc_hold[c], $realtime);
            unknown_hold[c] = 1;
        end
        if (inj_en[c] !== 1'b0 && inj_en[c] !== 1'b1) begin
            if (!unknown_inject[c]) $display("FAIL case %0d (%s): INJ_EN is %b at %0.1f ns", c, names[c], inj_en[c], $realtime);
            unknown_inject[c] = 1;
        end
        if (trdy[c] !== 1'b0 && trdy[c] !== 1'b1) begin
            if (!unknown_ready[c]) $display("FAIL case %0d (%s): TRDY is %b at %0.1f ns", c, names[c], trdy[c], $realtime);
            unknown_ready[c] = 1;
        end
    endtask

    // sample every case each 10 ns, between stimulus times
    initial begin
        #5;
        forever begin
            for (int c = 0; c < CASES; c++) sample(c);
            #10;
        end
    end

    // TCK runs in cases 3 to 6 and stays low in the others
    localparam logic [CASES-1:0] CLOCKED = 7'b1111000;
    initial begin
        tck = 'x;
        #10;
        tck = '0;
        forever #(PERIOD / 2) tck = tck ^ CLOCKED;
    end

    initial begin
        test_en = 'x;
        rst_n = 'x;
        armed = '0;
        unknown_hold = '0;
        unknown_inject = '0;
        unknown_ready = '0;

        // drive the tester's levels at 10 ns
        #10;
        rst_n[0] = 1'b0;
        test_en[0] = 1'b0;
        rst_n[1] = 1'b0;
        test_en[1] = 1'b1;
        rst_n[2] = 1'b1;
        test_en[2] = 1'b0;
        rst_n[3] = 1'b0;
        test_en[3] = 1'b1;
        rst_n[4] = 1'b1;
        test_en[4] = 1'b0;
        rst_n[5] = 1'b0;
        test_en[5] = 1'b1;
        rst_n[6] = 1'b1;
        test_en[6] = 1'b1;

        // judge the static cases from 80 ns on
        #80;
        armed[4:0] = '1;

        // case 5: release RST_N with TEST_EN already high
        #200;
        armed[5] = 1'b1;
        #50;
        rst_n[5] = 1'b1;

        // case 6: no reset from power-up until TEST_EN falls
        #500;
        test_en[6] = 1'b0;
        #20;
        armed[6] = 1'b1;
        #100;
        test_en[6] = 1'b1;

        // run every case through a whole sequence and more
        #(40 * PERIOD);

        $display("case 5 outputs %b%b%b and case 6 outputs %b%b%b after the sequence",
                 agc_hold[5], inj_en[5], trdy[5], agc_hold[6], inj_en[6], trdy[6]);
        $display("unknown_outputs = %0d", $countones(unknown_hold) + $countones(unknown_inject) + $countones(unknown_ready));
        $finish;
    end

endmodule
