// Eight-to-one multiplexer as a tree of two-to-one stages
module mux2 (
    input  low,
    input  high,
    input  select,
    output out
);
  assign out = select ? high : low;
endmodule

module mux_tree (
    input  [7:0] data,
    input  [2:0] select,
    output       out
);
  wire [3:0] first;
  wire [1:0] second;

  genvar index;
  generate
    for (index = 0; index < 4; index = index + 1) begin : level_0
      mux2 stage (.low(data[2*index]), .high(data[2*index+1]), .select(select[0]), .out(first[index]));
    end
    for (index = 0; index < 2; index = index + 1) begin : level_1
      mux2 stage (.low(first[2*index]), .high(first[2*index+1]), .select(select[1]), .out(second[index]));
    end
  endgenerate

  mux2 root (.low(second[0]), .high(second[1]), .select(select[2]), .out(out));
endmodule
