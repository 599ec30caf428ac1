wall_s = 125
cores = 2
commit = "case"
samples = 3
