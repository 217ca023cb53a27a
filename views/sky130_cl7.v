`timescale 1ns/1ps
// sky130_cl7 behavioural models, written by views/verilog.py

module sky130_cl7__inv_1 (A, Y, VGND, VNB, VPB, VPWR);
  input A;
  output Y;
  inout VGND, VNB, VPB, VPWR;
  assign Y = ~A;
  specify
    (A *> Y) = (0.1, 0.1);
  endspecify
endmodule

module sky130_cl7__inv_2 (A, Y, VGND, VNB, VPB, VPWR);
  input A;
  output Y;
  inout VGND, VNB, VPB, VPWR;
  assign Y = ~A;
  specify
    (A *> Y) = (0.1, 0.1);
  endspecify
endmodule

module sky130_cl7__inv_4 (A, Y, VGND, VNB, VPB, VPWR);
  input A;
  output Y;
  inout VGND, VNB, VPB, VPWR;
  assign Y = ~A;
  specify
    (A *> Y) = (0.1, 0.1);
  endspecify
endmodule

module sky130_cl7__buf_2 (A, X, VGND, VNB, VPB, VPWR);
  input A;
  output X;
  inout VGND, VNB, VPB, VPWR;
  assign X = A;
  specify
    (A *> X) = (0.1, 0.1);
  endspecify
endmodule

module sky130_cl7__buf_4 (A, X, VGND, VNB, VPB, VPWR);
  input A;
  output X;
  inout VGND, VNB, VPB, VPWR;
  assign X = A;
  specify
    (A *> X) = (0.1, 0.1);
  endspecify
endmodule

module sky130_cl7__tiehi_1 (HI, VGND, VNB, VPB, VPWR);
  output HI;
  inout VGND, VNB, VPB, VPWR;
  assign HI = 1;
  specify
  endspecify
endmodule

module sky130_cl7__tielo_1 (LO, VGND, VNB, VPB, VPWR);
  output LO;
  inout VGND, VNB, VPB, VPWR;
  assign LO = 0;
  specify
  endspecify
endmodule

module sky130_cl7__tap_1 (VGND, VNB, VPB, VPWR);
  inout VGND, VNB, VPB, VPWR;
  specify
  endspecify
endmodule

module sky130_cl7__fill_1 (VGND, VNB, VPB, VPWR);
  inout VGND, VNB, VPB, VPWR;
  specify
  endspecify
endmodule

module sky130_cl7__fill_2 (VGND, VNB, VPB, VPWR);
  inout VGND, VNB, VPB, VPWR;
  specify
  endspecify
endmodule

module sky130_cl7__fill_4 (VGND, VNB, VPB, VPWR);
  inout VGND, VNB, VPB, VPWR;
  specify
  endspecify
endmodule

module sky130_cl7__decap_4 (VGND, VNB, VPB, VPWR);
  inout VGND, VNB, VPB, VPWR;
  specify
  endspecify
endmodule

module sky130_cl7__nand2_1 (A, B, Y, VGND, VNB, VPB, VPWR);
  input A;
  input B;
  output Y;
  inout VGND, VNB, VPB, VPWR;
  assign Y = ~(A&B);
  specify
    (A *> Y) = (0.1, 0.1);
    (B *> Y) = (0.1, 0.1);
  endspecify
endmodule

module sky130_cl7__nor2_1 (A, B, Y, VGND, VNB, VPB, VPWR);
  input A;
  input B;
  output Y;
  inout VGND, VNB, VPB, VPWR;
  assign Y = ~(A|B);
  specify
    (A *> Y) = (0.1, 0.1);
    (B *> Y) = (0.1, 0.1);
  endspecify
endmodule

module sky130_cl7__and2_1 (A, B, X, VGND, VNB, VPB, VPWR);
  input A;
  input B;
  output X;
  inout VGND, VNB, VPB, VPWR;
  assign X = A&B;
  specify
    (A *> X) = (0.1, 0.1);
    (B *> X) = (0.1, 0.1);
  endspecify
endmodule

module sky130_cl7__ha_1 (A, B, COUT, SUM, VGND, VNB, VPB, VPWR);
  input A;
  input B;
  output COUT;
  output SUM;
  inout VGND, VNB, VPB, VPWR;
  assign COUT = A&B;
  assign SUM = A^B;
  specify
    (A *> COUT) = (0.1, 0.1);
    (B *> COUT) = (0.1, 0.1);
    (A *> SUM) = (0.1, 0.1);
    (B *> SUM) = (0.1, 0.1);
  endspecify
endmodule

module sky130_cl7__fa_1 (A, B, CIN, COUT, SUM, VGND, VNB, VPB, VPWR);
  input A;
  input B;
  input CIN;
  output COUT;
  output SUM;
  inout VGND, VNB, VPB, VPWR;
  assign COUT = ((A)&(B))|((A)&(CIN))|((B)&(CIN));
  assign SUM = A^B^CIN;
  specify
    (A *> COUT) = (0.1, 0.1);
    (B *> COUT) = (0.1, 0.1);
    (CIN *> COUT) = (0.1, 0.1);
    (A *> SUM) = (0.1, 0.1);
    (B *> SUM) = (0.1, 0.1);
    (CIN *> SUM) = (0.1, 0.1);
  endspecify
endmodule

module sky130_cl7__fa_2 (A, B, CIN, COUT, SUM, VGND, VNB, VPB, VPWR);
  input A;
  input B;
  input CIN;
  output COUT;
  output SUM;
  inout VGND, VNB, VPB, VPWR;
  assign COUT = ((A)&(B))|((A)&(CIN))|((B)&(CIN));
  assign SUM = A^B^CIN;
  specify
    (A *> COUT) = (0.1, 0.1);
    (B *> COUT) = (0.1, 0.1);
    (CIN *> COUT) = (0.1, 0.1);
    (A *> SUM) = (0.1, 0.1);
    (B *> SUM) = (0.1, 0.1);
    (CIN *> SUM) = (0.1, 0.1);
  endspecify
endmodule

module sky130_cl7__fatg_1 (A, B, CIN, COUT, SUM, VGND, VNB, VPB, VPWR);
  input A;
  input B;
  input CIN;
  output COUT;
  output SUM;
  inout VGND, VNB, VPB, VPWR;
  assign COUT = ((A)&(B))|((A)&(CIN))|((B)&(CIN));
  assign SUM = A^B^CIN;
  specify
    (A *> COUT) = (0.1, 0.1);
    (B *> COUT) = (0.1, 0.1);
    (CIN *> COUT) = (0.1, 0.1);
    (A *> SUM) = (0.1, 0.1);
    (B *> SUM) = (0.1, 0.1);
    (CIN *> SUM) = (0.1, 0.1);
  endspecify
endmodule

module sky130_cl7__maj3_1 (A, B, C, X, VGND, VNB, VPB, VPWR);
  input A;
  input B;
  input C;
  output X;
  inout VGND, VNB, VPB, VPWR;
  assign X = ((A)&(B))|((A)&(C))|((B)&(C));
  specify
    (A *> X) = (0.1, 0.1);
    (B *> X) = (0.1, 0.1);
    (C *> X) = (0.1, 0.1);
  endspecify
endmodule

module sky130_cl7__xor2_1 (A, B, X, VGND, VNB, VPB, VPWR);
  input A;
  input B;
  output X;
  inout VGND, VNB, VPB, VPWR;
  assign X = A^B;
  specify
    (A *> X) = (0.1, 0.1);
    (B *> X) = (0.1, 0.1);
  endspecify
endmodule

module sky130_cl7__xnor2_1 (A, B, Y, VGND, VNB, VPB, VPWR);
  input A;
  input B;
  output Y;
  inout VGND, VNB, VPB, VPWR;
  assign Y = ~(A^B);
  specify
    (A *> Y) = (0.1, 0.1);
    (B *> Y) = (0.1, 0.1);
  endspecify
endmodule

module sky130_cl7__cmp42_1 (X1, X2, X3, X4, CIN, COUT, CARRY, SUM, VGND, VNB, VPB, VPWR);
  input X1;
  input X2;
  input X3;
  input X4;
  input CIN;
  output COUT;
  output CARRY;
  output SUM;
  inout VGND, VNB, VPB, VPWR;
  assign COUT = ((X1)&(X2))|((X1)&(X3))|((X2)&(X3));
  assign CARRY = (((X1^X2^X3))&(X4))|(((X1^X2^X3))&(CIN))|((X4)&(CIN));
  assign SUM = X1^X2^X3^X4^CIN;
  specify
    (X1 *> COUT) = (0.1, 0.1);
    (X2 *> COUT) = (0.1, 0.1);
    (X3 *> COUT) = (0.1, 0.1);
    (X1 *> CARRY) = (0.1, 0.1);
    (X2 *> CARRY) = (0.1, 0.1);
    (X3 *> CARRY) = (0.1, 0.1);
    (X4 *> CARRY) = (0.1, 0.1);
    (CIN *> CARRY) = (0.1, 0.1);
    (X1 *> SUM) = (0.1, 0.1);
    (X2 *> SUM) = (0.1, 0.1);
    (X3 *> SUM) = (0.1, 0.1);
    (X4 *> SUM) = (0.1, 0.1);
    (CIN *> SUM) = (0.1, 0.1);
  endspecify
endmodule

module sky130_cl7__detffs_1 (D, CLK, Q, VGND, VNB, VPB, VPWR);
  input D;
  input CLK;
  output Q;
  inout VGND, VNB, VPB, VPWR;
  reg Q;
  always @(posedge CLK or negedge CLK) Q <= D;
  specify
    (posedge CLK => (Q +: D)) = (0.1, 0.1);
    $setup(D, posedge CLK, 0.05);
    $hold(posedge CLK, D, 0.05);
    (negedge CLK => (Q +: D)) = (0.1, 0.1);
    $setup(D, negedge CLK, 0.05);
    $hold(negedge CLK, D, 0.05);
  endspecify
endmodule

module sky130_cl7__detffm_1 (D, CLK, Q, VGND, VNB, VPB, VPWR);
  input D;
  input CLK;
  output Q;
  inout VGND, VNB, VPB, VPWR;
  reg Q;
  always @(posedge CLK or negedge CLK) Q <= D;
  specify
    (posedge CLK => (Q +: D)) = (0.1, 0.1);
    $setup(D, posedge CLK, 0.05);
    $hold(posedge CLK, D, 0.05);
    (negedge CLK => (Q +: D)) = (0.1, 0.1);
    $setup(D, negedge CLK, 0.05);
    $hold(negedge CLK, D, 0.05);
  endspecify
endmodule

module sky130_cl7__detffp_1 (D, CLK, Q, VGND, VNB, VPB, VPWR);
  input D;
  input CLK;
  output Q;
  inout VGND, VNB, VPB, VPWR;
  reg Q;
  always @(posedge CLK or negedge CLK) Q <= D;
  specify
    (posedge CLK => (Q +: D)) = (0.1, 0.1);
    $setup(D, posedge CLK, 0.05);
    $hold(posedge CLK, D, 0.05);
    (negedge CLK => (Q +: D)) = (0.1, 0.1);
    $setup(D, negedge CLK, 0.05);
    $hold(negedge CLK, D, 0.05);
  endspecify
endmodule

module sky130_cl7__dff_1 (D, CLK, Q, VGND, VNB, VPB, VPWR);
  input D;
  input CLK;
  output Q;
  inout VGND, VNB, VPB, VPWR;
  reg Q;
  always @(posedge CLK) Q <= D;
  specify
    (posedge CLK => (Q +: D)) = (0.1, 0.1);
    $setup(D, posedge CLK, 0.05);
    $hold(posedge CLK, D, 0.05);
  endspecify
endmodule
