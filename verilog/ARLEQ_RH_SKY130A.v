// ARLEQ_RH_SKY130A functional models (zero delay).
// Style: kit-like. Port order: outputs, inputs, then VPWR VGND VPB VNB,
// which exist only when USE_POWER_PINS is defined.
// Timing: no specify blocks yet; path delays will come from characterisation
// (later issue). Connect by name, not by position.
`timescale 1ns / 1ps
`default_nettype none

module RH_INV_X1 (
    output wire Y,
    input  wire A
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
  assign Y = ~A;
endmodule

module RH_INV_X2 (
    output wire Y,
    input  wire A
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
  assign Y = ~A;
endmodule

module RH_INV_X4 (
    output wire Y,
    input  wire A
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
  assign Y = ~A;
endmodule

module RH_BUF_X2 (
    output wire X,
    input  wire A
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
  assign X = A;
endmodule

module RH_BUF_X4 (
    output wire X,
    input  wire A
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
  assign X = A;
endmodule

module RH_TIEHI (
    output wire HI
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
  assign HI = 1'b1;
endmodule

module RH_TIELO (
    output wire LO
`ifdef USE_POWER_PINS
    ,
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
  assign LO = 1'b0;
endmodule

module RH_DECAP (
`ifdef USE_POWER_PINS
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
endmodule

module RH_TAP (
`ifdef USE_POWER_PINS
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
endmodule

module RH_FILL1 (
`ifdef USE_POWER_PINS
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
endmodule

module RH_FILL2 (
`ifdef USE_POWER_PINS
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
endmodule

module RH_FILL4 (
`ifdef USE_POWER_PINS
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
endmodule

module RH_FILL8 (
`ifdef USE_POWER_PINS
    inout wire VPWR,
    inout wire VGND,
    inout wire VPB,
    inout wire VNB
`endif
);
endmodule

`default_nettype wire
