PIERT comparator, input-referred noise estimated from .noise

* ngspice has no periodic noise analysis and its devices are silent in transient, so the
* noise is an estimate built from the input pair, which dominates it:
* 1. A transient with both inputs at VCM gives the integration time T, from the internal
*    clock edge until the latch outputs have fallen by a tenth of VDDA. That is before the
*    latch regenerates and short of the real integration, so the estimate errs high.
* 2. A replica of one input device, with the cell's own width and length (the sum of the
*    widths of the halves on inp), is biased at the pair's gate, drain and body voltages
*    halfway through T. .noise gives its input-referred density. The extraction renumbers the
*    devices, so the size is a parameter here, which a unit test holds to the cell.
* 3. Twice that density (two devices) is integrated from 1 kHz to 1/(2 T), the noise bandwidth
*    of an integration over T. Starting at 10 Hz instead adds about 1%.
* The tail's noise is common to both sides. The latch devices are left out, because their
* noise is divided by the gain that the integration has built up when they take over.

.param vcm=0.9 gate=0.6 drain=1 body=-0.1 width=4 length=1
* KLU breaks .noise
.options sparse

* SUPPLIES AND INPUTS
vdd supply 0 {vdd}
rdd supply vdda 10
vref reference 0 {vref}
rref reference vref 100
vcm common 0 {vcm}
rcm common inn 100
vin input 0 {vcm}
rin input inp 1k
vclk clk 0 pulse(0 {vdd} 20n 1n 1n 400n 1u)
vt4 t4 0 {vdd}
vt3 t3 0 0
vt2 t2 0 0
vt1 t1 0 0
vt0 t0 0 0
* logic input gate
cgate cmp 0 2f

xdut inp inn clk t0 t1 t2 t3 t4 cmp vdda vref 0 piert_comparator

* REPLICA OF ONE INPUT DEVICE
* The drain current is read through vsense, so no load resistor adds its own noise.
vgate replicagate 0 {gate} ac 1
vdrain replicadrain 0 {drain}
vbody replicabody 0 {body}
vsense replicadrain sensed 0
xreplica sensed replicagate 0 replicabody sky130_fd_pr__nfet_01v8 w={width} l={length}
+ as={width*0.29} ad={width*0.29} ps={2*(width+0.29)} pd={2*(width+0.29)}
hcurrent current 0 vsense 1

.control
* INTEGRATION TIME AND BIAS
save v(vdda) v(inp) v(xdut.clki) v(xdut.tail) v(xdut.xp) v(xdut.op) v(xdut.on)
* The outputs fall 19 to 27 ns after the clock edge at the sign-off corners and nothing later
* is read, so the transient stops at 100 ns. Steps of 0.2 ns give the estimate of 0.05 ns
* steps within 0.01% at tt, ss and ff, for half the CPU of the model's noise block run.
tran 0.2n 100n
let half = v(vdda)[0]/2
let fallen = 0.9*v(vdda)[0]
let outputs = (v(xdut.op) + v(xdut.on))/2
meas tran begin when v(xdut.clki)=half rise=1 > /dev/null
meas tran finish when outputs=fallen fall=1 > /dev/null
let integration = finish - begin
let middle = (begin + finish)/2
meas tran tailmid find v(xdut.tail) at=middle > /dev/null
meas tran drainmid find v(xdut.xp) at=middle > /dev/null
meas tran gatemid find v(inp) at=middle > /dev/null
let gatesource = gatemid - tailmid
let drainsource = drainmid - tailmid
let bodysource = -tailmid
let bandwidth = 0.5/integration
let integrationns = integration*1e9
set bandwidthvalue = $&bandwidth
echo "integration time $&integrationns ns; pair at vgs $&gatesource V, vds $&drainsource V"

* INPUT-REFERRED DENSITY
alterparam gate = $&gatesource
alterparam drain = $&drainsource
alterparam body = $&bodysource
reset
noise v(current) vgate dec 20 1k $bandwidthvalue
setplot noise2
let noise_mv = sqrt(2)*inoise_total*1e3
print noise_mv
.endc

.end
