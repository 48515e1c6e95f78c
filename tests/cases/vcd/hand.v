// Netlist of the hand-written VCD case
module dut(rst_n, tenth, xz, bus, ntenth);
  input rst_n;
  wire rst_n;
  input tenth;
  wire tenth;
  input xz;
  wire xz;
  input [2:0] bus;
  wire [2:0] bus;
  output ntenth;
  wire ntenth;
  wire \esc[0] ;
  sky130_fd_sc_hd__inv_1 u1 (
    .A(tenth),
    .Y(ntenth)
  );
endmodule
