// sky130hd cell models

// Each model is written from the function and three_state of the cell's written Liberty at tt.

module sky130_fd_sc_hd__ebufn_2 (A, TE_B, Z);
  input A;
  input TE_B;
  output Z;

  bufif0 (Z, A, TE_B);
endmodule

module sky130_fd_sc_hd__einvp_1 (A, TE, Z);
  input A;
  input TE;
  output Z;

  notif1 (Z, A, TE);
endmodule

module sky130_fd_sc_hd__einvn_8 (A, TE_B, Z);
  input A;
  input TE_B;
  output Z;

  notif0 (Z, A, TE_B);
endmodule

module sky130_fd_sc_hd__mux2i_1 (A0, A1, S, Y);
  input A0;
  input A1;
  input S;
  output Y;

  assign Y = (!A0 & !S) | (!A1 & S);
endmodule

module sky130_fd_sc_hd__inv_1 (A, Y);
  input A;
  output Y;

  assign Y = !A;
endmodule

module sky130_fd_sc_hd__buf_1 (A, X);
  input A;
  output X;

  assign X = A;
endmodule

module sky130_fd_sc_hd__nand2_1 (A, B, Y);
  input A;
  input B;
  output Y;

  assign Y = !(A & B);
endmodule
