.subckt piert_gain_trim top ref vs sample convert u0 u1 u2 u3 u4 d0 d1 d2 d3 d4 vdda vss

* SAMPLE CLOCK CHAIN
* The bank reaches vs through one switch on a late phase of its own, five
* stages behind sample with a long-channel stage like the sampler's. It must
* never open before the top switch and its copy on ref, or the charge held on
* both plates would follow the input (sample_lead bench).
* minimum inverter, about 2 fF on the logic's sample output
xs1n sample_n sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* twice the NMOS width for equal edges
xs1p sample_n sample vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* 5 um channels stretch this stage, so the bank opens 0.29 to 0.64 ns after the
* sampler's own bottom switches (sample_lead at ss, tt, ff and both crossings)
xs2n stretch sample_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* twice the NMOS width for equal edges
xs2p stretch sample_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* minimum, drives the next stage only
xs3n delay_n stretch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* twice the NMOS width for equal edges
xs3p delay_n stretch vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* minimum, drives the switch NMOS gate (about 2 fF) and the last stage
xs4n late_p delay_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* twice the NMOS width for equal edges
xs4p late_p delay_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* minimum, drives the switch PMOS gate only (about 3 fF)
xs5n late_n late_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* twice the NMOS width for equal edges
xs5p late_n late_p vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* CONVERT BUFFER
* minimum inverter, about 2 fF on the logic's convert output
xc1n convert_n convert vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* twice the NMOS width for equal edges
xc1p convert_n convert vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* drives eleven pull-down gates, about 15 fF with the wire
xc2n convert_p convert_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* twice the NMOS width for equal edges
xc2p convert_p convert_n vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

* SAMPLING SWITCH
* vs reaches the bank's shared node only while late_p is high. A selected
* group's node then follows the input, floats from the sampling instant until
* convert rises as the array's bottom plates do, and sits on vss while
* converting.
* LVT, PMOS twice as wide: 16 kohm at ss, -40 C, 1.62 V near 0.83 V, 6 ns
* against the 31 selected units and the switches' junctions (about 370 fF)
xsamplen vs late_p shared vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* LVT PMOS at its 0.35 um minimum length, n-well at vdda
xsamplep vs late_n shared vdda sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
* minimum, holds the shared node on vss while converting, when no group may be
* selected
xsharedpull shared convert_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* GROUPS
* Each group has a switch from the shared node, closed while it is selected,
* and two pull-downs: one while it is not selected and one while converting.
* An unselected group sits on vss throughout, so no bank node floats during a
* decision, where a leaking switch would drain the plate.

