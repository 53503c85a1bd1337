// Divider slice of the four central cells
//
// Two ixo_div2_1 stages divide clk by four. The register runs on the divided clock: ixo_ovdff_1 retimes the
// serial input, four ixo_ovdffmux2_1 stages load the modulus word (load high) or shift, and one more
// ixo_ovdff_1 and two ixo_tspcdff_1 stages carry it to sout. Each divided clock leaves its divider through a
// kit buffer, which carries the generated clock in the constraints.
module ixo_slice (
    input  wire       clk,
    input  wire       load,
    input  wire       sin,
    input  wire [3:0] word,
    output wire       sout
);

  wire clk2_q, clk2, clk4_q, clk4;
  wire [3:0] stage;
  wire retimed, held, tspc0;

  // Divide the input clock
  ixo_div2_1 u_div0 (.CLK(clk),  .Q(clk2_q));
  sg13g2_buf_2 u_clk2 (.A(clk2_q), .X(clk2));
  ixo_div2_1 u_div1 (.CLK(clk2), .Q(clk4_q));
  sg13g2_buf_2 u_clk4 (.A(clk4_q), .X(clk4));

  // Retime the serial input
  ixo_ovdff_1 u_in (.CLK(clk4), .D(sin), .Q(retimed));

  // Load or shift the modulus word
  ixo_ovdffmux2_1 u_word0 (.CLK(clk4), .D0(retimed),  .D1(word[0]), .S(load), .Q(stage[0]));
  ixo_ovdffmux2_1 u_word1 (.CLK(clk4), .D0(stage[0]), .D1(word[1]), .S(load), .Q(stage[1]));
  ixo_ovdffmux2_1 u_word2 (.CLK(clk4), .D0(stage[1]), .D1(word[2]), .S(load), .Q(stage[2]));
  ixo_ovdffmux2_1 u_word3 (.CLK(clk4), .D0(stage[2]), .D1(word[3]), .S(load), .Q(stage[3]));

  // Carry the word out
  ixo_ovdff_1 u_hold (.CLK(clk4), .D(stage[3]), .Q(held));
  ixo_tspcdff_1 u_out0 (.CLK(clk4), .D(held), .Q(tspc0));
  ixo_tspcdff_1 u_out1 (.CLK(clk4), .D(tspc0), .Q(sout));

endmodule
