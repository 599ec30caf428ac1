dac4 substrate bench

.param iref=5u

* supplies on the bench's clean ground, and 1 V of AC on VSS alone
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vss vss 0 0 ac 1

* reference current drawn out of IREF
iref iref 0 {iref}

* dac4 at full scale: u0 to u14 on IOUTP, the spare on IOUTN
xdut vdd vddd vss iref outp outn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 tsp dac4
vt0 t0 0 {vdd}
vt1 t1 0 {vdd}
vt2 t2 0 {vdd}
vt3 t3 0 {vdd}
vt4 t4 0 {vdd}
vt5 t5 0 {vdd}
vt6 t6 0 {vdd}
vt7 t7 0 {vdd}
vt8 t8 0 {vdd}
vt9 t9 0 {vdd}
vt10 t10 0 {vdd}
vt11 t11 0 {vdd}
vt12 t12 0 {vdd}
vt13 t13 0 {vdd}
vt14 t14 0 {vdd}
vtsp tsp 0 0
voutp outp 0 0.7
voutn outn 0 0.7

* nfet_01v8 source of the unit source's size, with only its body on VSS and its gate voltage found below
* for 5 uA; allcal build dac4 writes the size beside the block
.include $ROOT/build/dac4/unit_source.spice
vgn gn 0 0.6
vdn dn 0 0.7
xn dn gn 0 vss sky130_fd_pr__nfet_01v8 W={unit_w_sub} L={unit_l} m={unit_n_sub}

.options klu

.control
* find the nfet gate voltage for 5 uA by secant steps on the log of its current
set va = 0.5
set vb = 0.6
alter vgn dc = $va
op
let la = ln(-i(vdn)/5e-6)
set la = "$&la"
destroy $curplot
let k = 0
set found = 0
while k < 20
  alter vgn dc = $vb
  op
  let lb = ln(-i(vdn)/5e-6)
  if abs(lb) < 1e-4
    set found = 1
    destroy $curplot
    break
  end
  let vnext = $vb - lb*($vb - $va)/(lb - $la)
  set va = $vb
  set la = "$&lb"
  set vb = "$&vnext"
  destroy $curplot
  let k = k + 1
end
if $found = 0
  echo "substrate: the nfet gate search did not reach 5 uA"
  quit 1
end

* operating point at the found gate voltage
alter vgn dc = $vb
op
let vgn_v = v(gn)
let idn_ua = -i(vdn)*1e6
let iout_ua = i(voutp)*1e6
let gmbs_over_id = @m.xn.msky130_fd_pr__nfet_01v8[gmbs]/(-i(vdn))
print vgn_v
print idn_ua
print iout_ua
print gmbs_over_id
set idn = "$&idn_ua"
destroy $curplot

* relative current change per volt of VSS, the nfet over its drain current and the block over 15 units
ac dec 10 1k 100meg
let nfet_rel = mag(i(vdn))/($idn*1e-6)
let block_rel = mag(i(voutp))/75e-6
let ratio = nfet_rel/block_rel
let ratio_min = vecmin(ratio)
let n = length(ratio)
let k = 0
while k < n
  if ratio[k] = ratio_min
    let ratio_min_hz = real(frequency[k])
  end
  let k = k + 1
end
let nfet_rel_1k_per_v = nfet_rel[0]
let block_rel_1k_per_v = block_rel[0]
let nfet_rel_100meg_per_v = nfet_rel[n - 1]
let block_rel_100meg_per_v = block_rel[n - 1]
let ratio_1k = ratio[0]
let ratio_100meg = ratio[n - 1]
print nfet_rel_1k_per_v
print block_rel_1k_per_v
print nfet_rel_100meg_per_v
print block_rel_100meg_per_v
print ratio_1k
print ratio_100meg
print ratio_min_hz
print ratio_min
.endc
.end
