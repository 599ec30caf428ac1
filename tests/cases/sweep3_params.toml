# Size sweep 3: source L=1.0 um in N=6, cascode W=4.0 um in 2 finger(s)
[source]
w_um = 24.0
l_um = 1.0
n_sub = 6

[cascode]
w_um = 4.0
l_um = 1.0
fingers = 2

[switch]
w_um = 2.0
l_um = 0.15

[driver]
wp_um = 0.84
wn_um = 0.42
l_um = 0.15
