// tb_dwa: self-checking bench of the DWA logic against the model's pointer.
//
// Each vector (16 bits, from +vectors=FILE) is one lclk period:
//   [13] c unknown (drive 4'bx), [12] rst_n, [11:8] c,
//   [7:4] sel expected before the rising edge, [2:0] dout expected after it.
// The expected values come from model/dwa.py (tests/rtl/bench.py writes them).
// Prints "vectors = N", "failures = N" (any mismatch, an unknown included) and
// "unknown = N" (checks at which sel or dout held X or Z, from the first
// reset on).
`timescale 1ns / 1ps

module tb_dwa;
    localparam real T = 390.625;
    localparam int MAX = 65536;

    logic       lclk = 1'b0;
    logic       rst_n = 1'bx;
    logic [3:0] c = 4'bxxxx;
    logic [3:0] sel;
    logic [2:0] dout;

    dwa dut (.lclk(lclk), .rst_n(rst_n), .c(c), .sel(sel), .dout(dout));

    logic [15:0] vec [0:MAX-1];
    int count, failures, unknown;
    string file;

    // One comparison: an unknown counts in unknown and, like any mismatch,
    // in failures; the first ten failures are printed.
    task automatic check(input int k, input string what,
                         input logic [3:0] got, input logic [3:0] want);
        if ($isunknown(got)) unknown++;
        if (got !== want) begin
            failures++;
            if (failures <= 10)
                $display("mismatch: vector %0d %s %b, model %b", k, what, got, want);
        end
    endtask

    initial begin
        for (int i = 0; i < MAX; i++) vec[i] = 16'hxxxx;
        if (!$value$plusargs("vectors=%s", file)) begin
            $display("ERROR: tb_dwa: no +vectors=FILE");
            $finish;
        end
        $readmemh(file, vec);
        count = 0;
        while (count < MAX && !$isunknown(vec[count])) count++;
        if (count == 0) begin
            $display("ERROR: tb_dwa: no vectors read from %s", file);
            $finish;
        end
        failures = 0;
        unknown = 0;
        for (int k = 0; k < count; k++) begin
            rst_n = vec[k][12];
            c = vec[k][13] ? 4'bxxxx : vec[k][11:8];
            #(T / 4);
            check(k, "sel", sel, vec[k][7:4]);
            #(T / 4) lclk = 1'b1;
            #(T / 4);
            check(k, "dout", {1'b0, dout}, {1'b0, vec[k][2:0]});
            #(T / 4) lclk = 1'b0;
        end
        $display("vectors = %0d", count);
        $display("failures = %0d", failures);
        $display("unknown = %0d", unknown);
        $finish;
    end
endmodule
