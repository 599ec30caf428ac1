dac4 output capacitance at code 0 and 15

.param iref=5u code=0 vout=0.375

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* reference current drawn out of IREF
iref iref 0 {iref}

* dac4 with T0 to T14 all at {code}, the spare on IOUTN, IOUTP held at {vout} with 1 V of AC, IOUTN at 0.4 V
xdut vdd vddd 0 iref outp outn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 tsp dac4
vt0 t0 0 {code}
vt1 t1 0 {code}
vt2 t2 0 {code}
vt3 t3 0 {code}
vt4 t4 0 {code}
vt5 t5 0 {code}
vt6 t6 0 {code}
vt7 t7 0 {code}
vt8 t8 0 {code}
vt9 t9 0 {code}
vt10 t10 0 {code}
vt11 t11 0 {code}
vt12 t12 0 {code}
vt13 t13 0 {code}
vt14 t14 0 {code}
vtsp tsp 0 0
voutp outp 0 dc {vout} ac 1
voutn outn 0 0.4

.options klu

.control
set numdgt=6
op
let supply = v(vdd)
set high = "$&supply"
destroy $curplot

* read the capacitance into IOUTP at 10 MHz at code 0 (every cell on IOUTN) and code 15 (u0 to u14 on IOUTP),
* with IOUTP at the bottom, middle and near the top of the settle bench's swing
foreach code 0 15
  foreach vout 0.05 0.375 0.7
    if $code = 0
      alterparam code = 0
    else
      alterparam code = $high
    end
    alterparam vout = $vout
    reset
    ac lin 1 10e6 10e6
    let c_ff = imag(-i(voutp))/(2*pi*10e6)*1e15
    let millivolts = $vout*1000
    echo "c_out_ff_code{$code}_mv$&millivolts = $&c_ff"
    destroy $curplot
  end
end
.endc
.end
