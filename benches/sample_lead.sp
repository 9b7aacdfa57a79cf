PIERT sample clock order, top switches against bottom switches

* The top switch and its copy on ref must be off before any bottom switch
* starts to open, so the charge that the top plate keeps does not depend on the
* input. At the falling sample edge each lead is the time from a top gate
* reaching 2% of its rail (early_n up to vdda for both PMOS, early_p down to
* ground for both NMOS) to the first bottom gate leaving 2% of its rail
* (late_p falling for the NMOS, late_n rising for the PMOS). The input sits at
* 0.9 V, where both devices of every bottom switch are weakest at ss.
* The gain trim's sampling switch counts as a bottom switch. It moves at every
* gain code, so the groups stay unselected (code 32).

.include circuit/piert_cdac.spice
.include circuit/piert_analog.spice

* SUPPLIES
vvdda vdda_source 0 {vdd}
rvdda vdda_source vdda 10
vvref vref_source 0 {vref}
rvref vref_source vref 100
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 100

* INPUTS
vvin vin_source 0 0.9
rvin vin_source vin 1k
vvtest vtest_source 0 0.6
rvtest vtest_source vtest 1k

* CONTROLS
* tracking from the operating point, sample falls at 20 ns
vsample sample 0 pwl(0 {vdd} 20n {vdd} 21n 0)
vconvert convert 0 0
vd7 d7 0 0
vtest test 0 0
vclk cmp_clk 0 0
vt4 t4 0 {vdd}
ccmp cmp 0 2f

xdut vin vtest test sample convert 0 0 0 0 0 0 0 d7 cmp_clk 0 0 0 0 t4
+ 0 0 0 0 0 0 0 0 0 0 cmp vcm vref vdda 0 piert_analog

.save v(vdda) v(xdut.xsampler.early_n) v(xdut.xsampler.early_p) v(xdut.xsampler.late_p) v(xdut.xsampler.late_n)
+ v(xdut.xgain.late_p) v(xdut.xgain.late_n)

.control
tran 5p 40n
let high = 0.98*v(vdda)[0]
let low = 0.02*v(vdda)[0]
meas tran top_pmos_open when v(xdut.xsampler.early_n)=high rise=1 > /dev/null
meas tran top_nmos_open when v(xdut.xsampler.early_p)=low fall=1 > /dev/null
meas tran bottom_nmos_opens when v(xdut.xsampler.late_p)=high fall=1 > /dev/null
meas tran bottom_pmos_opens when v(xdut.xsampler.late_n)=low rise=1 > /dev/null
let bottom_opens = bottom_nmos_opens
if bottom_pmos_opens < bottom_nmos_opens
  let bottom_opens = bottom_pmos_opens
end
let sampler_opens = bottom_opens
meas tran gain_nmos_opens when v(xdut.xgain.late_p)=high fall=1 > /dev/null
meas tran gain_pmos_opens when v(xdut.xgain.late_n)=low rise=1 > /dev/null
let gain_opens = gain_nmos_opens
if gain_pmos_opens < gain_nmos_opens
  let gain_opens = gain_pmos_opens
end
if gain_opens < bottom_opens
  let bottom_opens = gain_opens
end
let lead_pmos_ns = (bottom_opens - top_pmos_open)*1e9
let lead_nmos_ns = (bottom_opens - top_nmos_open)*1e9
let gain_after_sampler_ns = (gain_opens - sampler_opens)*1e9
print lead_pmos_ns
print lead_nmos_ns
print gain_after_sampler_ns
.endc

.end
