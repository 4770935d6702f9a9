// ============================================================
// logic_bench.sv -- dsm_ctrl around the real-number model
// ============================================================

`timescale 1ns / 1fs

module logic_bench;

    localparam real PERIOD        = 488.28125;
    localparam real PI            = 3.14159265358979;
    localparam real AMPLITUDE     = 0.5;
    localparam real FREQUENCY     = 1.0e3;
    localparam int  RESET_CYCLES  = 8;
    localparam int  VALID_CYCLES  = 32;
    localparam int  FIRST_RUN     = 2048;
    localparam int  SECOND_RUN    = 2048;

    logic clk = 1'b0;
    logic rst_n;
    logic bit_model, dout, valid, rst;
    real  u = 0.0;
    real  x1, x2;

    dsm_model model (
        .clk     (clk),
        .rst     (rst),
        .u       (u),
        .bit_out (bit_model),
        .x1      (x1),
        .x2      (x2)
    );

    dsm_ctrl dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .bit_in (bit_model),
        .dout   (dout),
        .valid  (valid),
        .rst    (rst)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------ input sine
    always @(posedge clk) u = AMPLITUDE * $sin(2.0 * PI * FREQUENCY * $realtime * 1e-9);

    // ------------------------------------------------------------ failures
    int failures = 0;

    task automatic fail(string message);
        failures++;
        $display("FAIL %0.1f ns: %s", $realtime, message);
    endtask

    // ------------------------------------------------------------ reset sequence
    // Checked just after every clk edge and just after rst_n falls.
    task automatic check_in_reset();
        if (rst !== 1'b1 || valid !== 1'b0)
            fail($sformatf("rst = %b, valid = %b while rst_n is low", rst, valid));
    endtask

    always @(negedge rst_n) #1 check_in_reset();
    always @(clk) #1 if (rst_n === 1'b0) check_in_reset();

    // ------------------------------------------------------------ start-up timing
    // Edge n is the nth clk rise after rst_n rises. rst must be low from edge
    // RESET_CYCLES and valid high from edge RESET_CYCLES + VALID_CYCLES.
    int edges = 0;

    always @(posedge clk) begin
        if (rst_n !== 1'b1)
            edges = 0;
        else begin
            edges++;
            #1;
            if (rst !== (edges < RESET_CYCLES))
                fail($sformatf("rst = %b at edge %0d after reset", rst, edges));
            if (valid !== (edges >= RESET_CYCLES + VALID_CYCLES))
                fail($sformatf("valid = %b at edge %0d after reset", valid, edges));
        end
    end

    // ------------------------------------------------------------ bitstream
    // dout must carry the model's decision of the previous clk fall from
    // every clk rise with rst_n high.
    logic expected;
    logic armed = 1'b0;
    int   ones = 0;
    int   zeros = 0;

    always @(posedge clk) begin
        armed    = rst_n === 1'b1;
        expected = bit_model;
        #1;
        if (armed) begin
            if (dout !== expected)
                fail($sformatf("dout = %b, model bit %b", dout, expected));
            if (valid === 1'b1) begin
                ones  += dout === 1'b1;
                zeros += dout === 1'b0;
            end
        end
    end

    // ------------------------------------------------------------ stimulus
    // Both releases and the mid-run assertion fall between clk edges.
    initial begin
        rst_n = 1'b0;
        repeat (4) @(posedge clk);
        #100 rst_n = 1'b1;

        repeat (FIRST_RUN) @(posedge clk);
        #100 rst_n = 1'b0;
        repeat (5) @(posedge clk);
        #100 rst_n = 1'b1;

        repeat (SECOND_RUN) @(posedge clk);
        #2;

        // An idle or stuck model would match a stuck dout.
        if (ones < 100 || zeros < 100)
            fail($sformatf("bitstream barely toggles: %0d ones, %0d zeros", ones, zeros));

        $display("cycles with valid high: %0d ones, %0d zeros", ones, zeros);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
