// Self-checking pa_ctrl testbench
`timescale 1ns / 1ps

module pa_ctrl_tb;

    // 16 MHz clock and 32-cycle tick, the settling bound of the vg_settle row
    localparam real CLOCK_PERIOD_NS = 62.5;
    localparam int TICK_CYCLES = 32;
    localparam real VG_SETTLE_NS = 2000.0;
    localparam int RANDOM_STEPS = 300;
    localparam int PRINT_LIMIT = 10;

    logic CLK = 1'b0;
    logic RST_N = 1'b0;
    logic EN_REQ = 1'b0;
    logic [3:0] PC_SET = 4'd0;
    logic EN;
    logic [3:0] PC;

    int failures = 0;
    int reported = 0;
    int seed = 1223;
    int en_falls = 0;

    pa_ctrl #(.TICK_CYCLES(TICK_CYCLES)) dut (
        .CLK(CLK), .RST_N(RST_N), .EN_REQ(EN_REQ), .PC_SET(PC_SET), .EN(EN), .PC(PC)
    );

    always #(CLOCK_PERIOD_NS / 2) CLK = ~CLK;

    // Count and print one failed check
    task automatic fail(input string message);
        failures++;
        if (reported < PRINT_LIMIT) $display("FAIL at %0.1f ns: %s", $realtime, message);
        else if (reported == PRINT_LIMIT) $display("further failures are counted but not printed");
        reported++;
    endtask

    // Model VG, which settles VG_SETTLE_NS after every change of EN or PC
    real vg_settled_at = 0.0;
    logic last_en = 1'b0;
    logic [3:0] last_pc = 4'd0;

    always @(EN or PC) begin
        if (RST_N === 1'b1) begin
            if (PC !== last_pc) begin
                if (EN !== 1'b1 || last_en !== 1'b1) fail($sformatf("PC moved %0d to %0d with EN low", last_pc, PC));
                if ($realtime < vg_settled_at)
                    fail($sformatf("PC moved %0d to %0d %0.1f ns before VG settled", last_pc, PC, vg_settled_at - $realtime));
                if (PC !== last_pc + 4'd1 && PC !== last_pc - 4'd1)
                    fail($sformatf("PC jumped %0d to %0d", last_pc, PC));
            end
            if (EN === 1'b0 && last_en === 1'b1) begin
                en_falls++;
                if (PC !== 4'd0 || last_pc !== 4'd0) fail($sformatf("EN fell at PC %0d", last_pc));
            end
        end
        if (EN !== last_en || PC !== last_pc) vg_settled_at = $realtime + VG_SETTLE_NS;
        last_en = EN;
        last_pc = PC;
    end

    // Reference ramp, one code per tick, stepped on the clock
    logic ref_en = 1'b0;
    logic [3:0] ref_pc = 4'd0;
    int ref_since = 0;
    int ref_release = 0;

    always @(posedge CLK or negedge RST_N) begin : reference
        int target;
        if (!RST_N) begin
            ref_en <= 1'b0;
            ref_pc <= 4'd0;
            ref_release <= 0;
        end else if (ref_release < 2) begin
            ref_release <= ref_release + 1;
        end else begin
            target = EN_REQ ? int'(PC_SET) : 0;
            if (!ref_en) begin
                if (EN_REQ) begin
                    ref_en <= 1'b1;
                    ref_since <= 0;
                end
            end else if (ref_since + 1 < TICK_CYCLES) begin
                ref_since <= ref_since + 1;
            end else if (int'(ref_pc) != target) begin
                ref_pc <= int'(ref_pc) < target ? ref_pc + 4'd1 : ref_pc - 4'd1;
                ref_since <= 0;
            end else if (!EN_REQ) begin
                ref_en <= 1'b0;
                ref_since <= 0;
            end
        end
    end

    // Compare with the reference between edges
    always @(negedge CLK) begin
        if (EN !== ref_en || PC !== ref_pc)
            fail($sformatf("EN %b PC %0d, reference EN %b PC %0d", EN, PC, ref_en, ref_pc));
    end

    // Wait up to a count of cycles for a condition
    task automatic wait_for_pc(input logic [3:0] code, input int cycles, input string what);
        for (int cycle = 0; cycle < cycles; cycle++) begin
            if (PC === code) return;
            @(negedge CLK);
        end
        fail($sformatf("%s: PC %0d did not reach %0d in %0d cycles", what, PC, code, cycles));
    endtask

    task automatic wait_for_en(input logic level, input int cycles, input string what);
        for (int cycle = 0; cycle < cycles; cycle++) begin
            if (EN === level) return;
            @(negedge CLK);
        end
        fail($sformatf("%s: EN did not reach %b in %0d cycles", what, level, cycles));
    endtask

    task automatic idle(input int cycles);
        repeat (cycles) @(negedge CLK);
    endtask

    localparam int RAMP_BOUND = 20 * TICK_CYCLES;

    initial begin
        int start_cycle;
        int cycles;
        int falls;

        // Reset
        $display("reset");
        idle(4);
        RST_N = 1'b1;
        idle(10);
        if (EN !== 1'b0 || PC !== 4'd0) fail("outputs not idle after reset");

        // Ramp up to code 15
        $display("ramp up to 15");
        PC_SET = 4'd15;
        EN_REQ = 1'b1;
        cycles = 0;
        while (PC !== 4'd15 && cycles < RAMP_BOUND) begin
            @(negedge CLK);
            cycles++;
        end
        if (PC !== 4'd15) fail("ramp up did not reach 15");
        $display("ramp up 0 to 15: %0d cycles, %0.2f us", cycles, cycles * CLOCK_PERIOD_NS / 1000.0);

        // Follow new codes while enabled
        $display("follow PC_SET down to 6 and up to 11");
        PC_SET = 4'd6;
        wait_for_pc(4'd6, RAMP_BOUND, "step down to 6");
        PC_SET = 4'd11;
        wait_for_pc(4'd11, RAMP_BOUND, "step up to 11");
        idle(2 * TICK_CYCLES);
        if (PC !== 4'd11 || EN !== 1'b1) fail("code 11 not held");

        // Release from 15
        $display("release from 15");
        PC_SET = 4'd15;
        wait_for_pc(4'd15, RAMP_BOUND, "step up to 15");
        idle(TICK_CYCLES);
        EN_REQ = 1'b0;
        cycles = 0;
        while (EN !== 1'b0 && cycles < RAMP_BOUND) begin
            @(negedge CLK);
            cycles++;
        end
        if (EN !== 1'b0) fail("EN did not fall after release");
        if (PC !== 4'd0) fail("PC not 0 after release");
        $display("ramp down 15 to 0 and EN low: %0d cycles, %0.2f us", cycles, cycles * CLOCK_PERIOD_NS / 1000.0);
        idle(TICK_CYCLES);

        // Request again during the ramp down
        $display("new request during the ramp down");
        PC_SET = 4'd12;
        EN_REQ = 1'b1;
        wait_for_pc(4'd12, RAMP_BOUND, "ramp up to 12");
        EN_REQ = 1'b0;
        wait_for_pc(4'd7, RAMP_BOUND, "ramp down to 7");
        falls = en_falls;
        PC_SET = 4'd9;
        EN_REQ = 1'b1;
        wait_for_pc(4'd9, RAMP_BOUND, "ramp back up to 9");
        if (en_falls != falls || EN !== 1'b1) fail("EN fell during the ramp down that was requested again");
        EN_REQ = 1'b0;
        wait_for_en(1'b0, RAMP_BOUND, "release from 9");

        // Reset in the middle of a ramp, away from a clock edge
        $display("reset in the middle of a ramp");
        PC_SET = 4'd15;
        EN_REQ = 1'b1;
        wait_for_pc(4'd5, RAMP_BOUND, "ramp up to 5");
        #(CLOCK_PERIOD_NS / 4);
        RST_N = 1'b0;
        #1;
        if (EN !== 1'b0 || PC !== 4'd0) fail("reset did not clear EN and PC at once");
        idle(3);
        if (EN !== 1'b0 || PC !== 4'd0) fail("EN or PC moved during reset");
        #(CLOCK_PERIOD_NS / 4);
        RST_N = 1'b1;
        wait_for_pc(4'd15, RAMP_BOUND, "ramp up to 15 after reset");
        EN_REQ = 1'b0;
        wait_for_en(1'b0, RAMP_BOUND, "release after reset");

        // Random requests with a fixed seed
        $display("%0d random requests, seed %0d", RANDOM_STEPS, seed);
        for (int step = 0; step < RANDOM_STEPS; step++) begin
            if ($urandom(seed) % 3 == 0) EN_REQ = ~EN_REQ;
            else PC_SET = $urandom(seed) % 16;
            seed = seed + 1;
            idle(1 + $urandom(seed) % (3 * TICK_CYCLES));
        end
        EN_REQ = 1'b0;
        wait_for_en(1'b0, RAMP_BOUND, "release after the random requests");
        idle(TICK_CYCLES);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
