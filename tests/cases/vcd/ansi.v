// Netlist of the hand-written VCD case with an ANSI-style header, which the reader refuses
module dut (input rst_n, input tenth, input xz,
            input [2:0] bus, output ntenth);
  wire \esc[0] ;
  sky130_fd_sc_hd__inv_1 u1 (
    .A(tenth),
    .Y(ntenth)
  );
endmodule
