# Cell sizes whose source width does not split evenly into three sub-devices
[source]
w_um = 24.013
l_um = 7.204
n_sub = 3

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
