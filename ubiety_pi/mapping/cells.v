// Yosys techmap from generic gates onto the six ubiety-pi drivers
//
// The library holds no two-input gate, so NAND and NOR are AOI22xp5 with each input on two
// pins, and the inverting outputs of FAx1 are turned back by INVx8.

module \$_NOT_ (input A, output Y);
  INVx8_ASAP7_75t_SL _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule

module \$_BUF_ (input A, output Y);
  BUFx4_ASAP7_75t_L _TECHMAP_REPLACE_ (.A(A), .Y(Y));
endmodule

module \$_NAND_ (input A, input B, output Y);
  AOI22xp5_ASAP7_75t_R _TECHMAP_REPLACE_ (.A1(A), .A2(B), .B1(A), .B2(B), .Y(Y));
endmodule

module \$_NOR_ (input A, input B, output Y);
  AOI22xp5_ASAP7_75t_R _TECHMAP_REPLACE_ (.A1(A), .A2(A), .B1(B), .B2(B), .Y(Y));
endmodule

module \$_AND_ (input A, input B, output Y);
  wire inverted;
  AOI22xp5_ASAP7_75t_R nand_gate (.A1(A), .A2(B), .B1(A), .B2(B), .Y(inverted));
  INVx8_ASAP7_75t_SL _TECHMAP_REPLACE_ (.A(inverted), .Y(Y));
endmodule

module \$_OR_ (input A, input B, output Y);
  wire inverted;
  AOI22xp5_ASAP7_75t_R nor_gate (.A1(A), .A2(A), .B1(B), .B2(B), .Y(inverted));
  INVx8_ASAP7_75t_SL _TECHMAP_REPLACE_ (.A(inverted), .Y(Y));
endmodule

module \$_XOR_ (input A, input B, output Y);
  XOR2xp5_ASAP7_75t_L _TECHMAP_REPLACE_ (.A(A), .B(B), .Y(Y));
endmodule

module \$_XNOR_ (input A, input B, output Y);
  wire different;
  XOR2xp5_ASAP7_75t_L xor_gate (.A(A), .B(B), .Y(different));
  INVx8_ASAP7_75t_SL _TECHMAP_REPLACE_ (.A(different), .Y(Y));
endmodule

module \$_AOI4_ (input A, input B, input C, input D, output Y);
  AOI22xp5_ASAP7_75t_R _TECHMAP_REPLACE_ (.A1(A), .A2(B), .B1(C), .B2(D), .Y(Y));
endmodule

// Y = S ? B : A
module \$_MUX_ (input A, input B, input S, output Y);
  wire select_low, inverted;
  INVx8_ASAP7_75t_SL select_inverter (.A(S), .Y(select_low));
  AOI22xp5_ASAP7_75t_R mux_gate (.A1(A), .A2(select_low), .B1(B), .B2(S), .Y(inverted));
  INVx8_ASAP7_75t_SL _TECHMAP_REPLACE_ (.A(inverted), .Y(Y));
endmodule

// X is the carry and Y the sum
(* techmap_celltype = "$fa" *)
module full_adder_map (A, B, C, X, Y);
  parameter WIDTH = 1;
  input [WIDTH-1:0] A, B, C;
  output [WIDTH-1:0] X, Y;

  genvar index;
  generate
    for (index = 0; index < WIDTH; index = index + 1) begin : bit_slice
      wire carry_low, sum_low;
      FAx1_ASAP7_75t_R adder (.A(A[index]), .B(B[index]), .CI(C[index]), .CON(carry_low), .SN(sum_low));
      \$_NOT_ carry_inverter (.A(carry_low), .Y(X[index]));
      \$_NOT_ sum_inverter (.A(sum_low), .Y(Y[index]));
    end
  endgenerate
endmodule
