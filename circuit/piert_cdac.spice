.subckt piert_cdac top ref b0 b1 b2 b3 b4 b5 b6 b7 bd d0 d1 d2 d3 d4 d5 d6 d7 convert vref vdda vss

xarray top b0 b1 b2 b3 b4 b5 b6 b7 bd vss piert_cdac_array
xdriver b0 b1 b2 b3 b4 b5 b6 b7 bd d0 d1 d2 d3 d4 d5 d6 d7 convert vref vdda vss piert_cdac_driver

* HELD PLATE
* A second array from the same drawing holds ref, so its capacitance and its
* parasitics track the top plate's over the capacitor corners. Its own kT/C
* noise is about 21 uV at 9.5 pF, 30 uV together with the top plate's.
xheld ref held0 held1 held2 held3 held4 held5 held6 held7 heldd vss piert_cdac_array

* HELD PLATE BIT LINES
* Copies of the drivers' output pairs in the first trial's state (dac =
* 10000000), gates tied to the rails, so that during a decision ref sees the
* top plate's impedance to the rails: the MSB through the PMOS to vref, the
* other bits through the NMOS to vss. The off device of each pair stays, so the
* bit line carries the same junctions. The gate logic is left out, because it
* only holds these gates and would add about 70 devices to every run.
* copy of xd7p, on
xheld7p held7 vss vref vref sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* copy of xd7n, off
xheld7n held7 vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* copy of xd6p, off
xheld6p held6 vdda vref vref sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* copy of xd6n, on
xheld6n held6 vdda vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* copy of xd5p, off
xheld5p held5 vdda vref vref sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* copy of xd5n, on
xheld5n held5 vdda vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* copy of xd4p, off
xheld4p held4 vdda vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* copy of xd4n, on
xheld4n held4 vdda vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* copy of xd3p, off
xheld3p held3 vdda vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* copy of xd3n, on
xheld3n held3 vdda vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* copy of xd2p, off
xheld2p held2 vdda vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* copy of xd2n, on
xheld2n held2 vdda vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* copy of xd1p, off
xheld1p held1 vdda vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* copy of xd1n, on
xheld1n held1 vdda vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* copy of xd0p, off
xheld0p held0 vdda vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* copy of xd0n, on
xheld0n held0 vdda vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* copy of xddn, on
xhelddn heldd vdda vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

.ends piert_cdac
