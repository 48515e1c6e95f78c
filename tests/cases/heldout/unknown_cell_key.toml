# A key inside a cell beside alpha and low
[cell.nand2_1]
alpha = { A = 0.5, B = 1.0 }
weight = 2
