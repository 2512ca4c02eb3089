// Specify-block test (Icarus -gspecify): a step on A reaches each output after the
// path delay of the cell's specify block (tt, 50 ps / 5 fF, from lib/).
// RH_MAJ3_*: B = 1, C = 0, so A decides X (A => X path, worst sensitising state).
// RH_NAND2_*: B = 1 (A => Y); RH_NOR2_*: C = 0 as B (A => Y).
// Run: make -C char verilog   (exits non-zero on any mismatch)
`timescale 1ns / 1ps
`default_nettype none
module tb_specify;
  reg A = 1'b0;
  reg B = 1'b1, C = 1'b0;
  wire y1, y2, y4, x2, x4, m1, m2, na1, na2, no1, no2;
  integer errors = 0;
  realtime t0;
  RH_INV_X1 u1 (.A(A), .Y(y1));
  RH_INV_X2 u2 (.A(A), .Y(y2));
  RH_INV_X4 u4 (.A(A), .Y(y4));
  RH_BUF_X2 b2 (.A(A), .X(x2));
  RH_BUF_X4 b4 (.A(A), .X(x4));
  RH_MAJ3_X1 j1 (.A(A), .B(B), .C(C), .X(m1));
  RH_MAJ3_X2 j2 (.A(A), .B(B), .C(C), .X(m2));
  RH_NAND2_X1 n1 (.A(A), .B(B), .Y(na1));
  RH_NAND2_X2 n2 (.A(A), .B(B), .Y(na2));
  RH_NOR2_X1 o1 (.A(A), .B(C), .Y(no1));
  RH_NOR2_X2 o2 (.A(A), .B(C), .Y(no2));

  task automatic expect_edge(input string name, input realtime got, input realtime want);
    if (got - t0 < want - 0.0005 || got - t0 > want + 0.0005) begin
      $display("FAIL %-10s delay %0.3f ns, expected %0.3f ns", name, got - t0, want);
      errors++;
    end
  endtask

  realtime ty1, ty2, ty4, tx2, tx4, tm1, tm2, tna1, tna2, tno1, tno2;
  always @(y1) ty1 = $realtime;
  always @(y2) ty2 = $realtime;
  always @(y4) ty4 = $realtime;
  always @(x2) tx2 = $realtime;
  always @(x4) tx4 = $realtime;
  always @(m1) tm1 = $realtime;
  always @(m2) tm2 = $realtime;
  always @(na1) tna1 = $realtime;
  always @(na2) tna2 = $realtime;
  always @(no1) tno1 = $realtime;
  always @(no2) tno2 = $realtime;

  initial begin
    #10 t0 = $realtime; A = 1'b1;   // inverters fall, buffers rise
    #2;
    expect_edge("RH_INV_X1", ty1, 0.041);
    expect_edge("RH_INV_X2", ty2, 0.031);
    expect_edge("RH_INV_X4", ty4, 0.025);
    expect_edge("RH_BUF_X2", tx2, 0.095);
    expect_edge("RH_BUF_X4", tx4, 0.093);
    expect_edge("RH_MAJ3_X1", tm1, 0.200);
    expect_edge("RH_MAJ3_X2", tm2, 0.196);
    expect_edge("RH_NAND2_X1", tna1, 0.047);
    expect_edge("RH_NAND2_X2", tna2, 0.039);
    expect_edge("RH_NOR2_X1", tno1, 0.052);
    expect_edge("RH_NOR2_X2", tno2, 0.046);
    t0 = $realtime; A = 1'b0;       // inverters rise, buffers fall
    #2;
    expect_edge("RH_INV_X1", ty1, 0.073);
    expect_edge("RH_INV_X2", ty2, 0.052);
    expect_edge("RH_INV_X4", ty4, 0.044);
    expect_edge("RH_BUF_X2", tx2, 0.112);
    expect_edge("RH_BUF_X4", tx4, 0.139);
    expect_edge("RH_MAJ3_X1", tm1, 0.317);
    expect_edge("RH_MAJ3_X2", tm2, 0.345);
    expect_edge("RH_NAND2_X1", tna1, 0.102);
    expect_edge("RH_NAND2_X2", tna2, 0.084);
    expect_edge("RH_NOR2_X1", tno1, 0.096);
    expect_edge("RH_NOR2_X2", tno2, 0.079);
    if (y1 !== 1'b1 || x2 !== 1'b0 || m1 !== 1'b0 || m2 !== 1'b0) errors++;
    if (na1 !== 1'b1 || na2 !== 1'b1 || no1 !== 1'b1 || no2 !== 1'b1) errors++;
    if (errors != 0) $fatal(1, "FAILED: %0d specify delay mismatches", errors);
    $display("PASS: specify path delays");
    $finish;
  end
endmodule
`default_nettype wire
