// ============================================================
// model_tb.sv -- runs the model loop with dsm_ctrl
// ============================================================

`timescale 1ns / 1ps

module model_tb;

    localparam real PERIOD_NS = 488.28125;
    localparam real PI        = 3.14159265358979;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic dout, valid, rst, bit_out;
    real  u = 0.0;
    real  x1, x2;

    real    amplitude, tone_hz, dc, release_ns;
    integer cycles, trace, count;
    string  trace_path;

    dsm_ctrl  ctrl  (.clk(clk), .rst_n(rst_n), .bit_in(bit_out), .dout(dout), .valid(valid), .rst(rst));
    dsm_model model (.clk(clk), .rst(rst), .u(u), .bit_out(bit_out), .x1(x1), .x2(x2));

    // ------------------------------------------------------------ settings
    initial begin
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "model_tb: no +cycles=N");
        if (!$value$plusargs("trace=%s", trace_path)) $fatal(1, "model_tb: no +trace=FILE");
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
        if (!$value$plusargs("tone_hz=%f", tone_hz)) tone_hz = 0.0;
        if (!$value$plusargs("dc=%f", dc)) dc = 0.0;
        if (!$value$plusargs("release_ns=%f", release_ns)) release_ns = 600.5;
        trace = $fopen(trace_path, "w");
        if (trace == 0) $fatal(1, "model_tb: cannot write %s", trace_path);
    end

    // ------------------------------------------------------------ clock and reset
    // as the transistor benches: first rise at 10 ns, rst_n released at 600 ns
    initial begin
        #10;
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2.0);
            clk = 1'b0;
            #(PERIOD_NS / 2.0);
        end
    end

    initial begin
        #(release_ns);
        rst_n = 1'b1;
    end

    // ------------------------------------------------------------ input and trace
    // At each clk rise the states are those that the next fall decides on, as the
    // circuit's x1 and x2 at the p1 fall, and the bit is the previous fall's. u is
    // the input at the next fall, where the circuit's bottom plates sample it.
    initial count = 0;

    always @(posedge clk) begin
        u = dc + amplitude * $sin(2.0 * PI * tone_hz * ($realtime + PERIOD_NS / 2.0) * 1e-9);
        $fwrite(trace, "%0d %.9e %.9e %.9e %0d %0d %0d\n", count, u, x1, x2, bit_out, dout, rst);
        count++;
        if (count > cycles) begin
            $fclose(trace);
            $finish;
        end
    end

endmodule
