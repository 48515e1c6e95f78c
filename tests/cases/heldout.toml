# Held-out corners: the alpha of each stress group at h1 (t/H 0.3). h2 mirrors each alpha
# (1.5 - alpha) at t/H 0.8, and h3 puts the low group at alpha 0.1 and every other group at 1.0
# at the horizon. The alphas keep every x of h1 and h2 at least 0.01 from a knot of the stress
# grid (0.24, 0.4, 0.6, 0.8, 1.0), and the ratio of any two alphas of a cell at least 0.01 from the
# measured rays (1/3 and 2/3). Each low group leaves every arc and side state of its cell an active
# group at 1.0, so the stress case still holds at h3.

[cell.inv_1]
alpha = { A = 0.75 }

[cell.nand2_1]
alpha = { A = 0.5, B = 1.0 }

[cell.o21ai_2]
alpha = { A1 = 0.5, A2 = 1.0, B1 = 0.7 }
low = "A1"

[cell.nor4_1]
alpha = { A = 0.5, B = 0.62, C = 0.85, D = 1.0 }
low = "A"
