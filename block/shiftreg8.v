// 8-bit dual-edge shift register, structural
module shiftreg8 (CLK, SI, EN, Q, VDD, VSS, VPW, VNW);
  input CLK;
  input SI;
  input EN;
  output [7:0] Q;
  inout VDD;
  inout VSS;
  inout VPW;
  inout VNW;

  wire gated_n;
  wire d0;

  // serial input, gated by EN
  skb_nand2_1 gate_nand (.A(SI), .B(EN), .Y(gated_n));
  skb_inv_1 gate_inv (.A(gated_n), .Y(d0));

  skb_decpff_1 stage0 (.D(d0), .CLK(CLK), .Q(Q[0]));
  skb_decpff_1 stage1 (.D(Q[0]), .CLK(CLK), .Q(Q[1]));
  skb_decpff_1 stage2 (.D(Q[1]), .CLK(CLK), .Q(Q[2]));
  skb_decpff_1 stage3 (.D(Q[2]), .CLK(CLK), .Q(Q[3]));
  skb_decpff_1 stage4 (.D(Q[3]), .CLK(CLK), .Q(Q[4]));
  skb_decpff_1 stage5 (.D(Q[4]), .CLK(CLK), .Q(Q[5]));
  skb_decpff_1 stage6 (.D(Q[5]), .CLK(CLK), .Q(Q[6]));
  skb_decpff_1 stage7 (.D(Q[6]), .CLK(CLK), .Q(Q[7]));
endmodule
