// dwa: data-weighted averaging selector for the 4-unit feedback DAC of
// ullshaper, with the 5-level output code.
//
//   n        = popcount(c)            (bubble-proof: counts, not position)
//   sel[i]   = 1 for i = ptr .. ptr+n-1 (mod 4), combinational in c and ptr
//   lclk  ^  : ptr <= (ptr + n) mod 4, dout <= n
//
// Reset: rst_n low resets at once (asynchronous assert); the release is
// synchronised to lclk by two flops, so the first pointer move uses a
// comparator decision made after the release. While the internal reset is
// held, ptr = 0, dout = 2 and sel = 4'b0011 (code 2) whatever c is, so an
// unknown comparator state cannot reach sel or dout.
`timescale 1ns / 1ns

module dwa (
    input  logic       lclk,
    input  logic       rst_n,
    input  logic [3:0] c,
    output logic [3:0] sel,
    output logic [2:0] dout
);
    localparam logic [2:0] CODE_MID = 3'd2;

    // Reset synchroniser: asynchronous assert, release on the second lclk.
    logic rst_meta_n, rst_sync_n;
    always_ff @(posedge lclk or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta_n <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            rst_meta_n <= 1'b1;
            rst_sync_n <= rst_meta_n;
        end
    end

    // Number of comparators high: 0..4.
    logic [2:0] n;
    assign n = {2'b00, c[0]} + {2'b00, c[1]} + {2'b00, c[2]} + {2'b00, c[3]};

    // Pointer to the first unit of the next selection.
    logic [1:0] ptr;

    // Thermometer of n units, rotated left by ptr (wraps mod 4).
    logic [3:0] therm;
    logic [7:0] therm_x2;
    logic [3:0] rot;
    always_comb begin
        case (n)
            3'd0:    therm = 4'b0000;
            3'd1:    therm = 4'b0001;
            3'd2:    therm = 4'b0011;
            3'd3:    therm = 4'b0111;
            default: therm = 4'b1111;
        endcase
    end
    assign therm_x2 = {therm, therm} << ptr;
    assign rot      = therm_x2[7:4];

    assign sel = rst_sync_n ? rot : 4'b0011;

    always_ff @(posedge lclk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            ptr  <= 2'd0;
            dout <= CODE_MID;
        end else begin
            ptr  <= ptr + n[1:0];  // mod 4: n = 4 leaves the pointer in place
            dout <= n;
        end
    end
endmodule
