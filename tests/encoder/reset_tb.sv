// Reset and power-down test of pacel_encoder: every output bit must be 0 or 1 from the first reset on,
// and so must the state that the outputs come from: the loop state s_q, both DWA pointers, the
// power-down synchroniser's two flops, and the input register d_q whenever the word was driven at
// the last rising edge (it takes the undriven word by design while the host lets it float in
// power-down). Icarus takes the else branch of `if (x)`, so an unknown loop state can leave the
// outputs known and wrong: the state is checked itself.
`timescale 1ns/1ps

module reset_tb;
    localparam real HALF = 7.8125;   // 64 MHz

    logic        clk = 1'b0;
    logic        clk_on = 1'b0;
    logic        rst_n;
    logic        pd;
    logic [5:0]  d;
    logic [10:0] e1, e2;

    int unknown_bits = 0;
    int unknown_state = 0;
    bit d_known_at_edge = 1'b0;     // the word was 0s and 1s at the last rising edge
    int seed = 20261222;
    int samples = 0;
    string phase = "power-up";

    pacel_encoder dut (.clk(clk), .rst_n(rst_n), .pd(pd), .d(d), .e1(e1), .e2(e2));

    always begin
        #HALF;
        if (clk_on) clk = ~clk;
    end

    // Bit by bit: Icarus has returned 1 from $isunknown of a concatenation of two known vectors.
    task automatic check();
        int bad = 0;
        for (int i = 0; i < 11; i++) begin
            if (e1[i] !== 1'b0 && e1[i] !== 1'b1) bad++;
            if (e2[i] !== 1'b0 && e2[i] !== 1'b1) bad++;
        end
        samples++;
        if (bad != 0 && unknown_bits < 200)
            $display("%t, %s: %0d unknown bits, e1 %b e2 %b", $realtime, phase, bad, e1, e2);
        unknown_bits += bad;
        check_state();
    endtask

    function automatic int unknown_in(logic [7:0] v, int width);
        int n = 0;
        for (int i = 0; i < width; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) n++;
        return n;
    endfunction

    task automatic check_state();
        int bad;
        bad = unknown_in(8'(dut.s_q), 5) + unknown_in(8'(dut.pa_q), 4) + unknown_in(8'(dut.pb_q), 4)
            + unknown_in(8'(dut.pd_meta), 1) + unknown_in(8'(dut.pd_sync), 1);
        if (d_known_at_edge || rst_n === 1'b0) bad += unknown_in(8'(dut.d_q), 6);
        if (bad != 0 && unknown_state < 200)
            $display("%t, %s: %0d unknown state bits, s_q %b pa_q %b pb_q %b pd_meta %b pd_sync %b d_q %b",
                     $realtime, phase, bad, dut.s_q, dut.pa_q, dut.pb_q, dut.pd_meta, dut.pd_sync, dut.d_q);
        unknown_state += bad;
    endtask

    always @(posedge clk) d_known_at_edge = (^d !== 1'bx);

    task automatic clocks(int n, bit random_word);
        repeat (n) begin
            @(negedge clk);
            check();
            if (random_word) d = 6'($random(seed));
        end
    endtask

    // stopped clock: check at every half period that would have passed
    task automatic idle(int halves);
        repeat (halves) begin
            #HALF;
            check();
        end
    endtask

    // every change of an output after the first reset is checked too
    bit armed = 1'b0;
    always @(e1 or e2) if (armed) #0 check();

    initial begin
        $timeformat(-9, 3, " ns", 0);

        // power-up: pins not yet driven, clock stopped, reset asserted
        rst_n = 1'bx;
        pd    = 1'bx;
        d     = 6'bx;
        #3;
        rst_n = 1'b0;
        #1;
        armed = 1'b1;
        check();
        idle(4);

        phase = "reset held, clock starts, pd and d undriven";
        clk_on = 1'b1;
        clocks(4, 0);

        phase = "reset released into power-down, d undriven";
        pd = 1'b1;
        @(negedge clk) #2 rst_n = 1'b1;
        clocks(10, 0);

        phase = "power-down released, words";
        d = 6'd32;
        #3 pd = 1'b0;
        clocks(200, 1);

        // The two-flop synchroniser plays the host's words for two more clocks, so the word stays
        // driven until pd_sync has taken power-down; after that it may float.
        phase = "power-down asserted between edges, held, d undriven after the synchroniser";
        @(posedge clk) #4.1 pd = 1'b1;
        clocks(3, 1);
        d = 6'bx;
        clocks(50, 0);

        phase = "power-down, clock stopped";
        @(negedge clk) clk_on = 1'b0;
        idle(40);
        d = 6'd5;
        idle(4);
        d = 6'bx;
        idle(4);

        phase = "power-down, clock restarts";
        clk_on = 1'b1;
        clocks(8, 0);

        phase = "power-down released with the clock stopped";
        @(negedge clk) clk_on = 1'b0;
        d = 6'd63;
        #5 pd = 1'b0;
        idle(10);
        clk_on = 1'b1;
        clocks(100, 1);

        phase = "power-down pulse shorter than a clock";
        @(posedge clk) #2 pd = 1'b1;
        #6 pd = 1'b0;
        clocks(20, 1);

        phase = "power-down pulse across one edge";
        @(negedge clk) #1 pd = 1'b1;
        @(negedge clk) #1 pd = 1'b0;
        clocks(20, 1);

        phase = "reset asserted mid-stream, clock running";
        @(posedge clk) #3.3 rst_n = 1'b0;
        clocks(3, 1);
        @(posedge clk) #5.1 rst_n = 1'b1;
        clocks(100, 1);

        phase = "reset asserted with the clock stopped, released with it running";
        @(negedge clk) clk_on = 1'b0;
        #2 rst_n = 1'b0;
        idle(6);
        clk_on = 1'b1;
        clocks(2, 1);
        #1 rst_n = 1'b1;
        clocks(50, 1);

        phase = "reset and power-down together";
        rst_n = 1'b0;
        pd = 1'b1;
        clocks(3, 0);
        rst_n = 1'b1;
        clocks(10, 0);
        pd = 1'b0;
        d = 6'd0;
        clocks(40, 1);

        $display("reset test done: %0d samples of e1 and e2", samples);
        $display("unknown_outputs = %0d", unknown_bits);
        $display("unknown_state_bits = %0d", unknown_state);
        $finish;
    end

    // a test that hangs must not pass
    initial begin
        #200us;
        $fatal(1, "reset test did not finish");
    end
endmodule
