.subckt piert_amux vin vtest test vs vdda vss

* SELECT BUFFER
* minimum inverter, the only load on the logic's test output
xsn testb test vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* twice the NMOS width for equal edges
xsp testb test vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* drives two switch gates of about 35 fF, so edges stay under 1 ns at ss
xbn testa testb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* twice the NMOS width for equal edges
xbp testa testb vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

* NORMAL INPUT
* LVT pair with PMOS twice as wide peaks at 16.4 kohm um near 0.83 V (ss, -40 C,
* 1.62 V), so 4 um gives 4.1 kohm, under a third of the 15 kohm sampling budget
* against 10.4 pF
xin vin testb vs vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* LVT PMOS at its 0.35 um minimum length, twice the NMOS width (see above)
xip vin testa vs vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58

* TEST INPUT
* same gate as the normal input, so the self-test ramp sees the same path
xtn vtest testa vs vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* same as the normal input's PMOS
xtp vtest testb vs vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58

* WIRE LOADS
* vs runs about 60 um of met2 to the sampler's nine switches
cvs vs vss 6f
* select nets span both switches, about 20 um each
cta testa vss 2f
ctb testb vss 2f
* pins from the macro edge, about 40 um each
cvin vin vss 4f
cvt vtest vss 4f

.ends piert_amux
