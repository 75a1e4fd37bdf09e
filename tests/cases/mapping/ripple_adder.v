// Four-bit ripple-carry adder built from full adders
module full_adder (
    input  a,
    input  b,
    input  carry_in,
    output sum,
    output carry_out
);
  assign sum = a ^ b ^ carry_in;
  assign carry_out = (a & b) | (a & carry_in) | (b & carry_in);
endmodule

module ripple_adder (
    input  [3:0] a,
    input  [3:0] b,
    input        carry_in,
    output [3:0] sum,
    output       carry_out
);
  wire [4:0] carry;
  assign carry[0] = carry_in;
  assign carry_out = carry[4];

  genvar bit_index;
  generate
    for (bit_index = 0; bit_index < 4; bit_index = bit_index + 1) begin : stage
      full_adder adder (
          .a(a[bit_index]),
          .b(b[bit_index]),
          .carry_in(carry[bit_index]),
          .sum(sum[bit_index]),
          .carry_out(carry[bit_index+1])
      );
    end
  endgenerate
endmodule
