dac4 unit bench

.param iref=5u

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* reference current drawn out of IREF
iref iref 0 {iref}

* dac4 with cell u8 alone on IOUTP, the other 14 units and the spare on IOUTN
xdut vdd vddd 0 iref outp outn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 tsp dac4
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 0
vt7 t7 0 0
vt8 t8 0 {vdd}
vt9 t9 0 0
vt10 t10 0 0
vt11 t11 0 0
vt12 t12 0 0
vt13 t13 0 0
vt14 t14 0 0
vtsp tsp 0 0
voutp outp 0 0.7
voutn outn 0 0.7

.options klu

.control
op

* cell u8 against the mean of the other 15 cells, so that u8 is not part of its own reference
let ioutp_ua = i(voutp)*1e6
let ioutn_ua = i(voutn)*1e6
let irel = 15*ioutp_ua/ioutn_ua
print ioutp_ua
print ioutn_ua
print irel
.endc
.end
