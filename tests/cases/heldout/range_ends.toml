# Both ends of the range, which must be read
[cell.nand2_1]
alpha = { A = 0.5, B = 1.0 }
low = "A"