* TOP PLATE BANK
* group 0, 1 unit
* minimum inverter, the only load besides the switch on the logic's output
xupper0_in u0_n u0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* twice the NMOS width for equal edges
xupper0_ip u0_n u0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* LVT minimum, the bottom switches' smallest pair: 66 kohm at ss, -40 C, 1.62 V
* near 0.83 V, where both devices are weakest; with the sampling switch 14 ns
* against group 4's 185 fF with its parasitics at cap high, inside the 22 ns
* of any array bit
xupper0_sn shared u0 upper0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* LVT PMOS at its 0.35 um minimum length, n-well at vdda
xupper0_sp shared u0_n upper0 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum standard-threshold NMOS to vss, a few kohm against at most 185 fF;
* the standard threshold keeps its leakage low while it stands off the input
xupper0_idle upper0 u0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum, as above
xupper0_hold upper0 convert_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* units, the substrate-side terminal (c0) on upper0
xupper0_0 upper0 top vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
* group 1, 2 units
* minimum inverter, the only load besides the switch on the logic's output
xupper1_in u1_n u1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* twice the NMOS width for equal edges
xupper1_ip u1_n u1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* LVT minimum, as group 0
xupper1_sn shared u1 upper1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* LVT PMOS at its 0.35 um minimum length, n-well at vdda
xupper1_sp shared u1_n upper1 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum, as group 0
xupper1_idle upper1 u1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum, as above
xupper1_hold upper1 convert_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* units, the substrate-side terminal (c0) on upper1
xupper1_0 upper1 top vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xupper1_1 upper1 top vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
* group 2, 4 units
* minimum inverter, the only load besides the switch on the logic's output
xupper2_in u2_n u2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* twice the NMOS width for equal edges
xupper2_ip u2_n u2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* LVT minimum, as group 0
xupper2_sn shared u2 upper2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* LVT PMOS at its 0.35 um minimum length, n-well at vdda
xupper2_sp shared u2_n upper2 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum, as group 0
xupper2_idle upper2 u2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum, as above
xupper2_hold upper2 convert_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* units, the substrate-side terminal (c0) on upper2
xupper2_0 upper2 top vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xupper2_1 upper2 top vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xupper2_2 upper2 top vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xupper2_3 upper2 top vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
* group 3, 8 units
* minimum inverter, the only load besides the switch on the logic's output
xupper3_in u3_n u3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* twice the NMOS width for equal edges
xupper3_ip u3_n u3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* LVT minimum, as group 0
xupper3_sn shared u3 upper3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* LVT PMOS at its 0.35 um minimum length, n-well at vdda
xupper3_sp shared u3_n upper3 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum, as group 0
xupper3_idle upper3 u3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum, as above
xupper3_hold upper3 convert_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* units, the substrate-side terminal (c0) on upper3
xupper3_0 upper3 top vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xupper3_1 upper3 top vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xupper3_2 upper3 top vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xupper3_3 upper3 top vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xupper3_4 upper3 top vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xupper3_5 upper3 top vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xupper3_6 upper3 top vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xupper3_7 upper3 top vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
* group 4, 16 units
* minimum inverter, the only load besides the switch on the logic's output
xupper4_in u4_n u4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* twice the NMOS width for equal edges
xupper4_ip u4_n u4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* LVT minimum, as group 0
xupper4_sn shared u4 upper4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* LVT PMOS at its 0.35 um minimum length, n-well at vdda
xupper4_sp shared u4_n upper4 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum, as group 0
xupper4_idle upper4 u4_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum, as above
xupper4_hold upper4 convert_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* units, the substrate-side terminal (c0) on upper4
xupper4_0 upper4 top vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xupper4_1 upper4 top vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xupper4_2 upper4 top vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xupper4_3 upper4 top vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xupper4_4 upper4 top vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xupper4_5 upper4 top vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xupper4_6 upper4 top vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xupper4_7 upper4 top vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xupper4_8 upper4 top vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xupper4_9 upper4 top vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xupper4_10 upper4 top vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xupper4_11 upper4 top vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xupper4_12 upper4 top vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xupper4_13 upper4 top vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xupper4_14 upper4 top vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xupper4_15 upper4 top vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield

