// The ideal path's word D': the host word D through the same two rising-edge registers as the
// encoder's and the latches' falling edge, so that the ideal path takes each word when the array
// does. One module for the benches' digital (pacel_cosim.v, run in ngspice through
// d_cosim) and the model bench (model/pacel_model_tb.sv). Resets to mid-scale; each bench holds
// its reset low over the first clock edges.
// No timescale of its own: it has no delays and takes the one of the file compiled before it.
module pacel_ideal_word (
    input  wire       clk,
    input  wire       rst_n,
    input  wire [5:0] d,
    output reg  [5:0] dp
);
    reg [5:0] dq1, dq2;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin dq1 <= 6'd32; dq2 <= 6'd32; end
        else        begin dq1 <= d;     dq2 <= dq1;   end
    always @(negedge clk or negedge rst_n)
        if (!rst_n) dp <= 6'd32;
        else        dp <= dq2;
endmodule
