# Size sweep 2: source L=0.3 um in N=2, cascode W=2.0 um in 1 finger(s)
[source]
w_um = 24.0
l_um = 0.3
n_sub = 2

[cascode]
w_um = 2.0
l_um = 1.0
fingers = 1

[switch]
w_um = 2.0
l_um = 0.15

[driver]
wp_um = 0.84
wn_um = 0.42
l_um = 0.15
