# An alpha just below the range
[cell.nand2_1]
alpha = { A = 0.49, B = 1.0 }
