# Switch-level case of mux2i_1
cell = "mux2i_1"
vcd = "mux2i_1.vcd"

# The inner node is not S, which gates the pMOS in series with A1. Y is not A0 while S is 0 and
# not A1 while S is 1.

[alpha.sky130hd]
# A0 at 0 from 0 to 10 and 55 to 90 of 100 ns
A0 = 0.45
# A1 at 0 from 30 to 65 and 75 to 100 of 100 ns
A1 = 0.6
# S at 0 from 0 to 20, 40 to 70 and 80 to 100 of 100 ns
S = 0.7
# a_283_205_h (not S) at 0 while S is 1, from 20 to 40 and 70 to 80 of 100 ns
a_283_205_h = 0.3

[alpha.sky130hdll]
# A0 at 0 from 0 to 10 and 55 to 90 of 100 ns
A0 = 0.45
# A1 at 0 from 30 to 65 and 75 to 100 of 100 ns
A1 = 0.6
# S at 0 from 0 to 20, 40 to 70 and 80 to 100 of 100 ns
S = 0.7
# a_303_205_h (not S) at 0 while S is 1, from 20 to 40 and 70 to 80 of 100 ns
a_303_205_h = 0.3
