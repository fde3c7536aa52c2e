// dwa_cosim: wrapper of dwa for ngspice's d_cosim with Icarus Verilog
// (simulation="ivlng"). d_cosim takes one input and one output vector:
//   din = {rst_n, lclk, c[3:0]}      (din[5] = rst_n ... din[0] = c[0])
//   dq  = {sel[3:0], dout[2:0]}      (dq[6]  = sel[3] ... dq[0]  = dout[0])
// The wrapper watches its outputs: once rst_n has been asserted and released,
// any X or Z on sel or dout prints a line starting "ERROR: dwa_cosim:".
// Precision 1 ns: the Icarus shim of d_cosim cannot go back in time, and
// reports any analog step rejected more than one tick after the logic moved
// on; the logic's timing budget (4 ns with its bridges) needs no finer tick.
`timescale 1ns / 1ns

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

    // Re-drive. ngspice evaluates d_cosim at trial time points; when it then
    // rejects an analog step, an output event of the logic can be lost on the
    // ngspice side while Icarus, which cannot go back, holds the new value
    // and never sends it again (seen: a select bit stuck for 23 cycles, and
    // selections that disagreed with DOUT). So the wrapper sends each new
    // value once more: 1 ns after any input change, sel shows its
    // complement for 1 ns and then its true value again; 1 ns after each
    // rising lclk, dout does the same. sel is used only from phi2dac on,
    // which comes 7 ns or more after the decision at every corner, and DOUT is valid
    // from 2 ns after lclk. The RTL (dwa) is untouched.
    logic redrive_sel = 1'b0, redrive_dout = 1'b0;
    always @(din) begin
        #1 redrive_sel = 1'b1;
        #1 redrive_sel = 1'b0;
    end
    always @(posedge lclk) begin
        #1 redrive_dout = 1'b1;
        #1 redrive_dout = 1'b0;
    end

    assign dq = {sel ^ {4{redrive_sel}}, dout ^ {3{redrive_dout}}};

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
