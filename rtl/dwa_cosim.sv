// dwa_cosim: wrapper of dwa for ngspice's d_cosim with Icarus Verilog
// (simulation="ivlng"). d_cosim takes one input and one output vector:
//   din = {rst_n, lclk, c[3:0]}      (din[5] = rst_n ... din[0] = c[0])
//   dq  = {sel[3:0], dout[2:0]}      (dq[6]  = sel[3] ... dq[0]  = dout[0])
// The wrapper watches its outputs: once rst_n has been asserted and released,
// any X or Z on sel or dout prints a line starting "ERROR: dwa_cosim:".
`timescale 1ns / 1ps

module dwa_cosim (
    input  wire [5:0] din,
    output wire [6:0] dq
);
    wire       rst_n = din[5];
    wire       lclk  = din[4];
    wire [3:0] c     = din[3:0];
    logic [3:0] sel;
    logic [2:0] dout;

    dwa u_dwa (
        .lclk (lclk),
        .rst_n(rst_n),
        .c    (c),
        .sel  (sel),
        .dout (dout)
    );

    assign dq = {sel, dout};

    // Unknown-output watch, armed by the first reset and active while
    // rst_n is high after it.
    logic seen_reset = 1'b0;
    always @(rst_n) if (rst_n === 1'b0) seen_reset = 1'b1;

    always @(dq or rst_n) begin
        #0;
        if (seen_reset && rst_n === 1'b1 && $isunknown(dq))
            $display("ERROR: dwa_cosim: unknown output sel=%b dout=%b at %0.3f ns",
                     sel, dout, $realtime);
    end
endmodule
