// One flip-flop, which the library cannot hold
module register (
    input  clock,
    input  data,
    output reg stored
);
  always @(posedge clock) stored <= data;
endmodule
