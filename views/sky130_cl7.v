`timescale 1ns/1ps
// sky130_cl7 behavioural models, written by views/verilog.py
// specify: (rise, fall) delays min:typ:max = ff:tt:ss at 0.08 ns input transition and 6 fF x drive load;
// $setuphold limits ff:tt:ss from the same Liberty files

module sky130_cl7__inv_1 (A, Y, VGND, VNB, VPB, VPWR);
  input A;
  output Y;
  inout VGND, VNB, VPB, VPWR;
  assign Y = ~A;
  specify
    (A *> Y) = (0.115:0.145:0.196, 0.050:0.067:0.091);
  endspecify
endmodule

module sky130_cl7__inv_2 (A, Y, VGND, VNB, VPB, VPWR);
  input A;
  output Y;
  inout VGND, VNB, VPB, VPWR;
  assign Y = ~A;
  specify
    (A *> Y) = (0.113:0.141:0.191, 0.050:0.066:0.089);
  endspecify
endmodule

module sky130_cl7__inv_4 (A, Y, VGND, VNB, VPB, VPWR);
  input A;
  output Y;
  inout VGND, VNB, VPB, VPWR;
  assign Y = ~A;
  specify
    (A *> Y) = (0.118:0.146:0.196, 0.053:0.069:0.092);
  endspecify
endmodule

module sky130_cl7__buf_2 (A, X, VGND, VNB, VPB, VPWR);
  input A;
  output X;
  inout VGND, VNB, VPB, VPWR;
  assign X = A;
  specify
    (A *> X) = (0.126:0.169:0.240, 0.126:0.166:0.236);
  endspecify
endmodule

module sky130_cl7__buf_4 (A, X, VGND, VNB, VPB, VPWR);
  input A;
  output X;
  inout VGND, VNB, VPB, VPWR;
  assign X = A;
  specify
    (A *> X) = (0.148:0.196:0.279, 0.168:0.224:0.322);
  endspecify
endmodule

module sky130_cl7__inv_8 (A, Y, VGND, VNB, VPB, VPWR);
  input A;
  output Y;
  inout VGND, VNB, VPB, VPWR;
  assign Y = ~A;
  specify
    (A *> Y) = (0.126:0.155:0.205, 0.059:0.075:0.098);
  endspecify
endmodule

module sky130_cl7__buf_8 (A, X, VGND, VNB, VPB, VPWR);
  input A;
  output X;
  inout VGND, VNB, VPB, VPWR;
  assign X = A;
  specify
    (A *> X) = (0.151:0.198:0.281, 0.169:0.223:0.319);
  endspecify
endmodule

module sky130_cl7__tiehi_1 (HI, VGND, VNB, VPB, VPWR);
  output HI;
  inout VGND, VNB, VPB, VPWR;
  assign HI = 1;
endmodule

module sky130_cl7__tielo_1 (LO, VGND, VNB, VPB, VPWR);
  output LO;
  inout VGND, VNB, VPB, VPWR;
  assign LO = 0;
endmodule

module sky130_cl7__tap_1 (VGND, VNB, VPB, VPWR);
  inout VGND, VNB, VPB, VPWR;
endmodule

module sky130_cl7__fill_1 (VGND, VNB, VPB, VPWR);
  inout VGND, VNB, VPB, VPWR;
endmodule

module sky130_cl7__fill_2 (VGND, VNB, VPB, VPWR);
  inout VGND, VNB, VPB, VPWR;
endmodule

module sky130_cl7__fill_4 (VGND, VNB, VPB, VPWR);
  inout VGND, VNB, VPB, VPWR;
endmodule

module sky130_cl7__decap_4 (VGND, VNB, VPB, VPWR);
  inout VGND, VNB, VPB, VPWR;
endmodule

module sky130_cl7__nand2_1 (A, B, Y, VGND, VNB, VPB, VPWR);
  input A;
  input B;
  output Y;
  inout VGND, VNB, VPB, VPWR;
  assign Y = ~(A&B);
  specify
    (A *> Y) = (0.121:0.152:0.209, 0.068:0.092:0.137);
    (B *> Y) = (0.130:0.165:0.226, 0.068:0.094:0.144);
  endspecify
endmodule

module sky130_cl7__nor2_1 (A, B, Y, VGND, VNB, VPB, VPWR);
  input A;
  input B;
  output Y;
  inout VGND, VNB, VPB, VPWR;
  assign Y = ~(A|B);
  specify
    (A *> Y) = (0.194:0.260:0.379, 0.053:0.070:0.095);
    (B *> Y) = (0.203:0.273:0.400, 0.056:0.073:0.100);
  endspecify
endmodule

module sky130_cl7__nand2_2 (A, B, Y, VGND, VNB, VPB, VPWR);
  input A;
  input B;
  output Y;
  inout VGND, VNB, VPB, VPWR;
  assign Y = ~(A&B);
  specify
    (A *> Y) = (0.123:0.156:0.214, 0.071:0.096:0.143);
    (B *> Y) = (0.135:0.172:0.235, 0.073:0.100:0.153);
  endspecify
endmodule

module sky130_cl7__nor2_2 (A, B, Y, VGND, VNB, VPB, VPWR);
  input A;
  input B;
  output Y;
  inout VGND, VNB, VPB, VPWR;
  assign Y = ~(A|B);
  specify
    (A *> Y) = (0.206:0.275:0.400, 0.054:0.071:0.097);
    (B *> Y) = (0.218:0.293:0.427, 0.058:0.076:0.103);
  endspecify
endmodule

module sky130_cl7__and2_1 (A, B, X, VGND, VNB, VPB, VPWR);
  input A;
  input B;
  output X;
  inout VGND, VNB, VPB, VPWR;
  assign X = A&B;
  specify
    (A *> X) = (0.132:0.181:0.266, 0.112:0.146:0.207);
    (B *> X) = (0.134:0.183:0.274, 0.123:0.161:0.230);
  endspecify
endmodule

module sky130_cl7__or2_1 (A, B, X, VGND, VNB, VPB, VPWR);
  input A;
  input B;
  output X;
  inout VGND, VNB, VPB, VPWR;
  assign X = A|B;
  specify
    (A *> X) = (0.122:0.165:0.237, 0.148:0.204:0.306);
    (B *> X) = (0.125:0.169:0.242, 0.158:0.220:0.333);
  endspecify
endmodule

module sky130_cl7__nand3_1 (A, B, C, Y, VGND, VNB, VPB, VPWR);
  input A;
  input B;
  input C;
  output Y;
  inout VGND, VNB, VPB, VPWR;
  assign Y = ~(A&B&C);
  specify
    (A *> Y) = (0.132:0.169:0.232, 0.076:0.106:0.165);
    (B *> Y) = (0.144:0.184:0.255, 0.080:0.114:0.180);
    (C *> Y) = (0.155:0.199:0.275, 0.079:0.117:0.188);
  endspecify
endmodule

module sky130_cl7__nor3_1 (A, B, C, Y, VGND, VNB, VPB, VPWR);
  input A;
  input B;
  input C;
  output Y;
  inout VGND, VNB, VPB, VPWR;
  assign Y = ~(A|B|C);
  specify
    (A *> Y) = (0.292:0.404:0.608, 0.057:0.074:0.102);
    (B *> Y) = (0.315:0.436:0.657, 0.059:0.078:0.107);
    (C *> Y) = (0.323:0.447:0.674, 0.061:0.079:0.109);
  endspecify
endmodule

module sky130_cl7__nand3_2 (A, B, C, Y, VGND, VNB, VPB, VPWR);
  input A;
  input B;
  input C;
  output Y;
  inout VGND, VNB, VPB, VPWR;
  assign Y = ~(A&B&C);
  specify
    (A *> Y) = (0.131:0.167:0.230, 0.077:0.107:0.164);
    (B *> Y) = (0.146:0.187:0.260, 0.083:0.119:0.188);
    (C *> Y) = (0.166:0.212:0.291, 0.084:0.123:0.196);
  endspecify
endmodule

module sky130_cl7__nor3_2 (A, B, C, Y, VGND, VNB, VPB, VPWR);
  input A;
  input B;
  input C;
  output Y;
  inout VGND, VNB, VPB, VPWR;
  assign Y = ~(A|B|C);
  specify
    (A *> Y) = (0.296:0.407:0.609, 0.057:0.075:0.102);
    (B *> Y) = (0.325:0.449:0.672, 0.061:0.079:0.109);
    (C *> Y) = (0.333:0.462:0.689, 0.064:0.083:0.113);
  endspecify
endmodule

module sky130_cl7__aoi21_1 (A1, A2, B1, Y, VGND, VNB, VPB, VPWR);
  input A1;
  input A2;
  input B1;
  output Y;
  inout VGND, VNB, VPB, VPWR;
  assign Y = ~((A1&A2)|B1);
  specify
    (A1 *> Y) = (0.201:0.269:0.395, 0.071:0.097:0.144);
    (A2 *> Y) = (0.233:0.311:0.448, 0.072:0.099:0.151);
    (B1 *> Y) = (0.251:0.337:0.490, 0.062:0.081:0.110);
  endspecify
endmodule

module sky130_cl7__oai21_1 (A1, A2, B1, Y, VGND, VNB, VPB, VPWR);
  input A1;
  input A2;
  input B1;
  output Y;
  inout VGND, VNB, VPB, VPWR;
  assign Y = ~((A1|A2)&B1);
  specify
    (A1 *> Y) = (0.204:0.274:0.399, 0.070:0.095:0.143);
    (A2 *> Y) = (0.213:0.287:0.421, 0.078:0.105:0.157);
    (B1 *> Y) = (0.149:0.190:0.261, 0.081:0.113:0.174);
  endspecify
endmodule

module sky130_cl7__aoi22_1 (A1, A2, B1, B2, Y, VGND, VNB, VPB, VPWR);
  input A1;
  input A2;
  input B1;
  input B2;
  output Y;
  inout VGND, VNB, VPB, VPWR;
  assign Y = ~((A1&A2)|(B1&B2));
  specify
    (A1 *> Y) = (0.281:0.378:0.551, 0.082:0.115:0.178);
    (A2 *> Y) = (0.259:0.347:0.506, 0.081:0.112:0.170);
    (B1 *> Y) = (0.233:0.311:0.450, 0.070:0.096:0.142);
    (B2 *> Y) = (0.255:0.342:0.495, 0.072:0.099:0.151);
  endspecify
endmodule

module sky130_cl7__oai22_1 (A1, A2, B1, B2, Y, VGND, VNB, VPB, VPWR);
  input A1;
  input A2;
  input B1;
  input B2;
  output Y;
  inout VGND, VNB, VPB, VPWR;
  assign Y = ~((A1|A2)&(B1|B2));
  specify
    (A1 *> Y) = (0.267:0.364:0.536, 0.089:0.125:0.193);
    (A2 *> Y) = (0.257:0.348:0.511, 0.084:0.118:0.182);
    (B1 *> Y) = (0.202:0.270:0.395, 0.078:0.106:0.157);
    (B2 *> Y) = (0.212:0.286:0.419, 0.082:0.112:0.168);
  endspecify
endmodule

module sky130_cl7__mux2_1 (A0, A1, S, X, VGND, VNB, VPB, VPWR);
  input A0;
  input A1;
  input S;
  output X;
  inout VGND, VNB, VPB, VPWR;
  assign X = (A0&(~S))|(A1&S);
  specify
    (A0 *> X) = (0.160:0.221:0.336, 0.241:0.337:0.506);
    (A1 *> X) = (0.141:0.193:0.285, 0.165:0.230:0.349);
    (S *> X) = (0.211:0.281:0.411, 0.188:0.273:0.422);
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
    (A *> COUT) = (0.155:0.211:0.316, 0.145:0.193:0.279);
    (A *> SUM) = (0.234:0.315:0.468, 0.181:0.256:0.391);
    (B *> COUT) = (0.155:0.214:0.324, 0.155:0.207:0.300);
    (B *> SUM) = (0.253:0.340:0.503, 0.182:0.259:0.400);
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
    (A *> COUT) = (0.166:0.230:0.347, 0.270:0.383:0.585);
    (A *> SUM) = (0.379:0.533:0.815, 0.315:0.456:0.713);
    (B *> COUT) = (0.171:0.236:0.355, 0.270:0.383:0.586);
    (B *> SUM) = (0.378:0.532:0.813, 0.302:0.438:0.685);
    (CIN *> COUT) = (0.170:0.231:0.343, 0.242:0.342:0.520);
    (CIN *> SUM) = (0.353:0.493:0.750, 0.293:0.428:0.672);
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
    (A *> COUT) = (0.175:0.243:0.367, 0.312:0.444:0.680);
    (A *> SUM) = (0.443:0.625:0.957, 0.369:0.537:0.840);
    (B *> COUT) = (0.180:0.250:0.376, 0.314:0.447:0.685);
    (B *> SUM) = (0.444:0.626:0.960, 0.357:0.519:0.812);
    (CIN *> COUT) = (0.178:0.243:0.361, 0.282:0.399:0.609);
    (CIN *> SUM) = (0.418:0.584:0.889, 0.350:0.511:0.804);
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
    (A *> COUT) = (0.291:0.408:0.660, 0.500:0.731:1.255);
    (A *> SUM) = (0.424:0.607:1.019, 0.442:0.647:1.111);
    (B *> COUT) = (0.276:0.392:0.638, 0.581:0.850:1.456);
    (B *> SUM) = (0.505:0.724:1.219, 0.523:0.765:1.311);
    (CIN *> COUT) = (0.179:0.251:0.395, 0.236:0.353:0.611);
    (CIN *> SUM) = (0.175:0.244:0.382, 0.226:0.336:0.579);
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
    (A *> X) = (0.154:0.210:0.316, 0.208:0.292:0.443);
    (B *> X) = (0.156:0.214:0.322, 0.212:0.298:0.450);
    (C *> X) = (0.152:0.205:0.305, 0.190:0.264:0.398);
  endspecify
endmodule

module sky130_cl7__xor2_1 (A, B, X, VGND, VNB, VPB, VPWR);
  input A;
  input B;
  output X;
  inout VGND, VNB, VPB, VPWR;
  assign X = A^B;
  specify
    (A *> X) = (0.252:0.351:0.522, 0.175:0.244:0.369);
    (B *> X) = (0.236:0.316:0.473, 0.163:0.226:0.341);
  endspecify
endmodule

module sky130_cl7__xor2_2 (A, B, X, VGND, VNB, VPB, VPWR);
  input A;
  input B;
  output X;
  inout VGND, VNB, VPB, VPWR;
  assign X = A^B;
  specify
    (A *> X) = (0.230:0.308:0.453, 0.192:0.269:0.409);
    (B *> X) = (0.210:0.283:0.417, 0.204:0.286:0.437);
  endspecify
endmodule

module sky130_cl7__xnor2_1 (A, B, Y, VGND, VNB, VPB, VPWR);
  input A;
  input B;
  output Y;
  inout VGND, VNB, VPB, VPWR;
  assign Y = ~(A^B);
  specify
    (A *> Y) = (0.203:0.273:0.400, 0.146:0.196:0.287);
    (B *> Y) = (0.217:0.294:0.433, 0.129:0.173:0.255);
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
    (CIN *> CARRY) = (0.170:0.231:0.343, 0.241:0.341:0.519);
    (CIN *> SUM) = (0.352:0.491:0.747, 0.291:0.423:0.663);
    (X1 *> CARRY) = (0.588:0.829:1.273, 0.599:0.867:1.351);
    (X1 *> COUT) = (0.166:0.230:0.347, 0.270:0.384:0.585);
    (X1 *> SUM) = (0.707:1.016:1.579, 0.673:0.962:1.489);
    (X2 *> CARRY) = (0.587:0.828:1.272, 0.587:0.850:1.324);
    (X2 *> COUT) = (0.171:0.236:0.355, 0.270:0.384:0.586);
    (X2 *> SUM) = (0.696:0.999:1.553, 0.672:0.961:1.488);
    (X3 *> CARRY) = (0.561:0.788:1.207, 0.578:0.839:1.311);
    (X3 *> COUT) = (0.170:0.231:0.343, 0.242:0.342:0.521);
    (X3 *> SUM) = (0.686:0.988:1.540, 0.647:0.921:1.433);
    (X4 *> CARRY) = (0.171:0.236:0.355, 0.269:0.381:0.583);
    (X4 *> SUM) = (0.377:0.530:0.809, 0.302:0.436:0.679);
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
    (negedge CLK => (Q +: D)) = (0.244:0.335:0.500, 0.194:0.272:0.421);
    (posedge CLK => (Q +: D)) = (0.165:0.228:0.346, 0.164:0.241:0.390);
    $setuphold(posedge CLK, D, 0.104:0.152:0.232, 0.031:0.044:0.063);
    $setuphold(negedge CLK, D, 0.104:0.145:0.222, 0.002:0.005:0.017);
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
    (negedge CLK => (Q +: D)) = (0.321:0.440:0.672, 0.252:0.357:0.573);
    (posedge CLK => (Q +: D)) = (0.174:0.236:0.358, 0.195:0.293:0.485);
    $setuphold(posedge CLK, D, 0.121:0.185:0.340, 0.015:0.027:0.040);
    $setuphold(negedge CLK, D, 0.248:0.330:0.486, -0.008:-0.013:-0.020);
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
    (negedge CLK => (Q +: D)) = (0.344:0.486:0.756, 0.322:0.452:0.699);
    (posedge CLK => (Q +: D)) = (0.322:0.461:0.735, 0.308:0.437:0.690);
    $setuphold(posedge CLK, D, -0.135:-0.203:-0.340, 0.285:0.393:0.606);
    $setuphold(negedge CLK, D, -0.127:-0.182:-0.267, 0.261:0.361:0.577);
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
    (posedge CLK => (Q +: D)) = (0.176:0.241:0.369, 0.213:0.322:0.541);
    $setuphold(posedge CLK, D, 0.122:0.162:0.254, 0.002:0.003:0.007);
  endspecify
endmodule
