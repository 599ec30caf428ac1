# A 24 um source in one sub-device, too wide for one well tie
[source]
w_um = 24.0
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
