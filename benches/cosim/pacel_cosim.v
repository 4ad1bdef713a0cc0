// Bench-side digital for the PACEL benches, run inside ngspice through d_cosim (Verilator):
// the host's second-order delta-sigma modulator, the PACEL encoder, and the ideal path's copy of
// the word D' (D through the same two rising-edge registers as the encoder and one falling-edge
// register as the latches), for the sine bench's ideal reference.
//
// d_cosim takes one input vector and one output vector (Verilator reorders separate ports):
//   in  = {mode[1:0], pd, rst_n, clk}
//   out = {dp[5:0], e2[10:0], e1[10:0]}
// mode 0: 48 clocks at mid-scale after reset, then one period of a -1 dBFS sine at fs/128, then
//         mid-scale again (the sine bench). dBFS is taken against 1 V pp differential = 64 LSB pp.
// mode 1: D = 32 held;  mode 2: D = 63 held.
// mode 3: 40 clocks at mid-scale after reset, then the ramp 0, 1, ... 63, 63, 62, ... 0 (128 clocks),
//         then mid-scale again (model_vs_tr; the model bench, model/pacel_model_tb.sv, plays the same).
`timescale 1ns/1ps
module pacel_cosim (
    input  wire [4:0]  in,
    output wire [27:0] out
);
    wire       clk   = in[0];
    wire       rst_n = in[1];
    wire       pd    = in[2];
    wire [1:0] mode  = in[4:3];

    // ---- host: second-order error-feedback modulator, D = x + (1 - z^-1)^2 e ----
    // Fixed point: 16 fractional bits of one LSB; x is centred on zero.
    localparam integer FRAC   = 16;
    localparam integer ONE    = 1 << FRAC;
    localparam integer N_MID  = 48;       // clocks at mid-scale before the sine
    localparam integer N_SINE = 128;      // one period at fs/128
    localparam integer RAMP_START = 40;   // clocks at mid-scale before the ramp

    integer sine_tab [0:N_SINE-1];
    integer k;
    real    amp;
    initial begin
        amp = 32.0 * (10.0 ** (-1.0 / 20.0));          // -1 dBFS: 28.52 LSB
        for (k = 0; k < N_SINE; k = k + 1)
            sine_tab[k] = $rtoi(amp * $sin(6.283185307179586 * k / N_SINE) * ONE);
    end

    integer n;              // clocks since reset
    integer e1q, e2q;       // quantisation errors e[n-1], e[n-2]
    integer x, w, q, err;
    reg [5:0] d;            // host word, changes just after the rising edge

    always @(*) begin
        x = 0;
        if (n >= N_MID && n < N_MID + N_SINE) x = sine_tab[n - N_MID];
        w = x - 2 * e1q + e2q;                         // error feedback
        q = (w + 32 * ONE) >>> FRAC;                   // nearest level: floor(w + 32)
        if (q < 0)  q = 0;
        if (q > 63) q = 63;
        err = (q * ONE - 31 * ONE - ONE / 2) - w;      // level (q - 31.5) minus w
    end

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            n <= 0; e1q <= 0; e2q <= 0; d <= 6'd32;
        end else begin
            n <= (n < 1000000) ? n + 1 : n;
            case (mode)
                2'd0: begin d <= q[5:0]; e1q <= err; e2q <= e1q; end
                2'd1: d <= 6'd32;
                2'd2: d <= 6'd63;
                default:
                    if (n < RAMP_START || n >= RAMP_START + 128) d <= 6'd32;
                    else if (n < RAMP_START + 64)                 d <= 6'(n - RAMP_START);
                    else                                           d <= 6'(RAMP_START + 127 - n);
            endcase
        end
    end

    // ---- the encoder under test ----
    wire [10:0] e1, e2;
    pacel_encoder u_enc (.clk(clk), .rst_n(rst_n), .pd(pd), .d(d), .e1(e1), .e2(e2));

    // ---- ideal path's word: the same three registers (pacel_ideal_word.v) ----
    wire [5:0] dp;
    pacel_ideal_word u_word (.clk(clk), .rst_n(rst_n), .d(d), .dp(dp));

    assign out = {dp, e2, e1};
endmodule
