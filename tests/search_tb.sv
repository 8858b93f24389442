// ============================================================================
// search_tb.sv   rudq_ctrl against an onset threshold code
// ============================================================================

`timescale 1ns / 1ps

module search_tb;

    logic       clk_ctrl = 1'b0;
    logic       rst_n    = 1'b0;
    logic       start    = 1'b0;
    logic       pd       = 1'b0;
    logic       onset    = 1'b0;
    logic [5:0] code;
    logic       hold;
    logic       done;
    logic       range_err;
    int         threshold;

    rudq_ctrl u_ctrl (.*);

    // flagged when the code on the DAC is above the threshold
    always @(negedge clk_ctrl) onset = hold && (code > threshold);

    always #300 clk_ctrl = ~clk_ctrl;

    initial begin
        // tester levels move on the falling edge, away from the sampling edge
        for (threshold = 0; threshold < 64; threshold++) begin
            @(negedge clk_ctrl);
            rst_n = 1'b0;
            start = 1'b0;
            repeat (2) @(negedge clk_ctrl);
            rst_n = 1'b1;
            repeat (2) @(negedge clk_ctrl);
            start = 1'b1;
            repeat (10) @(negedge clk_ctrl);
            $display("threshold %0d code %0d range_err %0d done %0d", threshold, code,
                     range_err, done);
        end
        $finish;
    end

endmodule
