PIERT comparator, resolve time at 1.2 mV about its own trip point

* The top plate floats here as it does after sampling. The operating point sets inp to VCM
* through 10 Gohm, which leaks under 10 uV in a 4 us run, and the nine bit lines of the array
* move together from one source through 1 kohm. Steps on them reach inp through the array
* (about 0.96 of the step), so inp keeps its real load: array, trim bank at 10000 and the
* comparator's own input.
*
* A binary search of single decisions finds the bit-line level at which cmp flips. Each of
* its runs starts with a decision at -40 mV and a 417 ns reset, as every measured decision
* does. The record then holds a -40 mV decision followed by +1.2, -1.2, +1.2 and -1.2 mV at
* the 1.2 MHz clock, so every measured decision follows an opposite one and a latch that keeps
* state makes a wrong decision. piert.resolve reads resolve.txt.

.param vcm=0.9 lead=-40m first=0 second=0 third=0 fourth=0

* SUPPLIES
vdd supply 0 {vdd}
rdd supply vdda 10
vref reference 0 {vref}
rref reference vref 100
vcm common 0 {vcm}
rcm common inn 100

* TOP PLATE AND ARRAY
vtop top 0 {vcm}
rtop top inp 10g
vbits bits 0 pwl(0 0 50n 0 51n {lead} 770n {lead} 771n {first} 1603n {first} 1604n {second}
+ 2437n {second} 2438n {third} 3270n {third} 3271n {fourth})
rbits bits bitline 1k
xarray inp bitline bitline bitline bitline bitline bitline bitline bitline bitline 0 piert_cdac_array

* CLOCK, TRIM CODE 10000 AND LOAD
vclk clk 0 pulse(0 {vdd} 300n 1n 1n 416n 833.33n)
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
* logic input gate
cgate cmp 0 2f

xdut inp inn clk t0 t1 t2 t3 t4 cmp vdda vref 0 piert_comparator

.control
set wr_singlescale
set wr_vecnames
save v(clk) v(cmp) v(inp) v(inn) v(vdda)

* TRIP POINT
* The bounds are bit-line levels, and 16 halvings of 60 mV leave under 1 uV. The first two
* runs, 15 mV apart, also give the coupling from bit line to inp.
setplot const
let low = -30m
let high = 30m
let count = 0
while count < 16
  setplot const
  let middle = (low + high)/2
  alterparam first = $&middle
  reset
  tran 1n 1550n
  let half = v(vdda)[0]/2
  let tenth = v(vdda)[0]/10
  meas tran start when v(clk)=tenth rise=2 > /dev/null
  meas tran atp find v(inp) at=start > /dev/null
  meas tran atn find v(inn) at=start > /dev/null
  meas tran decided find v(cmp) at=1543n > /dev/null
  let input = atp - atn
  let below = decided gt half
  set belowflag = $&below
  set inputvalue = $&input
  setplot const
  if count = 0
    let input0 = $inputvalue
    let level0 = middle
  end
  if count = 1
    let coupling = ($inputvalue - input0)/(middle - level0)
  end
  if $belowflag
    let low = middle
  else
    let high = middle
  end
  let trip = $inputvalue
  destroy all
  let count = count + 1
end
if high gt 29.9m
  echo "comparator trip point: beyond the search range (inp above inn by more than 29 mV)"
end
if low lt -29.9m
  echo "comparator trip point: beyond the search range (inp below inn by more than 29 mV)"
end
let tripmv = trip*1e3
echo "comparator trip point: inp - inn of $&tripmv mV, bit-line coupling $&coupling"

* DECISIONS
let centre = (low + high)/2
let swing = 1.2m/coupling
let above = centre + swing
let under = centre - swing
alterparam first = $&above
alterparam second = $&under
alterparam third = $&above
alterparam fourth = $&under
reset
tran 1n 4100n
let dvin = v(inp) - v(inn) - const.trip
let clk = v(clk)
let cmp = v(cmp)
let vdda = v(vdda)
wrdata resolve.txt clk cmp vdda dvin
.endc

.end
