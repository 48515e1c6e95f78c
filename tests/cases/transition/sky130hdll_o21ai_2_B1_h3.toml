# Direct ngspice runs of tests/cases/transition/sky130hdll_o21ai_2_B1_h3.sp, written by `make transition-values at commit 6a7c74b`; do not edit.
# Seconds and farads; each run is one table entry in one side state.
deck = "tests/cases/transition/sky130hdll_o21ai_2_B1_h3.sp"

[[run]]
state = "A1=1&A2=0"
slew_s = 9.391e-11
load_f = 1.052e-15
delay_s = 6.11455e-11
transition_s = 4.68864e-11

[[run]]
state = "A1=0&A2=1"
slew_s = 9.391e-11
load_f = 1.052e-15
delay_s = 6.08424e-11
transition_s = 3.7224e-11

[[run]]
state = "A1=1&A2=1"
slew_s = 9.391e-11
load_f = 1.052e-15
delay_s = 6.06811e-11
transition_s = 3.73381e-11

[[run]]
state = "A1=1&A2=0"
slew_s = 9.391e-11
load_f = 2.214e-15
delay_s = 6.65204e-11
transition_s = 5.53317e-11

[[run]]
state = "A1=0&A2=1"
slew_s = 9.391e-11
load_f = 2.214e-15
delay_s = 6.62122e-11
transition_s = 4.48595e-11

[[run]]
state = "A1=1&A2=1"
slew_s = 9.391e-11
load_f = 2.214e-15
delay_s = 6.59976e-11
transition_s = 4.494e-11

[[run]]
state = "A1=1&A2=0"
slew_s = 2.121e-10
load_f = 7.231e-15
delay_s = 1.34932e-10
transition_s = 1.07302e-10

[[run]]
state = "A1=0&A2=1"
slew_s = 2.121e-10
load_f = 7.231e-15
delay_s = 1.34627e-10
transition_s = 9.34839e-11

[[run]]
state = "A1=1&A2=1"
slew_s = 2.121e-10
load_f = 7.231e-15
delay_s = 1.34416e-10
transition_s = 9.36545e-11

[[run]]
state = "A1=1&A2=0"
slew_s = 2.121e-10
load_f = 9.803e-15
delay_s = 1.46383e-10
transition_s = 1.25723e-10

[[run]]
state = "A1=0&A2=1"
slew_s = 2.121e-10
load_f = 9.803e-15
delay_s = 1.46075e-10
transition_s = 1.10331e-10

[[run]]
state = "A1=1&A2=1"
slew_s = 2.121e-10
load_f = 9.803e-15
delay_s = 1.45813e-10
transition_s = 1.10473e-10

[[run]]
state = "A1=1&A2=0"
slew_s = 4.791e-10
load_f = 2.063e-14
delay_s = 2.98342e-10
transition_s = 2.37959e-10

[[run]]
state = "A1=0&A2=1"
slew_s = 4.791e-10
load_f = 2.063e-14
delay_s = 2.98023e-10
transition_s = 2.17451e-10

[[run]]
state = "A1=1&A2=1"
slew_s = 4.791e-10
load_f = 2.063e-14
delay_s = 2.9779e-10
transition_s = 2.17641e-10

[[run]]
state = "A1=1&A2=0"
slew_s = 7.36e-11
load_f = 1.526e-15
delay_s = 5.55602e-11
transition_s = 4.79257e-11

[[run]]
state = "A1=0&A2=1"
slew_s = 7.36e-11
load_f = 1.526e-15
delay_s = 5.52508e-11
transition_s = 3.79285e-11

[[run]]
state = "A1=1&A2=1"
slew_s = 7.36e-11
load_f = 1.526e-15
delay_s = 5.50257e-11
transition_s = 3.79899e-11
