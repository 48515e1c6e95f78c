# Direct ngspice runs of tests/cases/transition/sky130hd_o21ai_2_B1_h3.sp, written by `make transition-values at commit 6a7c74b`; do not edit.
# Seconds and farads; each run is one table entry in one side state.
deck = "tests/cases/transition/sky130hd_o21ai_2_B1_h3.sp"

[[run]]
state = "A1=1&A2=0"
slew_s = 9.391e-11
load_f = 5.58e-15
delay_s = 8.55116e-11
transition_s = 6.1286e-11

[[run]]
state = "A1=0&A2=1"
slew_s = 9.391e-11
load_f = 5.58e-15
delay_s = 8.51801e-11
transition_s = 5.09769e-11

[[run]]
state = "A1=1&A2=1"
slew_s = 9.391e-11
load_f = 5.58e-15
delay_s = 8.49366e-11
transition_s = 5.10788e-11

[[run]]
state = "A1=1&A2=0"
slew_s = 2.121e-10
load_f = 1.247e-14
delay_s = 1.70545e-10
transition_s = 1.13559e-10

[[run]]
state = "A1=0&A2=1"
slew_s = 2.121e-10
load_f = 1.247e-14
delay_s = 1.70182e-10
transition_s = 1.00284e-10

[[run]]
state = "A1=1&A2=1"
slew_s = 2.121e-10
load_f = 1.247e-14
delay_s = 1.69948e-10
transition_s = 1.00429e-10

[[run]]
state = "A1=1&A2=0"
slew_s = 2.121e-10
load_f = 2.017e-14
delay_s = 2.01571e-10
transition_s = 1.50782e-10

[[run]]
state = "A1=0&A2=1"
slew_s = 2.121e-10
load_f = 2.017e-14
delay_s = 2.01234e-10
transition_s = 1.35689e-10

[[run]]
state = "A1=1&A2=1"
slew_s = 2.121e-10
load_f = 2.017e-14
delay_s = 2.00925e-10
transition_s = 1.35803e-10

[[run]]
state = "A1=1&A2=0"
slew_s = 4.791e-10
load_f = 2.787e-14
delay_s = 3.6018e-10
transition_s = 2.2863e-10

[[run]]
state = "A1=0&A2=1"
slew_s = 4.791e-10
load_f = 2.787e-14
delay_s = 3.59782e-10
transition_s = 2.12694e-10

[[run]]
state = "A1=1&A2=1"
slew_s = 4.791e-10
load_f = 2.787e-14
delay_s = 3.59565e-10
transition_s = 2.12851e-10

[[run]]
state = "A1=1&A2=0"
slew_s = 1.5e-10
load_f = 7e-15
delay_s = 1.18026e-10
transition_s = 7.73381e-11

[[run]]
state = "A1=0&A2=1"
slew_s = 1.5e-10
load_f = 7e-15
delay_s = 1.17648e-10
transition_s = 6.63015e-11

[[run]]
state = "A1=1&A2=1"
slew_s = 1.5e-10
load_f = 7e-15
delay_s = 1.17432e-10
transition_s = 6.6453e-11
