# Switch-level case of dfrtp_1
cell = "dfrtp_1"
vcd = "dfrtp_1.vcd"
unit_delay = "1ns"

# CLK has a 10 ns period, low for the first 6 ns of each, so it rises at 6, 16 ... 96 and falls
# at 10, 20 ... 90. D changes at least 2 ns away from any clock edge. The eight edge cases are at
# these stamps (Q before the edge, D at the edge):
#   rise  Q 0  D 1   16 (Q goes to 1 at 17)
#   rise  Q 1  D 1   26
#   rise  Q 1  D 0   36 (Q goes to 0 at 37)
#   rise  Q 0  D 0   46
#   fall  Q 0  D 0   10
#   fall  Q 1  D 1   20
#   fall  Q 1  D 0   30 (D fell at 28 while CLK was 1)
#   fall  Q 0  D 1   40 (D rose at 38 while CLK was 1)
# RESET_B is 0 from the start and is released at 8 with CLK at 1. It is asserted at 58 with CLK
# at 1 and Q at 1 and released at 62 with CLK at 0, then asserted at 72 with CLK at 0 and Q at 1
# and released at 78 with CLK at 1. CLK rises under reset at 6 and 76.

# Node roles, read from the transistors (hd name, hdll name):
#   a_27_47_h    a_27_47_h    inverted clock (not CLK)
#   a_193_47_h   a_211_363_h  buffered clock (the inverted clock inverted again, so CLK)
#   a_543_47_h   a_534_47_h   master node, which takes not D through a transmission gate while
#                             CLK is 0. While CLK is 1 it is held at the NAND of the master
#                             inverter and RESET_B, so reset forces it to 1 only then.
#   a_761_289_h  a_751_289_h  master inverter (not the master node), the sampled D
#   a_1108_47_h  a_1128_47_h  slave node, which takes the master inverter through a transmission
#                             gate while CLK is 1 and is held at not the output NAND while CLK
#                             is 0
#   a_1283_21_h  a_1323_21_h  output NAND of the slave node and RESET_B, which drives the output
#                             inverter (Q is its inverse)

[alpha.sky130hd]
# CLK at 0 for 6 ns in each of 10 periods, 60 of 100 ns
CLK = 0.6
# D at 0 from 0 to 13, 28 to 38, 43 to 53 and 94 to 100, 39 of 100 ns
D = 0.39
# RESET_B at 0 from 0 to 8, 58 to 62 and 72 to 78, 18 of 100 ns
RESET_B = 0.18
# Inverted clock at 0 while CLK is 1, 4 ns in each of 10 periods, 40 of 100 ns
a_27_47_h = 0.4
# Buffered clock at 0 while CLK is 0, 60 of 100 ns
a_193_47_h = 0.6
# Master node at 0 from 13 to 30, 40 to 43, 53 to 58, 60 to 76 and 80 to 94, 55 of 100 ns
a_543_47_h = 0.55
# Master inverter at 0 from 0 to 13, 30 to 40, 43 to 53, 58 to 60, 76 to 80 and 94 to 100,
# 45 of 100 ns
a_761_289_h = 0.45
# Slave node at 0 from 0 to 16, 36 to 56, 58 to 66, 72 to 86 and 96 to 100, 62 of 100 ns
a_1108_47_h = 0.62
# Output NAND at 0 while the slave node and RESET_B are both 1, from 16 to 36, 56 to 58, 66 to 72
# and 86 to 96, 38 of 100 ns
a_1283_21_h = 0.38

[alpha.sky130hdll]
# CLK at 0 for 6 ns in each of 10 periods, 60 of 100 ns
CLK = 0.6
# D at 0 from 0 to 13, 28 to 38, 43 to 53 and 94 to 100, 39 of 100 ns
D = 0.39
# RESET_B at 0 from 0 to 8, 58 to 62 and 72 to 78, 18 of 100 ns
RESET_B = 0.18
# Inverted clock at 0 while CLK is 1, 4 ns in each of 10 periods, 40 of 100 ns
a_27_47_h = 0.4
# Buffered clock at 0 while CLK is 0, 60 of 100 ns
a_211_363_h = 0.6
# Master node at 0 from 13 to 30, 40 to 43, 53 to 58, 60 to 76 and 80 to 94, 55 of 100 ns
a_534_47_h = 0.55
# Master inverter at 0 from 0 to 13, 30 to 40, 43 to 53, 58 to 60, 76 to 80 and 94 to 100,
# 45 of 100 ns
a_751_289_h = 0.45
# Slave node at 0 from 0 to 16, 36 to 56, 58 to 66, 72 to 86 and 96 to 100, 62 of 100 ns
a_1128_47_h = 0.62
# Output NAND at 0 while the slave node and RESET_B are both 1, from 16 to 36, 56 to 58, 66 to 72
# and 86 to 96, 38 of 100 ns
a_1323_21_h = 0.38
