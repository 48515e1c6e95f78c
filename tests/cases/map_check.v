// A small design of the project's own for Yosys to map onto every Liberty husk writes: a 4-bit
// adder beside a comparator. Combinational, since this stage's libraries hold no register.
module map_check (
    input  [3:0] a,
    input  [3:0] b,
    input        cin,
    output [3:0] sum,
    output       cout,
    output       gt
);
  assign {cout, sum} = a + b + cin;
  assign gt = a > b;
endmodule
