// skb_decpff_1: behavioural model for the Liberty probe, Q takes D on both clock edges
`timescale 1ns/1ps
`celldefine
module skb_decpff_1 (D, CLK, Q);
  input D;
  input CLK;
  output reg Q;

  always @(posedge CLK or negedge CLK)
    Q <= D;

  // skb_decpff_1.lib at its fastest slews and lightest load
  specify
    (posedge CLK => (Q +: D)) = (0.113, 0.040);
    (negedge CLK => (Q +: D)) = (0.151, 0.082);
    $setuphold(posedge CLK, D, 0.054, 0.105);
    $setuphold(negedge CLK, D, 0.005, 0.161);
  endspecify
endmodule
`endcelldefine
