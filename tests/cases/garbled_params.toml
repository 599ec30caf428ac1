[source]
w_um = 24.0
l_um = 7.2
n_sub = 4

[cascode
w_um = 10.0
