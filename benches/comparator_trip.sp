PIERT comparator, trip point and capacitance balance of the cell alone

* Each input floats on its own copy of the array, through 10 Gohm to VCM, so both sides carry
* the same load and the trip point shows only the cell's own imbalance. The bit lines of the
* two arrays step in opposite directions by half the level each. Mismatch is off.
*
* A binary search of single decisions finds the level at which cmp flips. Each run starts
* with a decision at -40 mV and a 417 ns reset, as every decision in the converter does.
* 13 halvings of 16 mV in bit-line level leave about 2 uV at the inputs.
*
* An AC run in reset then drives each of op, on, xp, xn, opb, onb, inp and inn in turn with
* a 1 MHz current and reads its capacitance as Im(Y)/w. Each run keeps its plot, ac1 to ac8 in
* the order of the nets above. The differences of the pairs say where an imbalance sits.

.param vcm=0.9 lead=-40m level=0

* SUPPLIES
vdd supply 0 {vdd}
rdd supply vdda 10
vref reference 0 {vref}
rref reference vref 100

* INPUTS
vtop top 0 {vcm}
rtopp top inp 10g
rtopn top inn 10g
vbitsp bitsp 0 pwl(0 0 50n 0 51n {lead/2} 770n {lead/2} 771n {level/2})
vbitsn bitsn 0 pwl(0 0 50n 0 51n {-lead/2} 770n {-lead/2} 771n {-level/2})
rbitsp bitsp bitlinep 1k
rbitsn bitsn bitlinen 1k
xarrayp inp bitlinep bitlinep bitlinep bitlinep bitlinep bitlinep bitlinep bitlinep bitlinep 0 piert_cdac_array
xarrayn inn bitlinen bitlinen bitlinen bitlinen bitlinen bitlinen bitlinen bitlinen bitlinen 0 piert_cdac_array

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

* CAPACITANCE PROBES
iop 0 xdut.op dc 0 ac 0
ion 0 xdut.on dc 0 ac 0
ixp 0 xdut.xp dc 0 ac 0
ixn 0 xdut.xn dc 0 ac 0
iopb 0 xdut.opb dc 0 ac 0
ionb 0 xdut.onb dc 0 ac 0
iinp 0 inp dc 0 ac 0
iinn 0 inn dc 0 ac 0

.control
set wr_singlescale

* TRIP POINT
setplot const
let low = -8m
let high = 8m
let count = 0
while count < 13
  setplot const
  let middle = (low + high)/2
  alterparam level = $&middle
  reset
  save v(clk) v(cmp) v(inp) v(inn) v(vdda)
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
  if $belowflag
    let low = middle
  else
    let high = middle
  end
  let trip = $inputvalue
  destroy all
  let count = count + 1
end
let tripmv = trip*1e3
if high gt 7.9m
  echo "comparator trip point beyond the search range, inp above inn by more than $&tripmv mV"
else
  if low lt -7.9m
    echo "comparator trip point beyond the search range, inp below inn by more than $&tripmv mV"
  else
    echo "trip_mv = $&tripmv"
  end
end

* CAPACITANCE BALANCE
alterparam level = 0
reset
setplot const
let frequency = 1meg
let omega = 2*pi*frequency
alter @iop[acmag] = 1
ac lin 1 $&const.frequency $&const.frequency
let capacitance = imag(1/v(xdut.op))/const.omega*1e15
alter @iop[acmag] = 0
alter @ion[acmag] = 1
ac lin 1 $&const.frequency $&const.frequency
let capacitance = imag(1/v(xdut.on))/const.omega*1e15
alter @ion[acmag] = 0
alter @ixp[acmag] = 1
ac lin 1 $&const.frequency $&const.frequency
let capacitance = imag(1/v(xdut.xp))/const.omega*1e15
alter @ixp[acmag] = 0
alter @ixn[acmag] = 1
ac lin 1 $&const.frequency $&const.frequency
let capacitance = imag(1/v(xdut.xn))/const.omega*1e15
alter @ixn[acmag] = 0
alter @iopb[acmag] = 1
ac lin 1 $&const.frequency $&const.frequency
let capacitance = imag(1/v(xdut.opb))/const.omega*1e15
alter @iopb[acmag] = 0
alter @ionb[acmag] = 1
ac lin 1 $&const.frequency $&const.frequency
let capacitance = imag(1/v(xdut.onb))/const.omega*1e15
alter @ionb[acmag] = 0
alter @iinp[acmag] = 1
ac lin 1 $&const.frequency $&const.frequency
let capacitance = imag(1/v(inp))/const.omega*1e15
alter @iinp[acmag] = 0
alter @iinn[acmag] = 1
ac lin 1 $&const.frequency $&const.frequency
let capacitance = imag(1/v(inn))/const.omega*1e15
alter @iinn[acmag] = 0
setplot const
let op_on_ff = ac1.capacitance - ac2.capacitance
let xp_xn_ff = ac3.capacitance - ac4.capacitance
let opb_onb_ff = ac5.capacitance - ac6.capacitance
let inp_inn_ff = ac7.capacitance - ac8.capacitance
echo "capacitance in reset, fF: op $&ac1.capacitance, on $&ac2.capacitance, xp $&ac3.capacitance, xn $&ac4.capacitance,"
echo "opb $&ac5.capacitance, onb $&ac6.capacitance, inp $&ac7.capacitance, inn $&ac8.capacitance"
print op_on_ff xp_xn_ff opb_onb_ff inp_inn_ff
.endc

.end
