dac4 rout bench

.param iref=5u

* supplies
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* reference branch, T high, both outputs on VBP
xref vdd vddd 0 vbp vbc vddd vbp vbp dac4_unit
iref vbp 0 {iref}

* cascode gate from the wide-swing bias
xbias vdd 0 vbp vbc dac4_bias

* unit under test, T high
xdut vdd vddd 0 vbp vbc vddd outp outn dac4_unit
voutn outn 0 0.7
voutp outp 0 0.7 ac 1

.control
* bias point with IOUTP at 0.7 V
op
let vbp_v = v(vbp)
let vbc_v = v(vbc)
let iout_ua = i(voutp)*1e6
print vbp_v
print vbc_v
print iout_ua
destroy $curplot

* step IOUTP and take Rout from a 1 Hz small-signal run, because a DC difference of a 5 uA current is too coarse
let vo = 0.3 + 0.025*vector(33)
let n = length(vo)
let k = 0
set rmin = 1e30
set vmin = 0
while k < n
  let vnow = vo[k]
  alter voutp dc = vnow
  ac lin 1 1 1
  let rnow = -1/real(i(voutp))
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
