dac4 settling bench

.param iref=5u
* load sizes, set below at each corner until the replicas read 10 kOhm and 1 pF
.param rw=1.41 rl=6.7 cw=22.2

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* reference current drawn out of IREF
iref iref 0 {iref}

* dac4 stepped from code 0 to 15 at 10 ns and back to 0 at 160 ns: T0 to T14 together, 100 ps edges, the spare on
* IOUTN throughout
xdut vdd vddd 0 iref outp outn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 tsp dac4
vt0 t0 0 pulse(0 {vdd} 10n 100p 100p 149.9n 1u)
vt1 t1 0 pulse(0 {vdd} 10n 100p 100p 149.9n 1u)
vt2 t2 0 pulse(0 {vdd} 10n 100p 100p 149.9n 1u)
vt3 t3 0 pulse(0 {vdd} 10n 100p 100p 149.9n 1u)
vt4 t4 0 pulse(0 {vdd} 10n 100p 100p 149.9n 1u)
vt5 t5 0 pulse(0 {vdd} 10n 100p 100p 149.9n 1u)
vt6 t6 0 pulse(0 {vdd} 10n 100p 100p 149.9n 1u)
vt7 t7 0 pulse(0 {vdd} 10n 100p 100p 149.9n 1u)
vt8 t8 0 pulse(0 {vdd} 10n 100p 100p 149.9n 1u)
vt9 t9 0 pulse(0 {vdd} 10n 100p 100p 149.9n 1u)
vt10 t10 0 pulse(0 {vdd} 10n 100p 100p 149.9n 1u)
vt11 t11 0 pulse(0 {vdd} 10n 100p 100p 149.9n 1u)
vt12 t12 0 pulse(0 {vdd} 10n 100p 100p 149.9n 1u)
vt13 t13 0 pulse(0 {vdd} 10n 100p 100p 149.9n 1u)
vt14 t14 0 pulse(0 {vdd} 10n 100p 100p 149.9n 1u)
vtsp tsp 0 0

* each output loaded by the kit's res_xhigh_po to ground, its body on ground, in parallel with a cap_mim_m3_1
xrp outp 0 0 sky130_fd_pr__res_xhigh_po w={rw} l={rl}
xcp outp 0 sky130_fd_pr__cap_mim_m3_1 w={cw} l={cw}
xrn outn 0 0 sky130_fd_pr__res_xhigh_po w={rw} l={rl}
xcn outn 0 sky130_fd_pr__cap_mim_m3_1 w={cw} l={cw}

* replicas of the same sizes that the load is read on: the resistor at the full-scale output of 0.75 V,
* the capacitor by 1 V of AC at 1 MHz
vrm rm 0 0.75
xrm rm 0 0 sky130_fd_pr__res_xhigh_po w={rw} l={rl}
vcm cm 0 0 ac 1
xcm cm 0 sky130_fd_pr__cap_mim_m3_1 w={cw} l={cw}

* start every operating point near the true one: the resistor model's voltage term turns its body negative near
* 50 V, and from a cold start the extracted block's operating point can land there (IOUTP at -1520 V at tt_27)
.nodeset v(outp)=0 v(outn)=0.8

.options klu noinit

.control
set numdgt=10

* size the load: scale the resistor's length and the capacitor's side until both read within 0.1 %,
* at most eight passes; a load that does not get within 1 % prints no settling figure, so the row has no value
set length = 6.7
set side = 22.2
let pass = 0
let sized = 0
while pass < 8
  op
  let r_read = 0.75/(-i(vrm))*1e-3
  set r_kohm = "$&r_read"
  destroy $curplot
  ac lin 1 1e6 1e6
  let c_read = imag(-i(vcm))/(2*pi*1e6)*1e12
  set c_pf = "$&c_read"
  destroy $curplot
  echo "settle: pass $&pass, l = $length um, side = $side um, r_load = $r_kohm kOhm, c_load = $c_pf pF"
  let r_error = abs($r_kohm/10 - 1)
  let c_error = abs($c_pf - 1)
  if r_error < 1e-3 & c_error < 1e-3
    let sized = 1
    break
  end
  let new_length = $length*10/$r_kohm
  let new_side = $side*sqrt(1/$c_pf)
  set length = "$&new_length"
  set side = "$&new_side"
  alterparam rl = $length
  alterparam cw = $side
  reset
  let pass = pass + 1
end
if sized = 0
  echo "settle: the load did not reach 10 kOhm and 1 pF within 0.1 % in 8 passes"
end
let r_load_kohm = $r_kohm
let c_load_pf = $c_pf
print r_load_kohm
print c_load_pf

* step the code up and down with 10 ps at most between points, then read each edge's settling from its
* midpoint until IOUTP stays within 0.5 LSB (2.5 uA through 10 kOhm, 25 mV) of its value at the window's end
tran 10p 310n 0 10p
meas tran v_high find v(outp) at=159.9n
meas tran v_low find v(outp) at=309.9n
let err_rise = abs(v(outp) - v_high)
let err_fall = abs(v(outp) - v_low)
meas tran t_rise when err_rise=0.025 cross=last from=10.05n to=159.9n
meas tran t_fall when err_fall=0.025 cross=last from=160.05n to=309.9n
let t_rise_ns = (t_rise - 10.05n)*1e9
let t_fall_ns = (t_fall - 160.05n)*1e9
print t_rise_ns
print t_fall_ns
let t_settle_ns = t_rise_ns
if t_fall_ns > t_rise_ns
  let t_settle_ns = t_fall_ns
end
* print the figure only for a load within 1 % and end values of a working block, full scale within 0.7 to 0.8 V
* (75 uA through 10 kOhm) and code 0 within 25 mV of ground
let loaded = 0
if abs(r_load_kohm/10 - 1) < 1e-2 & abs(c_load_pf - 1) < 1e-2
  let loaded = 1
end
let working = 0
if v_high > 0.7 & v_high < 0.8 & abs(v_low) < 0.025
  let working = 1
end
if loaded & working
  print t_settle_ns
else
  echo "settle: no figure, the load or the end values are out of range"
end
.endc
.end
