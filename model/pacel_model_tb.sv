// Model bench: the host's second-order modulator plays a sine (or the ramp that the transistor
// comparison plays) into the model with the product's encoder, and the same words into a second
// core behind the plain split. One line a rising clock edge: edge, D' (D through the encoder's two
// rising-edge registers and the latches' falling edge), output with the shaped split, output with
// the plain split (V, differential).
//   +params=FILE +out=FILE +mode=sine|ramp|codes [+noise=FILE] [+gain=FILE] +clocks=N
//   [+bin=K +points=N +amp=X]
// noise: one output noise sample (V) a line; gain: one relative current noise sample a line (the
// bias chain's, shared by every element); one of each a clock. amp: the sine's amplitude in codes
// (the bench sets it from the run's own full scale).
// codes: after the ramp's 40 clocks at mid-scale, every code from 0 to 63 held for 64 clocks.
`timescale 1ps/1ps
module pacel_model_tb;
    localparam int FRAC = 16;
    localparam longint ONE = 64'd1 << FRAC;
    localparam int RAMP_START = 40;        // clocks at mid-scale before the ramp (pacel_cosim.v, mode 3)

    logic clk = 1'b0, rst_n = 1'b0;
    logic [5:0] d = 6'd32;
    real noise = 0.0, gain = 0.0, vout_shaped, vout_plain;
    logic [10:0] e1_plain, e2_plain;

    string mode, out_path, noise_path, gain_path;
    int clocks, bin, points, fd_out, fd_noise, fd_gain;
    real amp;
    longint n = 0, e1q = 0, e2q = 0;

    // 64 MHz; the reset lifts at 10 ns as in the transistor benches
    always #7812 clk = ~clk;
    initial #10000 rst_n = 1'b1;

    pacel_model u_shaped (.clk(clk), .rst_n(rst_n), .pd(1'b0), .d(d), .noise(noise), .gain(gain), .vout(vout_shaped));
    pacel_split_plain u_split (.clk(clk), .rst_n(rst_n), .d(d), .e1(e1_plain), .e2(e2_plain));
    pacel_model_core u_plain (.clk(clk), .e1(e1_plain), .e2(e2_plain), .noise(noise), .gain(gain), .vout(vout_plain));

    initial begin
        if (!$value$plusargs("mode=%s", mode)) $fatal(1, "no +mode");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no +out");
        if (!$value$plusargs("clocks=%d", clocks)) $fatal(1, "no +clocks");
        if (mode == "sine") begin
            if (!$value$plusargs("bin=%d", bin)) $fatal(1, "no +bin");
            if (!$value$plusargs("points=%d", points)) $fatal(1, "no +points");
            if (!$value$plusargs("amp=%f", amp)) $fatal(1, "no +amp");
            if (amp <= 0.0 || amp > 31.5) $fatal(1, "+amp=%f outside 0..31.5 codes", amp);
        end else if (mode != "ramp" && mode != "codes") $fatal(1, "unknown mode %s", mode);
        fd_noise = 0;
        if ($value$plusargs("noise=%s", noise_path)) begin
            fd_noise = $fopen(noise_path, "r");
            if (fd_noise == 0) $fatal(1, "cannot open %s", noise_path);
        end
        fd_gain = 0;
        if ($value$plusargs("gain=%s", gain_path)) begin
            fd_gain = $fopen(gain_path, "r");
            if (fd_gain == 0) $fatal(1, "cannot open %s", gain_path);
        end
        fd_out = $fopen(out_path, "w");
        if (fd_out == 0) $fatal(1, "cannot open %s", out_path);
    end

    // host: second-order error-feedback modulator, D = x + (1 - z^-1)^2 e (16 fractional bits)
    function automatic longint sine_input(longint k);
        return longint'($rtoi(amp * $sin(6.283185307179586 * bin * k / points) * ONE));
    endfunction

    function automatic logic [5:0] ramp_word(longint k);
        if (k < RAMP_START || k >= RAMP_START + 128) return 6'd32;
        if (k < RAMP_START + 64) return 6'(k - RAMP_START);
        return 6'(RAMP_START + 127 - k);
    endfunction

    // the ideal path's word: D through the same two rising-edge registers and one falling edge
    logic [5:0] dp;
    pacel_ideal_word u_word (.clk(clk), .rst_n(rst_n), .d(d), .dp(dp));

    // one noise sample a clock, taken at the rising edge for the falling edge that follows
    longint edge_count = 0;
    always @(posedge clk) begin
        longint w, q, err;
        real sample;
        $fwrite(fd_out, "%0d %0d %.9e %.9e\n", edge_count, dp, vout_shaped, vout_plain);
        edge_count <= edge_count + 1;
        if (fd_noise != 0) begin
            if ($fscanf(fd_noise, "%f\n", sample) != 1) $fatal(1, "noise file ran out at edge %0d", edge_count);
            noise <= sample;
        end
        if (fd_gain != 0) begin
            if ($fscanf(fd_gain, "%f\n", sample) != 1) $fatal(1, "gain file ran out at edge %0d", edge_count);
            gain <= sample;
        end
        if (edge_count + 1 >= clocks) begin
            $fclose(fd_out);
            $finish;
        end
        if (rst_n) begin
            if (mode == "sine") begin
                w = sine_input(n) - 2 * e1q + e2q;
                q = (w + 32 * ONE) >>> FRAC;
                if (q < 0) q = 0;
                if (q > 63) q = 63;
                err = (q * ONE - 31 * ONE - ONE / 2) - w;
                d <= 6'(q);
                e1q <= err;
                e2q <= e1q;
            end else if (mode == "codes")
                d <= (n < RAMP_START) ? 6'd32 : 6'((n - RAMP_START) / 64);
            else
                d <= ramp_word(n);
            n <= n + 1;
        end
    end
endmodule
