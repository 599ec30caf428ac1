dac4 ngspice start and operating-point time

.param iref=5u

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* reference current drawn out of IREF
iref iref 0 {iref}

* dac4 with cell u0 on, every other cell and the spare steered to IOUTN, as in the rout bench
xdut vdd vddd 0 iref outp outn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 tsp dac4
vt0 t0 0 {vdd}
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 0
vt7 t7 0 0
vt8 t8 0 0
vt9 t9 0 0
vt10 t10 0 0
vt11 t11 0 0
vt12 t12 0 0
vt13 t13 0 0
vt14 t14 0 0
vtsp tsp 0 0
voutn outn 0 0.7
voutp outp 0 0.7

.options klu

.control
* time since the start (model loading, netlist parsing and setup), printed with the rest of rusage
rusage all

* first operating point, at IOUTP 0.7 V
op
let iout_ua = i(voutp)*1e6
let vbc_v = v(xdut.vbc)
let vbp_v = v(iref)
print iout_ua vbc_v vbp_v
destroy $curplot
rusage all

* 17 more operating points, IOUTP from 0.3 to 1.1 V
let vo = 0.3 + 0.05*vector(17)
let k = 0
while k < 17
  let vnow = vo[k]
  alter voutp dc = vnow
  op
  destroy $curplot
  let k = k + 1
end
rusage all
.endc
.end
