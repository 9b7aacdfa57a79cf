PIERT sampling settling from a 1 kohm source

* The sampled value is read as the first trial reads it. Every 16 half cycles
* (6.667 us) the input has tracked for 11 half cycles, sample falls, and
* 417 ns later convert rises with dac = 10000000, so the MSB's bottom plate
* goes to vref and every other bottom plate to ground. The top plate then
* holds VCM + (0.6 V - vin) x Carray/Ctop, and its voltage 10 ns before convert
* falls, 1.25 us later, is the sampled value. piert.settling refers it to the
* input with the gain taken from the 0 V and 1.2 V references.
*
* Events (level tracked, level sampled), the input stepping 4 half cycles
* (1.667 us) before sample falls where the two differ:
*   (0, 0) (0, 0) (0, 0.9) (0.9, 0.9) (0.9, 1.2) (1.2, 1.2) (1.2, 0) (0, 1.2) (1.2, 0.9) (0.9, 0)
* The events without a step are the references, sampled after 4.58 us at the
* same level. The first event only warms up and is not judged. It starts from
* the operating point with no read before it, where the comparator's tail,
* which floats during reset, sits 0.27 V lower than after a read, and at ss
* it reads 0.017 LSB away from the later reference at the same level.
*
* The schedule runs twice, at gain codes 63 and 1, which put the gain trim's
* whole top-plate bank and its whole held-plate bank on vs while tracking.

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
* one half cycle of the 1.2 MHz clock
.param half = {1/2.4e6}
vvin vin_source 0 pwl(0 0 {39*half} 0 {39*half+1n} 0.9 {71*half} 0.9 {71*half+1n} 1.2
+ {103*half} 1.2 {103*half+1n} 0 {119*half} 0 {119*half+1n} 1.2
+ {135*half} 1.2 {135*half+1n} 0.9 {151*half} 0.9 {151*half+1n} 0)
rvin vin_source vin 1k
* vtest sits away from every sampled level, so the open test gate leaks as it would
vvtest vtest_source 0 0.6
rvtest vtest_source vtest 1k

* CONTROLS
vsample sample 0 pulse({vdd} 0 {11*half} 1n 1n {5*half-1n} {16*half})
vconvert convert 0 pulse(0 {vdd} {12*half} 1n 1n {3*half-1n} {16*half})
* d7 stays high, since the drivers act only while convert is high
vd7 d7 0 {vdd}
vtest test 0 0
vclk cmp_clk 0 0
vt4 t4 0 {vdd}

* the logic's input gate on the comparator output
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

* At the default reltol of 1e-3 the integration error across the sampling
* edges moves the held charge by up to 0.05 LSB at ff, differently for every
* event, which would read as a settling error.
.option reltol=1e-4

.save v(vin_source) v(sample) v(convert) v(xdut.top)

.control
set wr_singlescale
set wr_vecnames
foreach code 63 1
  alterparam gcode = $code
  reset
  tran 5n 66.667u
  wrdata settling_code{$code}.txt v(vin_source) v(sample) v(convert) v(xdut.top)
  destroy
end
.endc

.end
