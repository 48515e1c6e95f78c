# A low group that has no alpha
[cell.o21ai_2]
alpha = { A1 = 0.5, A2 = 1.0 }
low = "B1"
