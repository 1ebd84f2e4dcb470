// Two-flop synchroniser with an asynchronous active-low reset
module sync2 (
    input  wire clk,
    input  wire rst_n,
    input  wire d,
    output wire q
);
  reg meta, sync;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meta <= 1'b0;
      sync <= 1'b0;
    end else begin
      meta <= d;
      sync <= meta;
    end

  assign q = sync;
endmodule
