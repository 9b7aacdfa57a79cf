.subckt piert_cdac_driver b0 b1 b2 b3 b4 b5 b6 b7 bd d0 d1 d2 d3 d4 d5 d6 d7 convert vref vdda vss

* CONVERT BUFFER
* minimum inverter, the only load on the logic's convert output
xcin convert_n convert vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* twice the NMOS width for equal edges
xcip convert_n convert vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* drives eight NAND inputs and the dummy's pull-down, about 25 fF
xcbn convert_p convert_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* twice the NMOS width for equal edges
xcbp convert_p convert_n vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 as=0.4872 ad=0.4872 ps=3.94 pd=3.94

* BIT DRIVERS
* Each bit line has its own inverter from vref to vss whose gates come from
* separate gates on vdda: pull_k = nand(convert, d_k) and push_k = nor(not
* convert, d_k). While convert is low both devices are off and the bit line
* follows the sampling switch. A high gate (vdda) on the PMOS is above its
* vref source, so it stays off at every supply.

* bit 7
* minimum NAND; its output drives only the driver PMOS gate
xpa7n pull7 convert_p pm7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xpb7n pm7 d7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xpa7p pull7 convert_p vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xpb7p pull7 d7 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* NOR with its series PMOS pair at twice the minimum for the rising edge; its
* output drives only the driver NMOS gate
xna7p nm7 convert_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* series pair, as above
xnb7p push7 d7 nm7 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* minimum
xna7n push7 convert_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xnb7n push7 d7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* 5.6 kohm at ss, -40 C (11.1 kohm um), under the 9 kohm that settles
* 5.4 pF to 0.1 LSB in 417 ns
xd7p b7 pull7 vref vref sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58
* 0.84 um, 1 kohm at ss, -40 C (830 ohm um)
xd7n b7 push7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* bit 6
* minimum NAND; its output drives only the driver PMOS gate
xpa6n pull6 convert_p pm6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xpb6n pm6 d6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xpa6p pull6 convert_p vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xpb6p pull6 d6 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* NOR with its series PMOS pair at twice the minimum for the rising edge; its
* output drives only the driver NMOS gate
xna6p nm6 convert_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* series pair, as above
xnb6p push6 d6 nm6 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* minimum
xna6n push6 convert_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xnb6n push6 d6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* half the MSB's width, 11 kohm against 2.7 pF
xd6p b6 pull6 vref vref sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* minimum, 2 kohm
xd6n b6 push6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* bit 5
* minimum NAND; its output drives only the driver PMOS gate
xpa5n pull5 convert_p pm5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xpb5n pm5 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xpa5p pull5 convert_p vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xpb5p pull5 d5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* NOR with its series PMOS pair at twice the minimum for the rising edge; its
* output drives only the driver NMOS gate
xna5p nm5 convert_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* series pair, as above
xnb5p push5 d5 nm5 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* minimum
xna5n push5 convert_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xnb5n push5 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* a quarter of the MSB's width, 22 kohm against 1.35 pF
xd5p b5 pull5 vref vref sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58
* minimum, 2 kohm
xd5n b5 push5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* bit 4
* minimum NAND; its output drives only the driver PMOS gate
xpa4n pull4 convert_p pm4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xpb4n pm4 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xpa4p pull4 convert_p vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xpb4p pull4 d4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* NOR with its series PMOS pair at twice the minimum for the rising edge; its
* output drives only the driver NMOS gate
xna4p nm4 convert_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* series pair, as above
xnb4p push4 d4 nm4 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* minimum
xna4n push4 convert_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xnb4n push4 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum, 26 kohm against 0.68 pF
xd4p b4 pull4 vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum, 2 kohm
xd4n b4 push4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* bit 3
* minimum NAND; its output drives only the driver PMOS gate
xpa3n pull3 convert_p pm3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xpb3n pm3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xpa3p pull3 convert_p vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xpb3p pull3 d3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* NOR with its series PMOS pair at twice the minimum for the rising edge; its
* output drives only the driver NMOS gate
xna3p nm3 convert_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* series pair, as above
xnb3p push3 d3 nm3 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* minimum
xna3n push3 convert_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xnb3n push3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum, 26 kohm against 0.34 pF or less
xd3p b3 pull3 vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum, 2 kohm
xd3n b3 push3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* bit 2
* minimum NAND; its output drives only the driver PMOS gate
xpa2n pull2 convert_p pm2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xpb2n pm2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xpa2p pull2 convert_p vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xpb2p pull2 d2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* NOR with its series PMOS pair at twice the minimum for the rising edge; its
* output drives only the driver NMOS gate
xna2p nm2 convert_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* series pair, as above
xnb2p push2 d2 nm2 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* minimum
xna2n push2 convert_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xnb2n push2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum, 26 kohm against 0.34 pF or less
xd2p b2 pull2 vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum, 2 kohm
xd2n b2 push2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* bit 1
* minimum NAND; its output drives only the driver PMOS gate
xpa1n pull1 convert_p pm1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xpb1n pm1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xpa1p pull1 convert_p vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xpb1p pull1 d1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* NOR with its series PMOS pair at twice the minimum for the rising edge; its
* output drives only the driver NMOS gate
xna1p nm1 convert_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* series pair, as above
xnb1p push1 d1 nm1 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* minimum
xna1n push1 convert_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xnb1n push1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum, 26 kohm against 0.34 pF or less
xd1p b1 pull1 vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum, 2 kohm
xd1n b1 push1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* bit 0
* minimum NAND; its output drives only the driver PMOS gate
xpa0n pull0 convert_p pm0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* series pair, minimum
xpb0n pm0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xpa0p pull0 convert_p vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xpb0p pull0 d0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* NOR with its series PMOS pair at twice the minimum for the rising edge; its
* output drives only the driver NMOS gate
xna0p nm0 convert_n vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* series pair, as above
xnb0p push0 d0 nm0 vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* minimum
xna0n push0 convert_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum
xnb0n push0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum, 26 kohm against 0.34 pF or less
xd0p b0 pull0 vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum, 2 kohm
xd0n b0 push0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* dummy: pulled to vss while converting, 2 kohm against 42 fF
xddn bd convert_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* WIRE LOADS
* convert phases run past all nine drivers, about 100 um each
ccn convert_n vss 10f
ccp convert_p vss 10f
* gate nets inside one driver, about 10 um each
cpu7 pull7 vss 1f
cpd7 push7 vss 1f
cpu6 pull6 vss 1f
cpd6 push6 vss 1f
cpu5 pull5 vss 1f
cpd5 push5 vss 1f
cpu4 pull4 vss 1f
cpd4 push4 vss 1f
cpu3 pull3 vss 1f
cpd3 push3 vss 1f
cpu2 pull2 vss 1f
cpd2 push2 vss 1f
cpu1 pull1 vss 1f
cpd1 push1 vss 1f
cpu0 pull0 vss 1f
cpd0 push0 vss 1f
* logic inputs from the macro edge, about 40 um each
cd7 d7 vss 4f
cd6 d6 vss 4f
cd5 d5 vss 4f
cd4 d4 vss 4f
cd3 d3 vss 4f
cd2 d2 vss 4f
cd1 d1 vss 4f
cd0 d0 vss 4f
cconv convert vss 4f

.ends piert_cdac_driver
