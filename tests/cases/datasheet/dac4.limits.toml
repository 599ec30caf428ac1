# dac4 specification, with the inl and dnl rows on the four Monte Carlo samples of the datasheet case
# 4-bit unary PMOS current-steering DAC core, 15 unit cells and one spare, at 1.8 V and Iref 5 uA
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt_m40"
process = "tt"
vdd = 1.8
temp = -40

[[corner]]
name = "tt_27"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "tt_125"
process = "tt"
vdd = 1.8
temp = 125

[[corner]]
name = "ss_m40"
process = "ss"
vdd = 1.8
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ss_27"
process = "ss"
vdd = 1.8
temp = 27
res = "high"
cap = "high"

[[corner]]
name = "ss_125"
process = "ss"
vdd = 1.8
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "ff_m40"
process = "ff"
vdd = 1.8
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ff_27"
process = "ff"
vdd = 1.8
temp = 27
res = "low"
cap = "low"

[[corner]]
name = "ff_125"
process = "ff"
vdd = 1.8
temp = 125
res = "low"
cap = "low"

[[spec]]
name = "unit_sigma"
about = "unit-current sigma(dI/I), Monte Carlo on the extracted block"
figure = "unit.irel"
samples = 40
statistic = "sigma/mean"
max = 0.005

[[spec]]
name = "inl"
about = "3-sigma of max|INL| over codes"
figure = "static.inl_max_lsb"
unit = "LSB"
samples = 4
statistic = "3sigma"
max = 0.25

[[spec]]
name = "dnl"
about = "3-sigma of max|DNL| over codes"
figure = "static.dnl_max_lsb"
unit = "LSB"
samples = 4
statistic = "3sigma"
max = 0.25

[[spec]]
name = "rout"
about = "unit output resistance, least value over 0.3 to 1.1 V output"
figure = "rout.rout_min_mohm"
unit = "MOhm"
min = 20

[[spec]]
name = "rout_design"
about = "unit output resistance held to ten times the rout row, least value over 0.3 to 1.1 V output"
figure = "rout.rout_min_mohm"
unit = "MOhm"
min = 200

[[spec]]
name = "full_scale"
about = "full-scale current error against 15 x Iref"
figure = "static.fs_err_pct"
unit = "%"
min = -2
max = 2

[[spec]]
name = "fs_tracking"
about = "full-scale current error against 15 x Iref at every Iref of the tracking bench, 2.5 to 7.5 uA"
figure = "fstrack.fs_err_pct"
unit = "%"
min = -2
max = 2

[[spec]]
name = "supply_constant"
about = "spread of the VDD current over codes 0 to 15 and both output settings, in LSB: constant total current through differential switches"
figure = "supply.idd_spread_lsb"
unit = "LSB"
max = 0.05

[[spec]]
name = "substrate"
about = "least ratio, 1 kHz to 100 MHz, of an nfet_01v8 unit source's relative current change per volt of VSS (its body alone on VSS) to the block's at full scale: P-type sources in their own n-well"
figure = "substrate.ratio_min"
min = 10

[[spec]]
name = "area"
about = "active area of dac4"
figure = "dac4.area_um2"
unit = "um2"
max = 20000

[[spec]]
name = "settling"
about = "settling to 0.5 LSB into 10 kOhm and 1 pF"
figure = "settle.t_settle_ns"
unit = "ns"
max = 50
stretch = true
