# One cell whose table header is never closed
[cell.inv_1
alpha = { A = 0.75 }
