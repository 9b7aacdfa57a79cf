.subckt piert_gain_trim top ref vs sample convert u0 u1 u2 u3 u4 d0 d1 d2 d3 d4 vdda vss

* SAMPLE CLOCK CHAIN
* The bank's vs switches open on a late phase of its own, four stages behind
* sample with a long-channel stage like the sampler's, and then a NAND and an
* inverter of each group. They must never open before the top switch and its
* copy on ref, or the charge held on both plates would follow the input
* (sample_lead bench).
* minimum inverter, about 1 fF on the logic's sample output
xs1n sample_n sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* twice the NMOS width for equal edges
xs1p sample_n sample vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* 5 um channels stretch this stage, so the groups open 0.5 to 0.76 ns after
* the sampler's own bottom switches (ss, tt and ff); 2 um, as in the sampler,
* opened them 0.17 ns ahead of those at ff
xs2n stretch sample_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* twice the NMOS width for equal edges
xs2p stretch sample_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=5 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* minimum, drives the last stage only
xs3n late_n stretch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* twice the NMOS width for equal edges
xs3p late_n stretch vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* drives ten NAND inputs and about 60 um of wire, near 25 fF
xs4n late late_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* twice the NMOS width for equal edges
xs4p late late_n vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

* CONVERT BUFFER
* minimum inverter, about 1 fF on the logic's convert output
xc1n convert_n convert vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* twice the NMOS width for equal edges
xc1p convert_n convert vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* GROUP SWITCHES
* Per group: gate_p = nand(select, late) and its inverse gate_n drive the
* transmission gate to vs, and ground = nand(select, convert_n) drives the
* NMOS to vss. A selected group tracks vs, floats from the sampling instant
* until convert rises as the array's bottom plates do, and sits on vss while
* converting. An unselected group sits on vss throughout, so no bank node
* floats during a decision, where a leaking switch would drain the plate.

