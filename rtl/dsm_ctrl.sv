// ============================================================
// dsm_ctrl.sv -- reset sequencing and bitstream retiming
// ============================================================

`timescale 1ns / 1ps

module dsm_ctrl #(
    parameter int RESET_CYCLES = 8,
    parameter int VALID_CYCLES = 32
) (
    input  logic clk,
    input  logic rst_n,
    input  logic bit_in,
    output logic dout,
    output logic valid,
    output logic rst
);

    localparam int COUNT_MAX = RESET_CYCLES + VALID_CYCLES;

    logic [$clog2(COUNT_MAX + 1) - 1:0] count;

    // start-up counter
    // It stops at COUNT_MAX, so valid stays high until the next reset.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            count <= '0;
        else if (count != COUNT_MAX[$bits(count) - 1:0])
            count <= count + 1'b1;
    end

    // integrator reset and valid
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst   <= 1'b1;
            valid <= 1'b0;
        end else begin
            rst   <= count < RESET_CYCLES - 1;
            valid <= count >= COUNT_MAX - 1;
        end
    end

    // bitstream retiming
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            dout <= 1'b0;
        else
            dout <= bit_in;
    end

endmodule
