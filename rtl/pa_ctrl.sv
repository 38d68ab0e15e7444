// Power-control sequencer
`timescale 1ns / 1ps

module pa_ctrl #(
    // A tick of 32 cycles is 2.0 us at 16 MHz, the bound of the vg_settle row.
    parameter int TICK_CYCLES = 32
) (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN_REQ,
    input  logic [3:0] PC_SET,
    output logic       EN,
    output logic [3:0] PC
);

    localparam int COUNT_WIDTH = $clog2(TICK_CYCLES);
    localparam logic [COUNT_WIDTH-1:0] LAST_COUNT = COUNT_WIDTH'(TICK_CYCLES - 1);

    logic [1:0] reset_sync;
    logic reset_n;
    logic [COUNT_WIDTH-1:0] count;
    logic settled;
    logic [3:0] target;

    // Synchronise reset release
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // Aim for zero on release
    assign target = EN_REQ ? PC_SET : 4'd0;
    assign settled = (count == LAST_COUNT);

    // Step one code per settled tick
    always_ff @(posedge CLK or negedge reset_n) begin
        if (!reset_n) begin
            EN <= 1'b0;
            PC <= 4'd0;
            count <= '0;
        end else if (!EN) begin
            if (EN_REQ) begin
                EN <= 1'b1;
                count <= '0;
            end
        end else if (!settled) begin
            count <= count + 1'b1;
        end else if (PC < target) begin
            PC <= PC + 1'b1;
            count <= '0;
        end else if (PC > target) begin
            PC <= PC - 1'b1;
            count <= '0;
        end else if (!EN_REQ) begin
            EN <= 1'b0;
            count <= '0;
        end
    end

endmodule
