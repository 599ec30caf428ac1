# Expected unit sizes: source W=21.72 um, L=8.36 um in 4 sub-devices
[source]
w_um = 21.72
l_um = 8.36
n_sub = 4

[cascode]
w_um = 10.0
l_um = 1.0
fingers = 2

[switch]
w_um = 2.0
l_um = 0.15

[driver]
wp_um = 0.84
wn_um = 0.42
l_um = 0.15
