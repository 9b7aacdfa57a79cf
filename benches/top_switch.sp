PIERT top switch resistance and leakage

* The sampler alone, with its top plate held by a source. With sample high the
* switch joins top to vcm, and 1 mV on top gives its resistance at VCM. With
* sample low the switch is open while the first trial holds the top plate
* 0.571 V above VCM (input 0 V) or below it (input 1.2 V), the swing that the
* top_junction bench reads at ff. The source's current is then the leakage off
* the held charge, junctions included, counted positive when it pulls the
* plate toward VCM.

.param vcm=0.9 swing=0.571
.csparam high={vcm+swing}
.csparam low={vcm-swing}

vvdda vdda 0 {vdd}
vvcm vcm 0 {vcm}
vtop top 0 {vcm+1m}
vref ref 0 {vcm}
vsample sample 0 {vdd}
* the bottom side and every bit line at mid-scale
vvs vs 0 0.6

xdut vs top ref vcm vs vs vs vs vs vs vs vs vs sample vdda 0 piert_sampler

.control
* Vectors made after an analysis go with its plot, so each figure is kept in a
* variable before the next operating point.
op
let resistance = -1e-3/i(vtop)/1e3
set switch_kohm = $&resistance
alter vsample dc = 0
alter vtop dc = $&high
op
let current = -i(vtop)*1e9
set leak_high_na = $&current
alter vtop dc = $&low
op
let current = i(vtop)*1e9
echo switch_kohm = $switch_kohm
echo leak_high_na = $leak_high_na
echo leak_low_na = $&current
.endc

.end
