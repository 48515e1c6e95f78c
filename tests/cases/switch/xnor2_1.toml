# Switch-level case of xnor2_1
cell = "xnor2_1"
vcd = "xnor2_1.vcd"

# A and B change together, so the inner NAND of A and B is simply not A and Y stays 1. With
# independent inputs at the same alphas the NAND would be at 0 for only 0.25 of the time.

[alpha.sky130hd]
# A at 0 from 0 to 20, 30 to 50 and 70 to 80 of 100 ns
A = 0.5
# B at 0 from 0 to 20, 30 to 50 and 70 to 80 of 100 ns
B = 0.5
# a_47_47_h (NAND of A and B) at 0 while both are 1, from 20 to 30, 50 to 70 and 80 to 100 of 100 ns
a_47_47_h = 0.5

[alpha.sky130hdll]
# A at 0 from 0 to 20, 30 to 50 and 70 to 80 of 100 ns
A = 0.5
# B at 0 from 0 to 20, 30 to 50 and 70 to 80 of 100 ns
B = 0.5
# a_47_47_h (NAND of A and B) at 0 while both are 1, from 20 to 30, 50 to 70 and 80 to 100 of 100 ns
a_47_47_h = 0.5
