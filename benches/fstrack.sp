dac4 full-scale tracking bench

.param iref=5u

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* reference current drawn out of IREF, stepped below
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
set numdgt=10
op
let supply = v(vdd)
set high = "$&supply"
destroy $curplot

* codes 0 and 15 at each reference current, in this one process;
* allcal bench fstrack turns the printed currents into the full-scale error at each Iref
let step = 1
foreach current 2.5e-6 5e-6 7.5e-6
  alter iref dc = $current
  let input = 0
  while input < 15
    alter vt$&input dc = 0
    let input = input + 1
  end
  op
  let iref_ua_step$&step = @iref[dc]*1e6
  let ioutp_ua_code0_step$&step = i(voutp)*1e6
  print iref_ua_step$&step
  print ioutp_ua_code0_step$&step
  destroy $curplot

  let input = 0
  while input < 15
    alter vt$&input dc = $high
    let input = input + 1
  end
  op
  let ioutp_ua_code15_step$&step = i(voutp)*1e6
  print ioutp_ua_code15_step$&step
  destroy $curplot
  let step = step + 1
end
.endc
.end
