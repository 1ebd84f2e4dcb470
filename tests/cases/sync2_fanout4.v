// sync2 whose first flip-flop also feeds three more flip-flops, so it drives four D pins
module sync2_fanout4 (
    input  wire clk,
    input  wire rst_n,
    input  wire d,
    output wire q,
    output wire tap1,
    output wire tap2,
    output wire tap3
);
  reg meta, sync, copy1, copy2, copy3;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meta <= 1'b0;
      sync <= 1'b0;
      copy1 <= 1'b0;
      copy2 <= 1'b0;
      copy3 <= 1'b0;
    end else begin
      meta <= d;
      sync <= meta;
      copy1 <= meta;
      copy2 <= meta;
      copy3 <= meta;
    end

  assign q = sync;
  assign tap1 = copy1;
  assign tap2 = copy2;
  assign tap3 = copy3;
endmodule
