dac4 rout bench

.param iref=5u

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* reference current drawn out of IREF
iref iref 0 {iref}

* dac4 with cell u0 on, every other cell and the spare steered to IOUTN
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
voutp outp 0 0.7 ac 1

* KLU solves the extracted block about 2.5 times faster than the default solver
.options klu

.control
* bias point with IOUTP at 0.7 V
op
let vbp_v = v(iref)
let vbc_v = v(xdut.vbc)
let iout_ua = i(voutp)*1e6
print vbp_v
print vbc_v
print iout_ua
destroy $curplot

* step IOUTP and take Rout from a 1 Hz small-signal run, because a DC difference of a 5 uA current is too coarse
let vo = 0.3 + 0.05*vector(17)
let n = length(vo)
let k = 0
set rmin = 1e30
set vmin = 0
while k < n
  let vnow = vo[k]
  alter voutp dc = vnow
  ac lin 1 1 1
  let rnow = -1/real(i(voutp))
  * print every point for the datasheet's Rout plot
  let rnow_mohm = rnow/1e6
  echo "rout point: $&vnow V $&rnow_mohm MOhm"
  if rnow < $rmin
    set rmin = "$&rnow"
    set vmin = "$&vnow"
  end
  destroy $curplot
  let k = k + 1
end

* least Rout and where it occurs
let rout_min_mohm = $rmin/1e6
let rout_vout_v = $vmin
print rout_min_mohm
print rout_vout_v
.endc
.end
