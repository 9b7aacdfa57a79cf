* PIERT logic in d_cosim, three conversions against an ideal stand-in
* Run from a folder that holds piert_logic.spice with @VVP@ replaced.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include piert_logic.spice
.param vdd=1.8
.param vref=1.2
.param half={1/2.4e6}
.temp 27

* BENCH SOURCES
vsupply vdda_source 0 {vdd}
rsupply vdda_source vdda 10
vclk clk_source 0 pulse(0 {vdd} 0.5u 1n 1n {half - 1n} {2 * half})
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 0 1.1u 0 1.101u {vdd})
rrst rst_source rst_n 1k
vtest test 0 0
vtrim0 trim0 0 0
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 0
vtrim3 trim3 0 {vdd}
vtrim4 trim4 0 0
* gain code 45 from the start, taken when the second conversion starts tracking
vgtrim0 gtrim0 0 {vdd}
vgtrim1 gtrim1 0 0
vgtrim2 gtrim2 0 {vdd}
vgtrim3 gtrim3 0 {vdd}
vgtrim4 gtrim4 0 0
vgtrim5 gtrim5 0 {vdd}

* one level a conversion, moved in h23 while the stand-in is idle
* (h0 of the first conversion is the rising edge at 1.333 us)
vin_source vin_source 0 pwl(0 0.31 10.5u 0.31 10.501u 0.70 20.5u 0.70 20.501u 1.10)
rin vin_source vin 1k

* STAND-IN CONVERTER
* Ideal DAC of the trial bits against VREF, and a comparator that is high
* while the input is above the trial level, driven through 1 kohm.
bdac vdac 0 v={vref / 256 * (128 * (v(dac7) > vdd / 2) + 64 * (v(dac6) > vdd / 2)
+ + 32 * (v(dac5) > vdd / 2) + 16 * (v(dac4) > vdd / 2) + 8 * (v(dac3) > vdd / 2)
+ + 4 * (v(dac2) > vdd / 2) + 2 * (v(dac1) > vdd / 2) + (v(dac0) > vdd / 2))}
bcmp cmp_source 0 v={vdd / 2 * (1 + tanh((v(vin) - v(vdac)) / 0.1m))}
rcmp cmp_source cmp 1k

xlogic clk rst_n test trim0 trim1 trim2 trim3 trim4
+ gtrim0 gtrim1 gtrim2 gtrim3 gtrim4 gtrim5 cmp sample convert
+ dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 cmp_clk tdrv0 tdrv1 tdrv2 tdrv3 tdrv4
+ up0 up1 up2 up3 up4 down0 down1 down2 down3 down4
+ data0 data1 data2 data3 data4 data5 data6 data7 done vdda 0 piert_logic

.control
set num_threads=1
save v(done) v(data0) v(data1) v(data2) v(data3) v(data4) v(data5) v(data6) v(data7)
+ v(up0) v(up1) v(up2) v(up3) v(up4) v(down0) v(down1) v(down2) v(down3) v(down4)
tran 2n 32u
let expected = vector(3)
let expected[0] = 66
let expected[1] = 149
let expected[2] = 234
let conversion = 1
let wrong = 0
while conversion <= 3
  let code = 0
  let bit = 0
  while bit < 8
    meas tran level find v(data$&bit) when v(done)=0.9 fall=$&conversion
    let code = code + (level gt 0.9) * 2^bit
    let bit = bit + 1
  end
  let want = expected[conversion - 1]
  echo "conversion $&conversion: code $&code, expected $&want"
  if code ne want
    let wrong = wrong + 1
  end
  let conversion = conversion + 1
end
echo "smoke codes wrong: $&wrong of 3"
* unity through the first conversion, code 45 (up 13, down 0) at the end
let bit = 0
let up_first = 0
let down_first = 0
let up_last = 0
let down_last = 0
while bit < 5
  meas tran level find v(up$&bit) at=5u
  let up_first = up_first + (level gt 0.9) * 2^bit
  meas tran level find v(down$&bit) at=5u
  let down_first = down_first + (level gt 0.9) * 2^bit
  meas tran level find v(up$&bit) at=31u
  let up_last = up_last + (level gt 0.9) * 2^bit
  meas tran level find v(down$&bit) at=31u
  let down_last = down_last + (level gt 0.9) * 2^bit
  let bit = bit + 1
end
echo "smoke gain groups: up $&up_first down $&down_first, then up $&up_last down $&down_last"
.endc
.end
