# Size sweep 1: source W=12 um, L=0.15 um in N=1, cascode W=0.84 um in 2 finger(s)
[source]
w_um = 12.0
l_um = 0.15
n_sub = 1

[cascode]
w_um = 0.84
l_um = 1.0
fingers = 2

[switch]
w_um = 2.0
l_um = 0.15

[driver]
wp_um = 0.84
wn_um = 0.42
l_um = 0.15
