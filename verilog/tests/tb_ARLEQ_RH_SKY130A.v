// Truth-table test of the ARLEQ_RH_SKY130A functional models (Icarus, -g2012).
// Run: make -C verilog test   (exits non-zero on any mismatch)
`timescale 1ns / 1ps
`default_nettype none
module tb_ARLEQ_RH_SKY130A;
  reg A, B, C;
  wire y_inv1, y_inv2, y_inv4, x_buf2, x_buf4, y_nand1, y_nand2, y_nor1, y_nor2, x_maj1, x_maj2, x_maj3d, dis_maj3d, hi, lo;
  wire VPWR = 1'b1, VGND = 1'b0, VPB = 1'b1, VNB = 1'b0;
  integer errors = 0;

`ifdef USE_POWER_PINS
  `define PWR , .VPWR(VPWR), .VGND(VGND), .VPB(VPB), .VNB(VNB)
  `define PWRONLY .VPWR(VPWR), .VGND(VGND), .VPB(VPB), .VNB(VNB)
`else
  `define PWR
  `define PWRONLY
`endif

  RH_INV_X1 u_inv1 (.A(A), .Y(y_inv1) `PWR);
  RH_INV_X2 u_inv2 (.A(A), .Y(y_inv2) `PWR);
  RH_INV_X4 u_inv4 (.A(A), .Y(y_inv4) `PWR);
  RH_BUF_X2 u_buf2 (.A(A), .X(x_buf2) `PWR);
  RH_BUF_X4 u_buf4 (.A(A), .X(x_buf4) `PWR);
  RH_NAND2_X1 u_nand1 (.A(A), .B(B), .Y(y_nand1) `PWR);
  RH_NAND2_X2 u_nand2 (.A(A), .B(B), .Y(y_nand2) `PWR);
  RH_NOR2_X1 u_nor1 (.A(A), .B(B), .Y(y_nor1) `PWR);
  RH_NOR2_X2 u_nor2 (.A(A), .B(B), .Y(y_nor2) `PWR);
  RH_MAJ3_X1 u_maj1 (.A(A), .B(B), .C(C), .X(x_maj1) `PWR);
  RH_MAJ3_X2 u_maj2 (.A(A), .B(B), .C(C), .X(x_maj2) `PWR);
  RH_MAJ3D_X1 u_maj3d (.A(A), .B(B), .C(C), .X(x_maj3d), .DIS(dis_maj3d) `PWR);
  RH_TIEHI  u_tiehi (.HI(hi) `PWR);
  RH_TIELO  u_tielo (.LO(lo) `PWR);
  RH_DECAP  u_decap (`PWRONLY);
  RH_TAP    u_tap   (`PWRONLY);
  RH_FILL1  u_fill1 (`PWRONLY);
  RH_FILL2  u_fill2 (`PWRONLY);
  RH_FILL4  u_fill4 (`PWRONLY);
  RH_FILL8  u_fill8 (`PWRONLY);
  RH_DIODE  u_diode (.DIODE(A) `PWR);

  task automatic check(input string name, input logic got, input logic exp);
    if (got !== exp) begin
      $display("FAIL %-10s A=%b B=%b C=%b got %b expected %b", name, A, B, C, got, exp);
      errors++;
    end
  endtask

  initial begin
    B = 1'b0;
    C = 1'b0;
    for (int i = 0; i < 2; i++) begin
      A = i[0];
      #1;
      check("RH_INV_X1", y_inv1, ~A);
      check("RH_INV_X2", y_inv2, ~A);
      check("RH_INV_X4", y_inv4, ~A);
      check("RH_BUF_X2", x_buf2, A);
      check("RH_BUF_X4", x_buf4, A);
      check("RH_TIEHI", hi, 1'b1);
      check("RH_TIELO", lo, 1'b0);
    end
    // RH_NAND2_*, RH_NOR2_*: all 4 combinations of A, B (written out, not from the operators)
    C = 1'b0;
    for (int i = 0; i < 4; i++) begin
      {A, B} = i[1:0];
      #1;
      check("RH_NAND2_X1", y_nand1, (i == 3) ? 1'b0 : 1'b1);
      check("RH_NAND2_X2", y_nand2, (i == 3) ? 1'b0 : 1'b1);
      check("RH_NOR2_X1", y_nor1, (i == 0) ? 1'b1 : 1'b0);
      check("RH_NOR2_X2", y_nor2, (i == 0) ? 1'b1 : 1'b0);
    end
    // RH_MAJ3_*, RH_MAJ3D_X1: all 8 input combinations, X = majority(A, B, C)
    for (int i = 0; i < 8; i++) begin
      {A, B, C} = i[2:0];
      #1;
      check("RH_MAJ3_X1", x_maj1, (A & B) | (A & C) | (B & C));
      check("RH_MAJ3_X2", x_maj2, (A & B) | (A & C) | (B & C));
      check("RH_MAJ3_X1", x_maj1, (i == 3 || i >= 5) ? 1'b1 : 1'b0);
      check("RH_MAJ3_X2", x_maj2, (i == 3 || i >= 5) ? 1'b1 : 1'b0);
      // RH_MAJ3D_X1: X as RH_MAJ3, DIS = inputs not all equal (0 only for 000 and 111)
      check("RH_MAJ3D_X1", x_maj3d, (i == 3 || i >= 5) ? 1'b1 : 1'b0);
      check("RH_MAJ3D_X1", dis_maj3d, (i == 0 || i == 7) ? 1'b0 : 1'b1);
    end
    if (errors != 0) $fatal(1, "FAILED: %0d mismatches", errors);
    $display("PASS: all RH cell truth tables");
    $finish;
  end
endmodule
`default_nettype wire
