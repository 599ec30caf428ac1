dac4 supply rejection with MIM caps on the bias lines

* MIM caps from VBP and from VBC to VDD, the top plate on the bias line
* Each setting places nvbp caps on VBP or nvbc caps on VBC, each wcap um square. 0.5 pF is one of
* 15.66 um, 1 pF one of 22.21 um, 2 pF two of 22.21 um, 4 pF three and 8 pF six of 25.67 um.
.param nvbp=0 nvbc=0 wcap=22.21
xmimp vbp vdd sky130_fd_pr__cap_mim_m3_1 w={wcap} l={wcap} m={nvbp}
xmimc vbc vdd sky130_fd_pr__cap_mim_m3_1 w={wcap} l={wcap} m={nvbc}

* supplies, 1 V of AC on both
vdd vdd 0 {vdd} ac 1
vddd vddd 0 {vdd} ac 1

* reference branch, T high, both outputs on VBP
xref vdd vddd 0 vbp vbc vddd vbp vbp dac4_unit
iref vbp 0 5u

* cascode gate from the wide-swing bias
xbias vdd 0 vbp vbc dac4_bias

* the other 15 units of the array, which load VBP and VBC, T high
xu1 vdd vddd 0 vbp vbc vddd hold hold dac4_unit
xu2 vdd vddd 0 vbp vbc vddd hold hold dac4_unit
xu3 vdd vddd 0 vbp vbc vddd hold hold dac4_unit
xu4 vdd vddd 0 vbp vbc vddd hold hold dac4_unit
xu5 vdd vddd 0 vbp vbc vddd hold hold dac4_unit
xu6 vdd vddd 0 vbp vbc vddd hold hold dac4_unit
xu7 vdd vddd 0 vbp vbc vddd hold hold dac4_unit
xu8 vdd vddd 0 vbp vbc vddd hold hold dac4_unit
xu9 vdd vddd 0 vbp vbc vddd hold hold dac4_unit
xu10 vdd vddd 0 vbp vbc vddd hold hold dac4_unit
xu11 vdd vddd 0 vbp vbc vddd hold hold dac4_unit
xu12 vdd vddd 0 vbp vbc vddd hold hold dac4_unit
xu13 vdd vddd 0 vbp vbc vddd hold hold dac4_unit
xu14 vdd vddd 0 vbp vbc vddd hold hold dac4_unit
xu15 vdd vddd 0 vbp vbc vddd hold hold dac4_unit
vhold hold 0 0.7

* unit under test, T high, both outputs held at 0.7 V
xdut vdd vddd 0 vbp vbc vddd outp outn dac4_unit
voutp outp 0 0.7
voutn outn 0 0.7

.control
* bias point
op
let vbp_v = v(vbp)
let vbc_v = v(vbc)
let iout_ua = i(voutp)*1e6
print vbp_v
print vbc_v
print iout_ua
destroy all

* AC output current per volt of supply at 1 kHz, 100 kHz, 1 MHz and 10 MHz for each setting, in nA/V,
* and the swing of each bias line against VDD at 1 MHz, in mV/V
set unit = _na
set swing = _mv
compose on_vbp values 0 1 1 2 3 0 0 0 0 0
compose on_vbc values 0 0 0 0 0 1 1 2 3 6
compose widths values 22.21 15.66 22.21 22.21 25.67 15.66 22.21 22.21 25.67 25.67
let k = 0
foreach setting none vbp_0p5p vbp_1p vbp_2p vbp_4p vbc_0p5p vbc_1p vbc_2p vbc_4p vbc_8p
  let pnow = on_vbp[k]
  let cnow = on_vbc[k]
  let wnow = widths[k]
  alterparam nvbp = $&pnow
  alterparam nvbc = $&cnow
  alterparam wcap = $&wnow
  reset
  ac dec 1 1k 10meg
  let iac = mag(i(voutp))*1e9
  let at_1k = iac[0]
  let at_100k = iac[2]
  let at_1meg = iac[3]
  let at_10meg = iac[4]
  let vbp_1meg = mag(v(vdd)[3] - v(vbp)[3])*1e3
  let vbc_1meg = mag(v(vdd)[3] - v(vbc)[3])*1e3
  echo "iac_1k_$setting$unit = $&at_1k"
  echo "iac_100k_$setting$unit = $&at_100k"
  echo "iac_1meg_$setting$unit = $&at_1meg"
  echo "iac_10meg_$setting$unit = $&at_10meg"
  echo "vbp_1meg_$setting$swing = $&vbp_1meg"
  echo "vbc_1meg_$setting$swing = $&vbc_1meg"
  destroy all
  let k = k + 1
end
.endc
.end
