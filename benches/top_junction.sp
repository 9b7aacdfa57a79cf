PIERT top-plate droop while converting

* The top plate holds the sampled charge through the conversion while the MSB
* trial lifts it to about 1.5 V (input 0 V) or drops it to about 0.3 V (input
* 1.2 V). Any junction on the top plate that forward-biases there, such as a
* switch well tied to vcm, drains that charge. The comparator reads top against
* the held plate ref, so the droop is that of v(top) - v(ref), with cmp_clk
* running all eight decisions and kicking both plates as in a conversion. The
* input is sampled, convert rises with dac = 10000000 at h5 and holds to h22,
* and piert.droop reads the drift over that window, referred to the input.
* The run is made at gain codes 1, 32 and 63, where the gain trim's groups sit
* on vss through their pull-downs while the sampling switch stands off the input.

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
.param half = {1/2.4e6}
* the input moves at h23, while the bottom switches are open
vvin vin_source 0 pwl(0 0 {23*half} 0 {23*half+1n} 1.2)
rvin vin_source vin 1k
vvtest vtest_source 0 0.6
rvtest vtest_source vtest 1k

* CONTROLS
* two conversions of 24 half cycles: sample h0 to h3, convert h5 to h21,
* decisions at h6, h8 ... h20
vsample sample 0 pulse({vdd} 0 {4*half} 1n 1n {20*half-1n} {24*half})
vconvert convert 0 pulse(0 {vdd} {5*half} 1n 1n {17*half-1n} {24*half})
vclk cmp_clk 0 pwl(0 0 {6*half} 0 {6*half+1n} {vdd} {7*half} {vdd} {7*half+1n} 0
+ {8*half} 0 {8*half+1n} {vdd} {9*half} {vdd} {9*half+1n} 0
+ {10*half} 0 {10*half+1n} {vdd} {11*half} {vdd} {11*half+1n} 0
+ {12*half} 0 {12*half+1n} {vdd} {13*half} {vdd} {13*half+1n} 0
+ {14*half} 0 {14*half+1n} {vdd} {15*half} {vdd} {15*half+1n} 0
+ {16*half} 0 {16*half+1n} {vdd} {17*half} {vdd} {17*half+1n} 0
+ {18*half} 0 {18*half+1n} {vdd} {19*half} {vdd} {19*half+1n} 0
+ {20*half} 0 {20*half+1n} {vdd} {21*half} {vdd} {21*half+1n} 0
+ {30*half} 0 {30*half+1n} {vdd} {31*half} {vdd} {31*half+1n} 0
+ {32*half} 0 {32*half+1n} {vdd} {33*half} {vdd} {33*half+1n} 0
+ {34*half} 0 {34*half+1n} {vdd} {35*half} {vdd} {35*half+1n} 0
+ {36*half} 0 {36*half+1n} {vdd} {37*half} {vdd} {37*half+1n} 0
+ {38*half} 0 {38*half+1n} {vdd} {39*half} {vdd} {39*half+1n} 0
+ {40*half} 0 {40*half+1n} {vdd} {41*half} {vdd} {41*half+1n} 0
+ {42*half} 0 {42*half+1n} {vdd} {43*half} {vdd} {43*half+1n} 0
+ {44*half} 0 {44*half+1n} {vdd} {45*half} {vdd} {45*half+1n} 0)
vd7 d7 0 {vdd}
vtest test 0 0
vt4 t4 0 {vdd}
ccmp cmp 0 2f

* GAIN CODE
* The gain trim's group selections as the logic decodes gcode: 33 to 63 select
* gcode - 32 units on the top plate, 31 to 1 select 32 - gcode on the held plate.
.param gcode = 32
.param gain_upper = {max(gcode - 32, 0)}
.param gain_lower = {min(max(32 - gcode, 0), 31)}
vup0 up0 0 {vdd * (floor(gain_upper / 1) - 2 * floor(gain_upper / 2))}
vup1 up1 0 {vdd * (floor(gain_upper / 2) - 2 * floor(gain_upper / 4))}
vup2 up2 0 {vdd * (floor(gain_upper / 4) - 2 * floor(gain_upper / 8))}
vup3 up3 0 {vdd * (floor(gain_upper / 8) - 2 * floor(gain_upper / 16))}
vup4 up4 0 {vdd * (floor(gain_upper / 16) - 2 * floor(gain_upper / 32))}
vdown0 down0 0 {vdd * (floor(gain_lower / 1) - 2 * floor(gain_lower / 2))}
vdown1 down1 0 {vdd * (floor(gain_lower / 2) - 2 * floor(gain_lower / 4))}
vdown2 down2 0 {vdd * (floor(gain_lower / 4) - 2 * floor(gain_lower / 8))}
vdown3 down3 0 {vdd * (floor(gain_lower / 8) - 2 * floor(gain_lower / 16))}
vdown4 down4 0 {vdd * (floor(gain_lower / 16) - 2 * floor(gain_lower / 32))}

xdut vin vtest test sample convert 0 0 0 0 0 0 0 d7 cmp_clk 0 0 0 0 t4
+ up0 up1 up2 up3 up4 down0 down1 down2 down3 down4 cmp vcm vref vdda 0 piert_analog

.option reltol=1e-4
.save v(vin_source) v(sample) v(convert) v(xdut.top) v(xdut.ref)

.control
set wr_singlescale
set wr_vecnames
foreach code 1 32 63
  alterparam gcode = $code
  reset
  tran 5n 19.5833u
  * Between convert rising (h29) and the first decision (h30) of the full-scale
  * conversion, the bit lines fall before the MSB rises and the top plate dips
  * for a few ns.
  meas tran top_dip min v(xdut.top) from=12.0833u to=12.5u > /dev/null
  let top_dip_code{$code}_mv = top_dip*1e3
  print top_dip_code{$code}_mv
  wrdata top_junction_code{$code}.txt v(vin_source) v(sample) v(convert) v(xdut.top) v(xdut.ref)
  destroy
end
.endc

.end
