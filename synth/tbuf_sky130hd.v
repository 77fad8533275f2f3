// Three-state driver map for sky130hd

// map a driver onto ebufn_2
// ebufn_2 is taken rather than einvp_1 or einvn_8, because its data path needs no inverter and it is
// the three-state cell that both kits write.
// The enable is inverted with a generic $_NOT_, so ABC cancels it against an active-low enable
// or maps it onto the written inv_1.
module \$_TBUF_ (A, E, Y);
  input A;
  input E;
  output Y;

  wire disable;

  \$_NOT_ invert (.A(E), .Y(disable));
  sky130_fd_sc_hd__ebufn_2 _TECHMAP_REPLACE_ (.A(A), .TE_B(disable), .Z(Y));
endmodule
