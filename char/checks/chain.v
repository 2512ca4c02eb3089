// Small netlist of ARLEQ_RH_SKY130A cells for the Liberty checks (OpenSTA, Yosys).
// in -> INV_X1 -> BUF_X2 -> INV_X2 -> INV_X4 -> MAJ3_X1 -> MAJ3_X2 -> BUF_X4 -> out
// (the majority cells' B/C on the tie cells: A is the deciding input), plus tie cells.
module chain (input wire in, output wire out, output wire one, output wire zero);
  wire n1, n2, n3, n4, n5, n6;
  RH_INV_X1 u1 (.A(in), .Y(n1));
  RH_BUF_X2 u2 (.A(n1), .X(n2));
  RH_INV_X2 u3 (.A(n2), .Y(n3));
  RH_INV_X4 u4 (.A(n3), .Y(n4));
  RH_MAJ3_X1 u9 (.A(n4), .B(one), .C(zero), .X(n5));
  RH_MAJ3_X2 u10 (.A(n5), .B(zero), .C(one), .X(n6));
  RH_BUF_X4 u5 (.A(n6), .X(out));
  RH_TIEHI  u6 (.HI(one));
  RH_TIELO  u7 (.LO(zero));
  RH_DECAP  u8 ();
endmodule
