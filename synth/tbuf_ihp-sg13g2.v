// Three-state driver map for ihp-sg13g2

// map a driver onto sg13g2_ebufn_2
// The enable is inverted with a generic $_NOT_, so ABC cancels it against an active-low enable
// or maps it onto the written sg13g2_inv_1.
module \$_TBUF_ (A, E, Y);
  input A;
  input E;
  output Y;

  wire disable;

  \$_NOT_ invert (.A(E), .Y(disable));
  sg13g2_ebufn_2 _TECHMAP_REPLACE_ (.A(A), .TE_B(disable), .Z(Y));
endmodule
