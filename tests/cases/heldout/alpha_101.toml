# An alpha just above the range
[cell.nand2_1]
alpha = { A = 0.5, B = 1.01 }
