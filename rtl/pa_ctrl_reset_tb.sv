// pa_ctrl reset test
`timescale 1ns / 1ps

module pa_ctrl_reset_tb;

    localparam real CLOCK_PERIOD_NS = 62.5;

    logic CLK = 1'b0;
    logic RST_N = 1'b1;
    logic EN_REQ = 1'bx;
    logic [3:0] PC_SET = 4'bxxxx;
    logic EN;
    logic [3:0] PC;
    logic [4:0] unknown = 5'b0;

    pa_ctrl dut (.CLK(CLK), .RST_N(RST_N), .EN_REQ(EN_REQ), .PC_SET(PC_SET), .EN(EN), .PC(PC));

    // Mark every output bit that is X or Z
    task automatic sample(input string when);
        logic [4:0] outputs;
        outputs = {EN, PC};
        for (int bit_index = 0; bit_index < 5; bit_index++)
            if ($isunknown(outputs[bit_index])) unknown[bit_index] = 1'b1;
        $display("%s: EN %b PC %b", when, EN, PC);
    endtask

    initial begin
        int count;

        // Assert reset with the clock stopped and unknown inputs
        #10 RST_N = 1'b0;
        #10 sample("reset, clock stopped");

        // Clock in reset with unknown inputs
        repeat (4) begin
            #(CLOCK_PERIOD_NS / 2) CLK = 1'b1;
            #(CLOCK_PERIOD_NS / 2) CLK = 1'b0;
        end
        sample("reset, 4 clock cycles");

        // Release with the request low
        EN_REQ = 1'b0;
        PC_SET = 4'd0;
        #(CLOCK_PERIOD_NS / 4) RST_N = 1'b1;
        repeat (8) begin
            #(CLOCK_PERIOD_NS / 2) CLK = 1'b1;
            #(CLOCK_PERIOD_NS / 2) CLK = 1'b0;
        end
        sample("8 cycles after release");

        count = $countones(unknown);
        $display("reset_unknowns = %0d", count);
        if (count != 0) $fatal(1, "%0d output bits unknown after reset", count);
        $finish;
    end

endmodule
