// Yosys dfflibmap check: a plain rising-edge flop and one with an active-low async clear.
module maptest (input wire clk, input wire rst_n, input wire a, input wire b, output reg q1, output reg q2);
  always @(posedge clk) q1 <= a;
  always @(posedge clk or negedge rst_n) if (!rst_n) q2 <= 1'b0; else q2 <= b;
endmodule
