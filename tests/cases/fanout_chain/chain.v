// Six sg13g2_inv_1 in a chain, each inner net also driving the A inputs of six sg13g2_nand2_2.
module fanout_chain (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4, n5;
  wire [29:0] dangling;

  sg13g2_inv_1 stage_1 (.A(in), .Y(n1));
  sg13g2_inv_1 stage_2 (.A(n1), .Y(n2));
  sg13g2_inv_1 stage_3 (.A(n2), .Y(n3));
  sg13g2_inv_1 stage_4 (.A(n3), .Y(n4));
  sg13g2_inv_1 stage_5 (.A(n4), .Y(n5));
  sg13g2_inv_1 stage_6 (.A(n5), .Y(out));

  sg13g2_nand2_2 receiver_1_1 (.A(n1), .B(1'b1), .Y(dangling[0]));
  sg13g2_nand2_2 receiver_1_2 (.A(n1), .B(1'b1), .Y(dangling[1]));
  sg13g2_nand2_2 receiver_1_3 (.A(n1), .B(1'b1), .Y(dangling[2]));
  sg13g2_nand2_2 receiver_1_4 (.A(n1), .B(1'b1), .Y(dangling[3]));
  sg13g2_nand2_2 receiver_1_5 (.A(n1), .B(1'b1), .Y(dangling[4]));
  sg13g2_nand2_2 receiver_1_6 (.A(n1), .B(1'b1), .Y(dangling[5]));

  sg13g2_nand2_2 receiver_2_1 (.A(n2), .B(1'b1), .Y(dangling[6]));
  sg13g2_nand2_2 receiver_2_2 (.A(n2), .B(1'b1), .Y(dangling[7]));
  sg13g2_nand2_2 receiver_2_3 (.A(n2), .B(1'b1), .Y(dangling[8]));
  sg13g2_nand2_2 receiver_2_4 (.A(n2), .B(1'b1), .Y(dangling[9]));
  sg13g2_nand2_2 receiver_2_5 (.A(n2), .B(1'b1), .Y(dangling[10]));
  sg13g2_nand2_2 receiver_2_6 (.A(n2), .B(1'b1), .Y(dangling[11]));

  sg13g2_nand2_2 receiver_3_1 (.A(n3), .B(1'b1), .Y(dangling[12]));
  sg13g2_nand2_2 receiver_3_2 (.A(n3), .B(1'b1), .Y(dangling[13]));
  sg13g2_nand2_2 receiver_3_3 (.A(n3), .B(1'b1), .Y(dangling[14]));
  sg13g2_nand2_2 receiver_3_4 (.A(n3), .B(1'b1), .Y(dangling[15]));
  sg13g2_nand2_2 receiver_3_5 (.A(n3), .B(1'b1), .Y(dangling[16]));
  sg13g2_nand2_2 receiver_3_6 (.A(n3), .B(1'b1), .Y(dangling[17]));

  sg13g2_nand2_2 receiver_4_1 (.A(n4), .B(1'b1), .Y(dangling[18]));
  sg13g2_nand2_2 receiver_4_2 (.A(n4), .B(1'b1), .Y(dangling[19]));
  sg13g2_nand2_2 receiver_4_3 (.A(n4), .B(1'b1), .Y(dangling[20]));
  sg13g2_nand2_2 receiver_4_4 (.A(n4), .B(1'b1), .Y(dangling[21]));
  sg13g2_nand2_2 receiver_4_5 (.A(n4), .B(1'b1), .Y(dangling[22]));
  sg13g2_nand2_2 receiver_4_6 (.A(n4), .B(1'b1), .Y(dangling[23]));

  sg13g2_nand2_2 receiver_5_1 (.A(n5), .B(1'b1), .Y(dangling[24]));
  sg13g2_nand2_2 receiver_5_2 (.A(n5), .B(1'b1), .Y(dangling[25]));
  sg13g2_nand2_2 receiver_5_3 (.A(n5), .B(1'b1), .Y(dangling[26]));
  sg13g2_nand2_2 receiver_5_4 (.A(n5), .B(1'b1), .Y(dangling[27]));
  sg13g2_nand2_2 receiver_5_5 (.A(n5), .B(1'b1), .Y(dangling[28]));
  sg13g2_nand2_2 receiver_5_6 (.A(n5), .B(1'b1), .Y(dangling[29]));
endmodule