* TOP PLATE BANK
* group 0, 1 unit
* minimum NAND, drives the switch PMOS gate and the inverter (about 3 fF)
xupper0_pa upper_gate_p0 u0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xupper0_pb upper_gate_p0 late vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xupper0_na upper_gate_p0 late upper_stack0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xupper0_nb upper_stack0 u0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum inverter, drives the switch NMOS gate only
xupper0_in upper_gate_n0 upper_gate_p0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* twice the NMOS width for equal edges
xupper0_ip upper_gate_n0 upper_gate_p0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* minimum NAND, drives the pull-down gate only
xupper0_ga upper_ground0 u0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xupper0_gb upper_ground0 convert_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xupper0_gc upper_ground0 convert_n upper_ground_stack0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xupper0_gd upper_ground_stack0 u0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* LVT minimum, the bottom switches' smallest pair: 66 kohm at ss, -40 C, 1.62 V
* near 0.83 V, where both devices are weakest, and 11 ns against group 4's
* 170 fF at cap high, inside the 22 ns of any array bit
xupper0_sn vs upper_gate_n0 upper0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* LVT PMOS at its 0.35 um minimum length, n-well at vdda
xupper0_sp vs upper_gate_p0 upper0 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum standard-threshold NMOS to vss, a few kohm against at most 170 fF;
* the standard threshold keeps its leakage low while it stands off vin in tracking
xupper0_pull upper0 upper_ground0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* units, the substrate-side terminal (c0) on upper0
xupper0_0 upper0 top vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
* group 1, 2 units
* minimum NAND, drives the switch PMOS gate and the inverter (about 3 fF)
xupper1_pa upper_gate_p1 u1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xupper1_pb upper_gate_p1 late vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xupper1_na upper_gate_p1 late upper_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xupper1_nb upper_stack1 u1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum inverter, drives the switch NMOS gate only
xupper1_in upper_gate_n1 upper_gate_p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* twice the NMOS width for equal edges
xupper1_ip upper_gate_n1 upper_gate_p1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* minimum NAND, drives the pull-down gate only
xupper1_ga upper_ground1 u1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xupper1_gb upper_ground1 convert_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xupper1_gc upper_ground1 convert_n upper_ground_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xupper1_gd upper_ground_stack1 u1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* LVT minimum, as group 0
xupper1_sn vs upper_gate_n1 upper1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* LVT PMOS at its 0.35 um minimum length, n-well at vdda
xupper1_sp vs upper_gate_p1 upper1 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum, as group 0
xupper1_pull upper1 upper_ground1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* units, the substrate-side terminal (c0) on upper1
xupper1_0 upper1 top vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xupper1_1 upper1 top vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
* group 2, 4 units
* minimum NAND, drives the switch PMOS gate and the inverter (about 3 fF)
xupper2_pa upper_gate_p2 u2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xupper2_pb upper_gate_p2 late vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xupper2_na upper_gate_p2 late upper_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xupper2_nb upper_stack2 u2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum inverter, drives the switch NMOS gate only
xupper2_in upper_gate_n2 upper_gate_p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* twice the NMOS width for equal edges
xupper2_ip upper_gate_n2 upper_gate_p2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* minimum NAND, drives the pull-down gate only
xupper2_ga upper_ground2 u2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xupper2_gb upper_ground2 convert_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xupper2_gc upper_ground2 convert_n upper_ground_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xupper2_gd upper_ground_stack2 u2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* LVT minimum, as group 0
xupper2_sn vs upper_gate_n2 upper2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* LVT PMOS at its 0.35 um minimum length, n-well at vdda
xupper2_sp vs upper_gate_p2 upper2 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum, as group 0
xupper2_pull upper2 upper_ground2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* units, the substrate-side terminal (c0) on upper2
xupper2_0 upper2 top vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xupper2_1 upper2 top vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xupper2_2 upper2 top vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xupper2_3 upper2 top vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
* group 3, 8 units
* minimum NAND, drives the switch PMOS gate and the inverter (about 3 fF)
xupper3_pa upper_gate_p3 u3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xupper3_pb upper_gate_p3 late vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xupper3_na upper_gate_p3 late upper_stack3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xupper3_nb upper_stack3 u3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum inverter, drives the switch NMOS gate only
xupper3_in upper_gate_n3 upper_gate_p3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* twice the NMOS width for equal edges
xupper3_ip upper_gate_n3 upper_gate_p3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* minimum NAND, drives the pull-down gate only
xupper3_ga upper_ground3 u3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xupper3_gb upper_ground3 convert_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xupper3_gc upper_ground3 convert_n upper_ground_stack3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xupper3_gd upper_ground_stack3 u3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* LVT minimum, as group 0
xupper3_sn vs upper_gate_n3 upper3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* LVT PMOS at its 0.35 um minimum length, n-well at vdda
xupper3_sp vs upper_gate_p3 upper3 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum, as group 0
xupper3_pull upper3 upper_ground3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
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
* minimum NAND, drives the switch PMOS gate and the inverter (about 3 fF)
xupper4_pa upper_gate_p4 u4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xupper4_pb upper_gate_p4 late vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xupper4_na upper_gate_p4 late upper_stack4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xupper4_nb upper_stack4 u4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum inverter, drives the switch NMOS gate only
xupper4_in upper_gate_n4 upper_gate_p4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* twice the NMOS width for equal edges
xupper4_ip upper_gate_n4 upper_gate_p4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* minimum NAND, drives the pull-down gate only
xupper4_ga upper_ground4 u4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xupper4_gb upper_ground4 convert_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xupper4_gc upper_ground4 convert_n upper_ground_stack4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xupper4_gd upper_ground_stack4 u4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* LVT minimum, as group 0
xupper4_sn vs upper_gate_n4 upper4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* LVT PMOS at its 0.35 um minimum length, n-well at vdda
xupper4_sp vs upper_gate_p4 upper4 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum, as group 0
xupper4_pull upper4 upper_ground4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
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
* minimum NAND, drives the switch PMOS gate and the inverter (about 3 fF)
xlower0_pa lower_gate_p0 d0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xlower0_pb lower_gate_p0 late vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xlower0_na lower_gate_p0 late lower_stack0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xlower0_nb lower_stack0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum inverter, drives the switch NMOS gate only
xlower0_in lower_gate_n0 lower_gate_p0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* twice the NMOS width for equal edges
xlower0_ip lower_gate_n0 lower_gate_p0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* minimum NAND, drives the pull-down gate only
xlower0_ga lower_ground0 d0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xlower0_gb lower_ground0 convert_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xlower0_gc lower_ground0 convert_n lower_ground_stack0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xlower0_gd lower_ground_stack0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* LVT minimum, the bottom switches' smallest pair: 66 kohm at ss, -40 C, 1.62 V
* near 0.83 V, where both devices are weakest, and 11 ns against group 4's
* 170 fF at cap high, inside the 22 ns of any array bit
xlower0_sn vs lower_gate_n0 lower0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* LVT PMOS at its 0.35 um minimum length, n-well at vdda
xlower0_sp vs lower_gate_p0 lower0 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum standard-threshold NMOS to vss, a few kohm against at most 170 fF;
* the standard threshold keeps its leakage low while it stands off vin in tracking
xlower0_pull lower0 lower_ground0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* units, the substrate-side terminal (c0) on lower0
xlower0_0 lower0 ref vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
* group 1, 2 units
* minimum NAND, drives the switch PMOS gate and the inverter (about 3 fF)
xlower1_pa lower_gate_p1 d1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xlower1_pb lower_gate_p1 late vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xlower1_na lower_gate_p1 late lower_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xlower1_nb lower_stack1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum inverter, drives the switch NMOS gate only
xlower1_in lower_gate_n1 lower_gate_p1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* twice the NMOS width for equal edges
xlower1_ip lower_gate_n1 lower_gate_p1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* minimum NAND, drives the pull-down gate only
xlower1_ga lower_ground1 d1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xlower1_gb lower_ground1 convert_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xlower1_gc lower_ground1 convert_n lower_ground_stack1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xlower1_gd lower_ground_stack1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* LVT minimum, as group 0
xlower1_sn vs lower_gate_n1 lower1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* LVT PMOS at its 0.35 um minimum length, n-well at vdda
xlower1_sp vs lower_gate_p1 lower1 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum, as group 0
xlower1_pull lower1 lower_ground1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* units, the substrate-side terminal (c0) on lower1
xlower1_0 lower1 ref vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xlower1_1 lower1 ref vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
* group 2, 4 units
* minimum NAND, drives the switch PMOS gate and the inverter (about 3 fF)
xlower2_pa lower_gate_p2 d2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xlower2_pb lower_gate_p2 late vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xlower2_na lower_gate_p2 late lower_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xlower2_nb lower_stack2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum inverter, drives the switch NMOS gate only
xlower2_in lower_gate_n2 lower_gate_p2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* twice the NMOS width for equal edges
xlower2_ip lower_gate_n2 lower_gate_p2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* minimum NAND, drives the pull-down gate only
xlower2_ga lower_ground2 d2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xlower2_gb lower_ground2 convert_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xlower2_gc lower_ground2 convert_n lower_ground_stack2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xlower2_gd lower_ground_stack2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* LVT minimum, as group 0
xlower2_sn vs lower_gate_n2 lower2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* LVT PMOS at its 0.35 um minimum length, n-well at vdda
xlower2_sp vs lower_gate_p2 lower2 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum, as group 0
xlower2_pull lower2 lower_ground2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* units, the substrate-side terminal (c0) on lower2
xlower2_0 lower2 ref vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xlower2_1 lower2 ref vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xlower2_2 lower2 ref vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
xlower2_3 lower2 ref vss sky130_fd_pr__cap_vpp_04p4x04p6_m1m2_noshield
* group 3, 8 units
* minimum NAND, drives the switch PMOS gate and the inverter (about 3 fF)
xlower3_pa lower_gate_p3 d3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xlower3_pb lower_gate_p3 late vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xlower3_na lower_gate_p3 late lower_stack3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xlower3_nb lower_stack3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum inverter, drives the switch NMOS gate only
xlower3_in lower_gate_n3 lower_gate_p3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* twice the NMOS width for equal edges
xlower3_ip lower_gate_n3 lower_gate_p3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* minimum NAND, drives the pull-down gate only
xlower3_ga lower_ground3 d3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xlower3_gb lower_ground3 convert_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xlower3_gc lower_ground3 convert_n lower_ground_stack3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xlower3_gd lower_ground_stack3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* LVT minimum, as group 0
xlower3_sn vs lower_gate_n3 lower3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* LVT PMOS at its 0.35 um minimum length, n-well at vdda
xlower3_sp vs lower_gate_p3 lower3 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum, as group 0
xlower3_pull lower3 lower_ground3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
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
* minimum NAND, drives the switch PMOS gate and the inverter (about 3 fF)
xlower4_pa lower_gate_p4 d4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xlower4_pb lower_gate_p4 late vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xlower4_na lower_gate_p4 late lower_stack4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xlower4_nb lower_stack4 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum inverter, drives the switch NMOS gate only
xlower4_in lower_gate_n4 lower_gate_p4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* twice the NMOS width for equal edges
xlower4_ip lower_gate_n4 lower_gate_p4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* minimum NAND, drives the pull-down gate only
xlower4_ga lower_ground4 d4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xlower4_gb lower_ground4 convert_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xlower4_gc lower_ground4 convert_n lower_ground_stack4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xlower4_gd lower_ground_stack4 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* LVT minimum, as group 0
xlower4_sn vs lower_gate_n4 lower4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* LVT PMOS at its 0.35 um minimum length, n-well at vdda
xlower4_sp vs lower_gate_p4 lower4 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum, as group 0
xlower4_pull lower4 lower_ground4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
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
* vs runs about 40 um along the ten switches
cvs vs vss 4f
* late and convert_n run along all ten groups, about 60 um each
clate late vss 6f
cconvert_n convert_n vss 6f
cstretch stretch vss 1f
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
* gate nets of each group, about 10 um each
cupper_gate_p0 upper_gate_p0 vss 1f
cupper_gate_n0 upper_gate_n0 vss 1f
cupper_gate_p1 upper_gate_p1 vss 1f
cupper_gate_n1 upper_gate_n1 vss 1f
cupper_gate_p2 upper_gate_p2 vss 1f
cupper_gate_n2 upper_gate_n2 vss 1f
cupper_gate_p3 upper_gate_p3 vss 1f
cupper_gate_n3 upper_gate_n3 vss 1f
cupper_gate_p4 upper_gate_p4 vss 1f
cupper_gate_n4 upper_gate_n4 vss 1f
clower_gate_p0 lower_gate_p0 vss 1f
clower_gate_n0 lower_gate_n0 vss 1f
clower_gate_p1 lower_gate_p1 vss 1f
clower_gate_n1 lower_gate_n1 vss 1f
clower_gate_p2 lower_gate_p2 vss 1f
clower_gate_n2 lower_gate_n2 vss 1f
clower_gate_p3 lower_gate_p3 vss 1f
clower_gate_n3 lower_gate_n3 vss 1f
clower_gate_p4 lower_gate_p4 vss 1f
clower_gate_n4 lower_gate_n4 vss 1f

.ends piert_gain_trim
