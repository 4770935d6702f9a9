// ============================================================
// logic_reset.sv -- unknown outputs of dsm_ctrl after reset
// ============================================================

`timescale 1ns / 1ps

module logic_reset;

    localparam real HALF_PERIOD = 244.140625;
    localparam int  RUN_CYCLES  = 64;

    logic clk = 1'b0;
    logic clock_on = 1'b0;
    logic rst_n;
    logic bit_in = 1'b0;
    logic dout, valid, rst;

    dsm_ctrl dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .bit_in (bit_in),
        .dout   (dout),
        .valid  (valid),
        .rst    (rst)
    );

    always #(HALF_PERIOD) if (clock_on) clk = ~clk;

    // ------------------------------------------------------------ checks
    logic [2:0] unknown = '0;

    task automatic check(string when);
        logic [2:0] outputs;
        string names[3] = '{"dout", "valid", "rst"};
        outputs = {rst, valid, dout};
        for (int index = 0; index < 3; index++)
            if ($isunknown(outputs[index]) && !unknown[index]) begin
                unknown[index] = 1'b1;
                $display("unknown %s = %b %s (%0.1f ns)", names[index], outputs[index], when, $realtime);
            end
    endtask

    // ------------------------------------------------------------ stimulus
    // The reset is asserted with the clock stopped, so the outputs must be
    // set by the asynchronous reset alone.
    initial begin
        #10 rst_n = 1'b0;
        #10 check("with rst_n low and no clock");

        clock_on = 1'b1;
        repeat (4) @(negedge clk) check("with rst_n low");
        #100 rst_n = 1'b1;

        repeat (RUN_CYCLES) begin
            @(negedge clk);
            bit_in = $urandom_range(1, 0);
            check("after rst_n rose");
        end

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
