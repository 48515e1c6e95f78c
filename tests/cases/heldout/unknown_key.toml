# A key beside the cells
corner = "h1"

[cell.inv_1]
alpha = { A = 0.75 }
