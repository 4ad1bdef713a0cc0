// Bench-side comparison encoder: the plain split of the word between the segments (segment B takes
// floor(y/6), segment A the rest, 0..5), with the same registers, data-weighted averaging and
// mid-scale reset as the product's encoder, but no shaping of the segment mismatch.
module pacel_split_plain (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [5:0]  d,
    output logic [10:0] e1,
    output logic [10:0] e2
);
    logic [5:0] d_q;
    logic [3:0] pa_q, pb_q;
    logic [6:0] y;
    logic [3:0] v1, v2;

    always_comb begin
        y  = {1'b0, d_q} + 7'd7;
        v2 = 4'(y / 7'd6);
        v1 = 4'(y - 7'(v2) * 7'd6);
    end

    function automatic logic [10:0] dwa_mask(input logic [3:0] v, input logic [3:0] p);
        logic [21:0] run;
        run = {11'b0, 11'((12'd1 << v) - 12'd1)} << p;
        return run[10:0] | run[21:11];
    endfunction

    function automatic logic [3:0] wrap11(input logic [4:0] x);
        return (x >= 5'd11) ? 4'(x - 5'd11) : x[3:0];
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            d_q  <= 6'd32;
            pa_q <= 4'd0;
            pb_q <= 4'd0;
            e1   <= 11'b000_0000_0111;
            e2   <= 11'b000_0011_1111;
        end else begin
            d_q  <= d;
            pa_q <= wrap11({1'b0, pa_q} + {1'b0, v1});
            pb_q <= wrap11({1'b0, pb_q} + {1'b0, v2});
            e1   <= dwa_mask(v1, pa_q);
            e2   <= dwa_mask(v2, pb_q);
        end
    end
endmodule