* HELD PLATE BANK
* group 0, 1 unit
* minimum inverter, the only load besides the switch on the logic's output
xlower0_in d0_n d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* twice the NMOS width for equal edges
xlower0_ip d0_n d0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* LVT minimum, the bottom switches' smallest pair: 66 kohm at ss, -40 C, 1.62 V
* near 0.83 V, where both devices are weakest; with the sampling switch 14 ns
* against group 4's 185 fF with its parasitics at cap high, inside the 22 ns
* of any array bit
xlower0_sn shared d0 lower0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* LVT PMOS at its 0.35 um minimum length, n-well at vdda
xlower0_sp shared d0_n lower0 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum standard-threshold NMOS to vss, a few kohm against at most 185 fF;
* the standard threshold keeps its leakage low while it stands off the input
xlower0_idle lower0 d0_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum, as above
xlower0_hold lower0 convert_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* units, the substrate-side terminal (c0) on lower0
xlower0_0 lower0 ref vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
* group 1, 2 units
* minimum inverter, the only load besides the switch on the logic's output
xlower1_in d1_n d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* twice the NMOS width for equal edges
xlower1_ip d1_n d1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* LVT minimum, as group 0
xlower1_sn shared d1 lower1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* LVT PMOS at its 0.35 um minimum length, n-well at vdda
xlower1_sp shared d1_n lower1 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum, as group 0
xlower1_idle lower1 d1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum, as above
xlower1_hold lower1 convert_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* units, the substrate-side terminal (c0) on lower1
xlower1_0 lower1 ref vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xlower1_1 lower1 ref vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
* group 2, 4 units
* minimum inverter, the only load besides the switch on the logic's output
xlower2_in d2_n d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* twice the NMOS width for equal edges
xlower2_ip d2_n d2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* LVT minimum, as group 0
xlower2_sn shared d2 lower2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* LVT PMOS at its 0.35 um minimum length, n-well at vdda
xlower2_sp shared d2_n lower2 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum, as group 0
xlower2_idle lower2 d2_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum, as above
xlower2_hold lower2 convert_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* units, the substrate-side terminal (c0) on lower2
xlower2_0 lower2 ref vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xlower2_1 lower2 ref vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xlower2_2 lower2 ref vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xlower2_3 lower2 ref vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
* group 3, 8 units
* minimum inverter, the only load besides the switch on the logic's output
xlower3_in d3_n d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* twice the NMOS width for equal edges
xlower3_ip d3_n d3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* LVT minimum, as group 0
xlower3_sn shared d3 lower3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* LVT PMOS at its 0.35 um minimum length, n-well at vdda
xlower3_sp shared d3_n lower3 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum, as group 0
xlower3_idle lower3 d3_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum, as above
xlower3_hold lower3 convert_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* units, the substrate-side terminal (c0) on lower3
xlower3_0 lower3 ref vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xlower3_1 lower3 ref vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xlower3_2 lower3 ref vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xlower3_3 lower3 ref vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xlower3_4 lower3 ref vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xlower3_5 lower3 ref vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xlower3_6 lower3 ref vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xlower3_7 lower3 ref vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
* group 4, 16 units
* minimum inverter, the only load besides the switch on the logic's output
xlower4_in d4_n d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* twice the NMOS width for equal edges
xlower4_ip d4_n d4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* LVT minimum, as group 0
xlower4_sn shared d4 lower4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* LVT PMOS at its 0.35 um minimum length, n-well at vdda
xlower4_sp shared d4_n lower4 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum, as group 0
xlower4_idle lower4 d4_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum, as above
xlower4_hold lower4 convert_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* units, the substrate-side terminal (c0) on lower4
xlower4_0 lower4 ref vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xlower4_1 lower4 ref vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xlower4_2 lower4 ref vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xlower4_3 lower4 ref vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xlower4_4 lower4 ref vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xlower4_5 lower4 ref vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xlower4_6 lower4 ref vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xlower4_7 lower4 ref vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xlower4_8 lower4 ref vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xlower4_9 lower4 ref vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xlower4_10 lower4 ref vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xlower4_11 lower4 ref vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xlower4_12 lower4 ref vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xlower4_13 lower4 ref vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xlower4_14 lower4 ref vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xlower4_15 lower4 ref vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield

* WIRE LOADS
* each bank's straps to its plate, about 30 um of met4, alike on both plates
ctop top vss 3f
cref ref vss 3f
* vs to the sampling switch, about 20 um
cvs vs vss 2f
* the shared node runs along all ten group switches, about 60 um
cshared shared vss 6f
* convert_p runs along all ten groups, about 60 um
cconvert_p convert_p vss 6f
cstretch stretch vss 1f
clate_p late_p vss 1f
clate_n late_n vss 1f
* each group's bottom node runs under its units, about 10 um a unit
cupper0 upper0 vss 1f
cupper1 upper1 vss 2f
cupper2 upper2 vss 4f
cupper3 upper3 vss 8f
cupper4 upper4 vss 16f
clower0 lower0 vss 1f
clower1 lower1 vss 2f
clower2 lower2 vss 4f
clower3 lower3 vss 8f
clower4 lower4 vss 16f

.ends piert_gain_trim
