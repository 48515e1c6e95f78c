// FIR-T-R2-CSA, 4 taps, 4 bits

// Add three bits
module fa (
    input  a,
    input  b,
    input  ci,
    output s,
    output co
);
  assign s  = a ^ b ^ ci;
  assign co = (a & b) | (a & ci) | (b & ci);
endmodule

// Reduce three 10-bit words to a sum and a carry word, with no carry propagation
module csa32 (
    input  [9:0] a,
    input  [9:0] b,
    input  [9:0] c,
    output [9:0] s,
    output [9:0] cy
);
  wire [9:0] co;
  genvar i;
  generate
    for (i = 0; i < 10; i = i + 1) begin : bit_
      fa add (.a(a[i]), .b(b[i]), .ci(c[i]), .s(s[i]), .co(co[i]));
    end
  endgenerate
  // Shift the carries one place up; the carry out of bit 9 is dropped (modulo 1024)
  assign cy = {co[8:0], 1'b0};
endmodule

// Add one tap's product a * x to the incoming ys_in + yc_in, kept in carry-save form (Fig. 3 of
// "Power and Aging Characterization of Digital FIR Filters Architectures")
module fir_tap (
    input            clk,
    input            rst_n,
    input      [3:0] a,
    input      [3:0] x,
    input      [9:0] ys_in,
    input      [9:0] yc_in,
    output reg [9:0] ys,
    output reg [9:0] yc
);
  // Form the four partial products with AND-2 gates, shifted by wiring
  wire [9:0] pp0 = {6'b0, x & {4{a[0]}}};
  wire [9:0] pp1 = {5'b0, x & {4{a[1]}}, 1'b0};
  wire [9:0] pp2 = {4'b0, x & {4{a[2]}}, 2'b0};
  wire [9:0] pp3 = {3'b0, x & {4{a[3]}}, 3'b0};

  // Reduce the partial products to the carry-save product ps + pc
  wire [9:0] t_s, t_c, ps, pc;
  csa32 mul_0 (.a(pp0), .b(pp1), .c(pp2), .s(t_s), .cy(t_c));
  csa32 mul_1 (.a(t_s), .b(t_c), .c(pp3), .s(ps), .cy(pc));

  // Add the incoming carry-save word with a 4:2 carry-save adder
  wire [9:0] u_s, u_c, ys_d, yc_d;
  csa32 add_0 (.a(ps), .b(pc), .c(ys_in), .s(u_s), .cy(u_c));
  csa32 add_1 (.a(u_s), .b(u_c), .c(yc_in), .s(ys_d), .cy(yc_d));

  // Register the tap's sum and carry words
  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ys <= 10'd0;
      yc <= 10'd0;
    end else begin
      ys <= ys_d;
      yc <= yc_d;
    end
endmodule

// Filter x with the four loaded coefficients
module fir_t_csa (
    input        clk,
    input        rst_n,
    input        load,
    input [15:0] coef,
    input  [3:0] x,
    output reg [9:0] y
);
  // Load the coefficients when load is 1 and hold them otherwise; tap 0 in bits 3:0
  reg [15:0] coef_q;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) coef_q <= 16'd0;
    else if (load) coef_q <= coef;

  // Register x
  reg [3:0] x_q;
  always @(posedge clk or negedge rst_n)
    if (!rst_n) x_q <= 4'd0;
    else x_q <= x;

  // Chain the taps in transposed form: tap 3 starts from zero, tap 0 feeds the output. The sum of
  // four products is at most 4 x 15 x 15 = 900, so 10-bit carry-save words modulo 1024 are exact.
  wire [9:0] ys0, yc0, ys1, yc1, ys2, yc2, ys3, yc3;
  fir_tap tap3 (.clk(clk), .rst_n(rst_n), .a(coef_q[15:12]), .x(x_q), .ys_in(10'd0), .yc_in(10'd0), .ys(ys3), .yc(yc3));
  fir_tap tap2 (.clk(clk), .rst_n(rst_n), .a(coef_q[11:8]), .x(x_q), .ys_in(ys3), .yc_in(yc3), .ys(ys2), .yc(yc2));
  fir_tap tap1 (.clk(clk), .rst_n(rst_n), .a(coef_q[7:4]), .x(x_q), .ys_in(ys2), .yc_in(yc2), .ys(ys1), .yc(yc1));
  fir_tap tap0 (.clk(clk), .rst_n(rst_n), .a(coef_q[3:0]), .x(x_q), .ys_in(ys1), .yc_in(yc1), .ys(ys0), .yc(yc0));

  // Assimilate the carry-save result with the one carry-propagate adder, into the y register
  always @(posedge clk or negedge rst_n)
    if (!rst_n) y <= 10'd0;
    else y <= ys0 + yc0;
endmodule
