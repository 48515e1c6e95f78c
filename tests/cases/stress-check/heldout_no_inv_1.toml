# A list without inv_1
[cell.nand2_1]
alpha = { A = 0.5, B = 1.0 }
