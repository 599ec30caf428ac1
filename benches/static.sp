dac4 static bench

.param iref=5u

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* reference current drawn out of IREF
iref iref 0 {iref}

* dac4 at code 0, every input low, the spare on IOUTN throughout
xdut vdd vddd 0 iref outp outn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 tsp dac4
vt0 t0 0 0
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
voutp outp 0 0.7
voutn outn 0 0.7

.options klu

.control
* code 0, and the reference current that full scale is judged against
op
let supply = v(vdd)
set high = "$&supply"
let iref_ua = @iref[dc]*1e6
let ioutp_ua_code0 = i(voutp)*1e6
print iref_ua
print ioutp_ua_code0
destroy $curplot

* code k drives T0 to T(k-1) high, one more input at each step, in this one process;
* allcal bench static turns the printed currents into INL, DNL, full-scale error and LSB
let k = 1
while k <= 15
  let input = k - 1
  alter vt$&input dc = $high
  op
  let ioutp_ua_code$&k = i(voutp)*1e6
  print ioutp_ua_code$&k
  destroy $curplot
  let k = k + 1
end
.endc
.end
