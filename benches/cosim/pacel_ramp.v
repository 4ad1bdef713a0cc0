// Bench-side digital for the model comparison (model_vs_tr), run inside ngspice through d_cosim
// (Verilator): a ramp of the host word and the PACEL encoder, with the ideal path's word D' as in
// pacel_cosim.v. The model bench (model/pacel_model_tb.sv) plays the same ramp.
//   in  = {mode[1:0], pd, rst_n, clk}  (mode unused: the same instance line as pacel_cosim)
//   out = {dp[5:0], e2[10:0], e1[10:0]}
// D = 32 for 40 clocks after reset, then 0, 1, ... 63, 63, 62, ... 0 (128 clocks), then 32.
`timescale 1ns/1ps
module pacel_ramp (
    input  wire [4:0]  in,
    output wire [27:0] out
);
    wire clk   = in[0];
    wire rst_n = in[1];
    wire pd    = in[2];
    wire [1:0] unused_mode = in[4:3];

    localparam integer RAMP_START = 40;

    integer n;
    reg [5:0] d;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            n <= 0; d <= 6'd32;
        end else begin
            n <= (n < 1000000) ? n + 1 : n;
            if (n < RAMP_START || n >= RAMP_START + 128) d <= 6'd32;
            else if (n < RAMP_START + 64)                 d <= 6'(n - RAMP_START);
            else                                           d <= 6'(RAMP_START + 127 - n);
        end
    end

    wire [10:0] e1, e2;
    pacel_encoder u_enc (.clk(clk), .rst_n(rst_n), .pd(pd), .d(d), .e1(e1), .e2(e2));

    wire [5:0] dp;
    pacel_ideal_word u_word (.clk(clk), .rst_n(rst_n), .d(d), .dp(dp));

    assign out = {dp, e2, e1};
    wire unused = &{1'b0, unused_mode};
endmodule
