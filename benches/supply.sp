dac4 supply bench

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
voutp outp 0 0.3
voutn outn 0 1.1

* A spread of 0.05 LSB is 2.7 ppm of the VDD current, so the operating points converge far below it
.options klu reltol=1e-8 abstol=1e-15

.control
set numdgt=12
op
let supply = v(vdd)
set high = "$&supply"
destroy $curplot

* every code with IOUTP low and IOUTN high, then every code with the outputs the other way round;
* allcal bench supply turns the printed currents into the spread of the VDD current in LSB
let setting = 0
while setting < 2
  if setting = 0
    set side = low
  else
    set side = high
    alter voutp dc = 1.1
    alter voutn dc = 0.3
  end
  let input = 0
  while input < 15
    alter vt$&input dc = 0
    let input = input + 1
  end
  let k = 0
  while k <= 15
    if k > 0
      let input = k - 1
      alter vt$&input dc = $high
    end
    op
    let idd_ua_{$side}_code$&k = -i(vdd)*1e6
    let iddd_ua_{$side}_code$&k = -i(vddd)*1e6
    let ioutp_ua_{$side}_code$&k = i(voutp)*1e6
    let ioutn_ua_{$side}_code$&k = i(voutn)*1e6
    print idd_ua_{$side}_code$&k
    print iddd_ua_{$side}_code$&k
    print ioutp_ua_{$side}_code$&k
    print ioutn_ua_{$side}_code$&k
    destroy $curplot
    let k = k + 1
  end
  let setting = setting + 1
end
.endc
.end
