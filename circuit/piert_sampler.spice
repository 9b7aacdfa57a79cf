.subckt piert_sampler vs top ref vcm b0 b1 b2 b3 b4 b5 b6 b7 bd sample vdda vss

* SAMPLE CLOCK CHAIN
* The top switch and its copy on ref take the first two stages and the bottom
* switches the last two, so both plates are open before any bottom switch
* starts to open, and the sampled charge does not depend on the input.
* drives both top PMOS gates, about 70 fF each as charge over the swing at tt,
* six times what 9/0.35 um gates took, and the next stage. Its input loads the
* logic's sample output with about 25 fF.
xi1n early_n sample vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 as=3.48 ad=3.48 ps=24.58 pd=24.58
* twice the NMOS width for equal edges
xi1p early_n sample vdda vdda sky130_fd_pr__pfet_01v8 w=24 l=0.15 as=6.96 ad=6.96 ps=48.58 pd=48.58
* drives both 10 um top NMOS gates and the slow stage (about 50 fF)
xi2n early_p early_n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
* twice the NMOS width for equal edges
xi2p early_p early_n vdda vdda sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3
* 2 um channels stretch this stage, so both top gates are within 2% of their
* rail 0.61 ns (ff) and 1.75 ns (ss) before the first bottom gate leaves its
* rail (sample_lead bench).
xi3n hold early_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* twice the NMOS width for equal edges
xi3p hold early_p vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=2 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* drives the nine bottom NMOS gates, about 9.6 um at 0.15 um, and the last stage (about 40 fF)
xi4n late_p hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* twice the NMOS width for equal edges
xi4p late_p hold vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
* drives the nine bottom PMOS gates, about 17 um at 0.35 um (about 75 fF)
xi5n late_n late_p vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94
* twice the NMOS width for equal edges
xi5p late_n late_p vdda vdda sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 as=0.9744 ad=0.9744 ps=7.3 pd=7.3

* TOP SWITCH
* Its n-well is tied to vdda, never to vcm, because the top plate rises to
* about 1.5 V during the first trial and would forward-bias a well held at vcm.
* At ff, 85 C and 1.62 V the gate then sits only 0.15 V above the top plate, so
* the PMOS is long to keep its leakage off the held charge. Both halves conduct
* at VCM = 0.9 V at ss, -40 C, 1.62 V, 6.7 kohm together, which leaves the
* sampling path at about 14 of its 15 kohm against 10.4 pF.
* LVT, 12.4 kohm at ss, -40 C, 1.62 V with the body effect of the vdda well, and
* 0.12 nA at ff, 85 C, 1.62 V with the top plate at 1.47 V
xtp top early_n vcm vdda sky130_fd_pr__pfet_01v8_lvt w=23 l=1.5 as=6.67 ad=6.67 ps=46.58 pd=46.58
* LVT, 14.4 kohm at ss, -40 C, 1.62 V, where narrower devices lose most of
* their conduction (102 kohm at 3 um); leaks 4 pA with the top plate at 0.33 V
xtn top early_p vcm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58

* HELD PLATE SWITCH
* An exact copy of the top switch on the same two gate nets, so ref opens at
* the same instant and takes the same channel charge and kick as the top plate.
* copy of xtp
xrp ref early_n vcm vdda sky130_fd_pr__pfet_01v8_lvt w=23 l=1.5 as=6.67 ad=6.67 ps=46.58 pd=46.58
* copy of xtn
xrn ref early_p vcm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.58 pd=20.58

* BOTTOM SWITCHES
* LVT pairs with the PMOS twice as wide peak at 16.4 kohm um near 0.83 V (ss,
* -40 C, 1.62 V). Widths follow the bit's capacitance at cap high down to the
* minimum, which keeps every bit's time constant at or under 22 ns.
* bit 7, 5.4 pF: 4.1 kohm, 22 ns, and 2.1 kohm of the path with the other bits
xb7n vs late_p b7 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58
* bit 7, twice the NMOS width
xb7p vs late_n b7 vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.58 pd=16.58
* bit 6, 2.7 pF: 8.2 kohm
xb6n vs late_p b6 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* bit 6, twice the NMOS width
xb6p vs late_n b6 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58
* bit 5, 1.35 pF: 16.4 kohm
xb5n vs late_p b5 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* bit 5, twice the NMOS width
xb5p vs late_n b5 vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
* bit 4, 0.68 pF: 33 kohm
xb4n vs late_p b4 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* bit 4, twice the NMOS width
xb4p vs late_n b4 vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
* bit 3, 0.34 pF: minimum NMOS, 58 kohm, 20 ns
xb3n vs late_p b3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* bit 3, PMOS carries the weak region near 0.83 V
xb3p vs late_n b3 vdda sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.35 as=0.145 ad=0.145 ps=1.58 pd=1.58
* bits 2 to 0 and the dummy: minimum pairs, 66 kohm against 170 fF or less
xb2n vs late_p b2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xb2p vs late_n b2 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xb1n vs late_p b1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xb1p vs late_n b1 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xb0n vs late_p b0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xb0p vs late_n b0 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xbdn vs late_p bd vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xbdp vs late_n bd vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* VCM DECOUPLING
* Eight 12 x 12 um MIM units, about 2.4 pF, kept from the smaller array. A
* full-scale step at the start of tracking pushes about 12.5 pC into vcm, more
* than any decoupling of this size could hold, so the vcm source supplies it
* inside the sampling time constant. The held plate samples vcm through a copy
* of the top switch at the same instant, so an error left on vcm then reaches
* both comparator inputs alike. The decoupling only smooths the switch edges.
* The met3 plate (c1) is on vss, away from vcm.
xdc0 vcm vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xdc1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xdc2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xdc3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xdc4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xdc5 vcm vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xdc6 vcm vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xdc7 vcm vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* WIRE LOADS
* short stubs from the switches to the cell edge, about 15 um each
ctop top vss 1.5f
cref ref vss 1.5f
cvcm vcm vss 3f
* early phases run about 40 um to both top switches
cen early_n vss 4f
cep early_p vss 4f
chold hold vss 1f
* late phases run along all nine bottom switches, about 100 um each
cln late_n vss 10f
clp late_p vss 10f

.ends piert_sampler
