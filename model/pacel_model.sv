// PACEL real-number model: the encoder RTL itself drives a model of the latches, the 22 elements
// and the current-to-voltage stage. Each element has its own current and its own delay and time
// constant switching to P and switching to N, taken from the circuit's block runs. In the I-V stage
// the op-amp is an integrator at its GBW with finite DC gain, slew limit and output range, behind
// an output resistance, around R_f || C_f; it is integrated in sub-steps of the clock. Noise comes
// in as two samples a clock: 'noise', the output noise that does not follow the code (the I-V
// stage's, each cell's own, the bleed sources'), added at the output, and 'gain', the bias chain's
// relative current noise shared by every element, which scales each element's current by
// (1 + gain) for that clock, so its share of the output follows the code.
`timescale 1ns/1ps

package pacel_model_pkg;
    localparam int ELEMENTS = 22;          // 0..10 segment A, 11..21 segment B
    localparam int SUBSTEPS = 64;          // I-V stage steps a clock period

    typedef struct {
        real current[ELEMENTS];            // A, one element's current (A)
        real delay_p[ELEMENTS];            // s, from the clock's falling edge, switching to P
        real tau_p[ELEMENTS];              // s
        real delay_n[ELEMENTS];            // s, switching to N
        real tau_n[ELEMENTS];              // s
        real r_f;                          // Ohm, each side
        real c_f;                          // F, each side
        real a0;                           // op-amp DC gain (V/V)
        real gbw;                          // Hz
        real slew;                         // V/s at each output
        real r_out;                        // Ohm, op-amp output resistance at high frequency
        real vout_max;                     // V, differential output range (+-)
        real tclk;                         // s
    } params_t;

    // Parameter file: one "name value" pair a line, per-element names with their index
    // (current_3, delay_p_14, ...); every parameter must be present exactly once.
    function automatic params_t read_params(string path);
        params_t p;
        int fd, n, found, index;
        string key, base;
        real value;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "pacel_model: cannot open %s", path);
        found = 0;
        while (!$feof(fd)) begin
            n = $fscanf(fd, "%s %f\n", key, value);
            if (n != 2) begin
                if ($feof(fd) && n <= 0) break;
                $fatal(1, "pacel_model: unreadable line in %s", path);
            end
            found++;
            index = -1;
            base = key;
            for (int c = key.len() - 1; c > 0; c--)
                if (key[c] == "_") begin
                    string tail;
                    bit digits;
                    tail = key.substr(c + 1, key.len() - 1);
                    digits = tail.len() > 0;
                    for (int j = 0; j < tail.len(); j++)
                        if (tail[j] < "0" || tail[j] > "9") digits = 1'b0;
                    if (digits) begin
                        index = tail.atoi();
                        base = key.substr(0, c - 1);
                    end
                    break;
                end
            if (index >= ELEMENTS) $fatal(1, "pacel_model: element index out of range in %s", key);
            if (index >= 0) begin
                case (base)
                    "current": p.current[index] = value;
                    "delay_p": p.delay_p[index] = value;
                    "tau_p":   p.tau_p[index] = value;
                    "delay_n": p.delay_n[index] = value;
                    "tau_n":   p.tau_n[index] = value;
                    default:   $fatal(1, "pacel_model: unknown parameter %s", key);
                endcase
            end else begin
                case (key)
                    "r_f":      p.r_f = value;
                    "c_f":      p.c_f = value;
                    "a0":       p.a0 = value;
                    "gbw":      p.gbw = value;
                    "slew":     p.slew = value;
                    "r_out":    p.r_out = value;
                    "vout_max": p.vout_max = value;
                    "tclk":     p.tclk = value;
                    default:    $fatal(1, "pacel_model: unknown parameter %s", key);
                endcase
            end
        end
        $fclose(fd);
        if (found != 5 * ELEMENTS + 8) $fatal(1, "pacel_model: %0d parameters in %s, expected %0d", found, path, 5 * ELEMENTS + 8);
        return p;
    endfunction

    // Charge of a unit step that starts at 'delay' with time constant 'tau', from 0 to t:
    // the integral of 1 - exp(-(t' - delay)/tau) over t' in [delay, t].
    function automatic real step_area(real t, real delay, real tau);
        real x;
        x = t - delay;
        if (x <= 0.0) return 0.0;
        return x - tau * (1.0 - $exp(-x / tau));
    endfunction
endpackage

// The analog core: latches, elements and the I-V stage. e1/e2 are taken at the falling edge of
// clk; the period that follows is computed at that edge, and vout is the differential output at
// the next rising edge (half a period later), plus the noise sample of that clock. Every element's
// current in the period is p.current[k] * (1 + gain), gain taken at the falling edge.
module pacel_model_core
    import pacel_model_pkg::*;
(
    input  logic        clk,
    input  logic [10:0] e1,
    input  logic [10:0] e2,
    input  real         noise,
    input  real         gain,
    output real         vout
);
    params_t p;
    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "pacel_model: no +params=FILE");
        p = read_params(path);
    end

    real state[ELEMENTS];                  // +1 on P, -1 on N
    real v_cap = 0.0;                      // R_f || C_f voltage, half circuit
    real v_int = 0.0;                      // op-amp's integrator, before its output resistance
    real v_mid = 0.0;
    bit  started = 1'b0;

    always @(negedge clk) begin
        real next[ELEMENTS];
        real h, a, b, i_half, v_sum, dv, delay, tau, w, g;

        for (int k = 0; k < ELEMENTS; k++)
            next[k] = (k < 11 ? e1[k] : e2[k - 11]) ? 1.0 : -1.0;
        // the first pattern starts from its settled output, as from the circuit's operating point
        if (!started) begin
            state = next;
            i_half = 0.0;
            for (int k = 0; k < ELEMENTS; k++) i_half += 0.5 * state[k] * p.current[k];
            v_cap = i_half * p.r_f;
            v_int = v_cap * p.a0 / (1.0 + p.a0) + p.r_out * i_half;
            started = 1'b1;
        end

        g = 1.0 + gain;                    // the shared bias noise scales every element's current
        h = p.tclk / SUBSTEPS;
        w = 6.283185307179586 * p.gbw;
        for (int s = 0; s < SUBSTEPS; s++) begin
            a = s * h;
            b = a + h;

            // element currents: the old level plus each switching element's step, averaged over [a, b)
            i_half = 0.0;
            for (int k = 0; k < ELEMENTS; k++) begin
                i_half += state[k] * p.current[k] * g;
                if (next[k] != state[k]) begin
                    delay = next[k] > 0.0 ? p.delay_p[k] : p.delay_n[k];
                    tau   = next[k] > 0.0 ? p.tau_p[k]   : p.tau_n[k];
                    i_half += (next[k] - state[k]) * p.current[k] * g
                              * (step_area(b, delay, tau) - step_area(a, delay, tau)) / h;
                end
            end
            i_half *= 0.5;                 // I_P - I_N into one side's half circuit

            // R_f || C_f carries the signal current: C_f dv/dt = i - v/R_f
            v_cap += h * (i_half - v_cap / p.r_f) / p.c_f;

            // op-amp: integrates its input at GBW (gain a0 at DC), slew-limited; the current into
            // the feedback network drops across its output resistance
            v_sum = v_int - p.r_out * i_half - v_cap;
            dv = -w * h * (v_sum + v_int / p.a0);
            if (dv >  p.slew * h) dv =  p.slew * h;
            if (dv < -p.slew * h) dv = -p.slew * h;
            v_int += dv;
            if (v_int >  0.5 * p.vout_max) v_int =  0.5 * p.vout_max;
            if (v_int < -0.5 * p.vout_max) v_int = -0.5 * p.vout_max;

            if (s == SUBSTEPS / 2 - 1) v_mid = 2.0 * (v_int - p.r_out * i_half);
        end
        state = next;
        vout = v_mid + noise;
    end
endmodule

// The macro: the product's encoder and the analog core.
module pacel_model
    import pacel_model_pkg::*;
(
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic [5:0] d,
    input  real        noise,
    input  real        gain,
    output real        vout
);
    logic [10:0] e1, e2;
    pacel_encoder u_enc (.clk(clk), .rst_n(rst_n), .pd(pd), .d(d), .e1(e1), .e2(e2));
    pacel_model_core u_core (.clk(clk), .e1(e1), .e2(e2), .noise(noise), .gain(gain), .vout(vout));
endmodule
