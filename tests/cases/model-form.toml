# Model-form cases: arc edges, (slew, load) points and stress vectors at which husk model-form
# compares the anchored, equivalent and pairwise forms with direct ngspice runs, delay and output
# slew. A vector is a held-out corner of tests/cases/heldout.toml or an alpha per stress group at
# an age t/H, and gives every stress group of the cell, skipped ones included. hdll's o21ai_2 and
# nor4_1 have a smaller max_capacitance than hd's (91.3 and 23.4 fF), so their heavy loads are
# taken at the same share of it as on hd (72% and 82%).
#
# The spreads of o21ai_2 lie off the measured rays (1/3 and 2/3): the lower x at 0.2, 0.5 and 0.8
# of the higher, and near 1 with the other near 0, in both orders. Their ages keep the higher x off
# the knots (t/H 0.9, 0.7 and 0.5 give x = 0.974, 0.915 and 0.841 at alpha 1). Each edge has a heavy
# load with a fast input and a light load with a slow input (94 ps, 1.8 fF).

kits = ["sky130hd", "sky130hdll"]

# o21ai_2 A1->Y rise, B1 skipped. The alphas at t/H 0.8 are the case of review Q1, and x_B1 at 0
# and at 1 with x_A1 = x_A2 = 0.5 that of review Q2, where the model must not move. A1 at 0.1 with
# the rest at 1.0 is the corner h3.
[[edge]]
cell = "o21ai_2"
related = "A1"
out_edge = "rise"
state = "A2=0&B1=1"
points = [
  { slew_ps = 10, load_ff = 100, kits = ["sky130hd"] },
  { slew_ps = 10, load_ff = 66, kits = ["sky130hdll"] },
  { slew_ps = 100, load_ff = 5 },
  { slew_ps = 94, load_ff = 1.8 },
]
vectors = [
  { corner = "h1" },
  { corner = "h2" },
  { corner = "h3" },
  { alpha = { A1 = 0.5, A2 = 1.0, B1 = 0.75 }, age_h = 0.8 },
  { alpha = { A1 = 0.5, A2 = 0.5, B1 = 0.0 }, age_h = 1.0 },
  { alpha = { A1 = 0.5, A2 = 0.5, B1 = 1.0 }, age_h = 1.0 },
  { alpha = { A1 = 1.0, A2 = 0.2, B1 = 0.5 }, age_h = 0.9 },
  { alpha = { A1 = 0.5, A2 = 1.0, B1 = 0.5 }, age_h = 0.7 },
  { alpha = { A1 = 1.0, A2 = 0.8, B1 = 0.5 }, age_h = 0.5 },
  { alpha = { A1 = 0.97, A2 = 0.05, B1 = 0.5 }, age_h = 1.0 },
  { alpha = { A1 = 0.05, A2 = 0.97, B1 = 0.5 }, age_h = 1.0 },
]

# o21ai_2 B1->Y rise in its two side states, each with two active groups: B1 and the A input held
# at 0
[[edge]]
cell = "o21ai_2"
related = "B1"
out_edge = "rise"
state = "A1=0&A2=1"
points = [
  { slew_ps = 30, load_ff = 30 },
  { slew_ps = 10, load_ff = 100, kits = ["sky130hd"] },
  { slew_ps = 10, load_ff = 66, kits = ["sky130hdll"] },
  { slew_ps = 94, load_ff = 1.8 },
]
vectors = [
  { corner = "h1" },
  { corner = "h2" },
  { corner = "h3" },
  { alpha = { A1 = 1.0, A2 = 0.5, B1 = 0.2 }, age_h = 0.9 },
  { alpha = { A1 = 0.5, A2 = 0.5, B1 = 1.0 }, age_h = 0.7 },
  { alpha = { A1 = 0.8, A2 = 0.5, B1 = 1.0 }, age_h = 0.5 },
  { alpha = { A1 = 0.05, A2 = 0.5, B1 = 0.97 }, age_h = 1.0 },
  { alpha = { A1 = 0.97, A2 = 0.5, B1 = 0.05 }, age_h = 1.0 },
]

[[edge]]
cell = "o21ai_2"
related = "B1"
out_edge = "rise"
state = "A1=1&A2=0"
points = [
  { slew_ps = 30, load_ff = 30 },
  { slew_ps = 10, load_ff = 100, kits = ["sky130hd"] },
  { slew_ps = 10, load_ff = 66, kits = ["sky130hdll"] },
  { slew_ps = 94, load_ff = 1.8 },
]
vectors = [
  { corner = "h1" },
  { corner = "h2" },
  { corner = "h3" },
  { alpha = { A1 = 0.5, A2 = 1.0, B1 = 0.2 }, age_h = 0.9 },
  { alpha = { A1 = 0.5, A2 = 0.5, B1 = 1.0 }, age_h = 0.7 },
  { alpha = { A1 = 0.5, A2 = 0.8, B1 = 1.0 }, age_h = 0.5 },
  { alpha = { A1 = 0.5, A2 = 0.05, B1 = 0.97 }, age_h = 1.0 },
  { alpha = { A1 = 0.5, A2 = 0.97, B1 = 0.05 }, age_h = 1.0 },
]

# nand2_1 rises, each with one active group, so the model is D_all at that group's x
[[edge]]
cell = "nand2_1"
related = "A"
out_edge = "rise"
state = "B=1"
points = [{ slew_ps = 30, load_ff = 30 }]
vectors = [
  { corner = "h1" },
  { corner = "h2" },
  { corner = "h3" },
  { alpha = { A = 0.1, B = 1.0 }, age_h = 1.0 },
  { alpha = { A = 1.0, B = 0.1 }, age_h = 1.0 },
]

[[edge]]
cell = "nand2_1"
related = "B"
out_edge = "rise"
state = "A=1"
points = [{ slew_ps = 30, load_ff = 30 }]
vectors = [
  { corner = "h1" },
  { corner = "h2" },
  { corner = "h3" },
  { alpha = { A = 0.1, B = 1.0 }, age_h = 1.0 },
  { alpha = { A = 1.0, B = 0.1 }, age_h = 1.0 },
]

# nor4_1 A->Y rise through the four-high pMOS stack, for the choice of form only. x = (0, 1, 1, 1)
# is the case of review Q3.
[[edge]]
cell = "nor4_1"
related = "A"
out_edge = "rise"
state = "B=0&C=0&D=0"
points = [
  { slew_ps = 10, load_ff = 30, kits = ["sky130hd"] },
  { slew_ps = 10, load_ff = 19, kits = ["sky130hdll"] },
  { slew_ps = 100, load_ff = 5 },
]
vectors = [
  { alpha = { A = 0.0, B = 1.0, C = 1.0, D = 1.0 }, age_h = 1.0 },
  { corner = "h1" },
  { corner = "h2" },
  { corner = "h3" },
  { alpha = { A = 1.0, B = 0.0, C = 1.0, D = 1.0 }, age_h = 1.0 },
  { alpha = { A = 1.0, B = 1.0, C = 1.0, D = 0.1 }, age_h = 1.0 },
]
