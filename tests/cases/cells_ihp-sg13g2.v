// ihp-sg13g2 cell models

// Each model is written from the function and three_state of the cell's written Liberty at typ.

module sg13g2_ebufn_2 (A, TE_B, Z);
  input A;
  input TE_B;
  output Z;

  bufif0 (Z, A, TE_B);
endmodule

module sg13g2_a21oi_1 (A1, A2, B1, Y);
  input A1;
  input A2;
  input B1;
  output Y;

  assign Y = !((A1 & A2) | B1);
endmodule

module sg13g2_inv_1 (A, Y);
  input A;
  output Y;

  assign Y = !A;
endmodule

module sg13g2_buf_1 (A, X);
  input A;
  output X;

  assign X = A;
endmodule

module sg13g2_nand2_1 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = !(A & B);
endmodule
