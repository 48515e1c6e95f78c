# Switch-level case of clkbuf_8
cell = "clkbuf_8"
vcd = "clkbuf_8.vcd"

# The inner node is the first inverter's output (not A), which drives the eight output pMOS

[alpha.sky130hd]
# A at 0 from 0 to 5 and 50 to 55 of 100 ns
A = 0.1
# a_110_47_h (not A) at 0 while A is 1, from 5 to 50 and 55 to 100 of 100 ns
a_110_47_h = 0.9

[alpha.sky130hdll]
# A at 0 from 0 to 5 and 50 to 55 of 100 ns
A = 0.1
# a_118_297_h (not A) at 0 while A is 1, from 5 to 50 and 55 to 100 of 100 ns
a_118_297_h = 0.9
