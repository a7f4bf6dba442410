// Test-mode sequencer
module tmseq #(
    parameter int unsigned INJ_DELAY = 16,
    parameter int unsigned READY_DELAY = 16
) (
    input  logic TEST_EN,
    input  logic TCK,
    input  logic RST_N,
    output logic AGC_HOLD,
    output logic INJ_EN,
    output logic TRDY
);

    // The enables are registered, so each rises one edge after the count reaches its
    // threshold. The count therefore stops at LAST and the thresholds are one short.
    localparam int unsigned LAST = INJ_DELAY + READY_DELAY - 1;
    localparam int unsigned WIDTH = $clog2(LAST + 1);

    // TEST_EN clears every flop as well as RST_N does, so that with TCK stopped and RST_N
    // tied high the AGC stays free and the injector off. Both are static tester levels.
    logic clear_n;
    assign clear_n = RST_N & TEST_EN;

    // synchronise the release of TEST_EN to TCK
    logic [1:0] sync;
    always_ff @(posedge TCK or negedge clear_n) begin
        if (!clear_n) sync <= '0;
        else sync <= {sync[0], 1'b1};
    end

    assign AGC_HOLD = sync[1];

    // count cycles of held AGC, stopping at the last
    logic [WIDTH-1:0] count;
    always_ff @(posedge TCK or negedge clear_n) begin
        if (!clear_n) count <= '0;
        else if (AGC_HOLD && count != WIDTH'(LAST)) count <= count + 1'b1;
    end

    // register the enables, so that they never glitch
    always_ff @(posedge TCK or negedge clear_n) begin
        if (!clear_n) begin
            INJ_EN <= 1'b0;
            TRDY <= 1'b0;
        end else begin
            INJ_EN <= AGC_HOLD && count >= WIDTH'(INJ_DELAY - 1);
            TRDY <= AGC_HOLD && count == WIDTH'(LAST);
        end
    end

endmodule
