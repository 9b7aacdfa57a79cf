.subckt piert_comparator inp inn clk t0 t1 t2 t3 t4 cmp vdda vref vss

* CLOCK BUFFER
* minimum size, so the bridge driving clk sees about 1 fF
xclk1n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* twice the NMOS width for a balanced threshold
xclk1p clkb clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* drives the tail gate and four reset gates (about 20 fF) with edges under 0.5 ns
xclk2n clki clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
* twice the NMOS width for a balanced threshold
xclk2p clki clkb vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* STRONGARM LATCH
* narrow and long, so the tail draws a few uA and the integration lasts about 20 ns,
* which sets the noise
xtail tail clki vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* Tail precharge, minimum size. A tail left floating in reset charges up through the input
* device slowly, and the channel charge it gives back moves the floating top plate by up to
* 0.06 LSB over a conversion; held at vdda, both input devices are off in reset.
xtailpre tail clki vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* 4 um2 each for about 2.4 mV offset sigma, and W/L of 4 at a few uA keeps gm/Id high.
* Each input device is drawn as two halves in a common-centroid quad (ABBA), so the
* halves are matched one for one.
xinp1 xp inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xinp2 xp inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* matched to xinp
xinn1 xn inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xinn2 xn inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* dummies at both ends of the quad give the outer halves the same neighbours as the inner ones
xdummyl vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xdummyr vss vss vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
* integration capacitor, about 50 fF as an NMOS gate, holds the noise under 0.3 mV at ff and 85 C
xintp vss xp vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
* matched to xintp
xintn vss xn vss vss sky130_fd_pr__nfet_01v8 w=2 l=3 as=0.58 ad=0.58 ps=4.58 pd=4.58
* regeneration NMOS, 0.3 um2 because their offset is divided by the integration gain
xlatchnp op on xp vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58
* matched to xlatchnp
xlatchnn on op xn vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58
* regeneration PMOS, sized as the NMOS for the same reason
xlatchpp op on vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58
* matched to xlatchpp
xlatchpn on op vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.3 as=0.29 ad=0.29 ps=2.58 pd=2.58
* reset device, minimum size restores a 60 fF node in a few ns, far inside the 417 ns reset
xresetxp xp clki vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* as xresetxp
xresetxn xn clki vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* as xresetxp
xresetop op clki vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* as xresetxp
xreseton on clki vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* SR LATCH
* Inverters isolate op and on from the latch. A NAND latch driven straight from
* them loaded each side with a gate whose channel followed the last decision,
* which moved the next trip point by about 0.57 mV between a decision of 1
* and one of 0.
* minimum, buffers op
xbufpn opb op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum, so op and on see the same small gate
xbufpp opb op vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* matched to xbufpn
xbufnn onb on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* matched to xbufpp
xbufnp onb on vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* qb = nor(onb, q) and q = nor(opb, qb) hold the decision through reset.
* series PMOS at twice the minimum for the rising edge, onb at the supply end
xsetpd setm onb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* as xsetpd, feedback at the output end
xsetpf qb q setm vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* minimum, onb input
xsetnd qb onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum, feedback input
xsetnf qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* as xsetpd, opb at the supply end
xclearpd clearm opb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* as xsetpf
xclearpf q qb clearm vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
* minimum, opb input
xclearnd q opb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum, feedback input
xclearnf q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42

* OUTPUT BUFFER
* cmp follows q, so it is 1 when inp was below inn
* drives the logic gate, the bridge and the wire (about 6 fF) in under 1 ns
xoutn cmp qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* twice the NMOS width for symmetric edges
xoutp cmp qb vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26

* TRIM BANK
* Far plate k sits at VREF when tk = 0, so a higher code raises the trip point by one step.
* The drivers are never gated, because a floating far plate would lose the trim.
* Units are 2 x 2 um MIM capacitors of 9.25 fF at tt, one a bank LSB, which against
* the array's 8.8 pF gives a step near 1.3 mV. A MIM unit is extracted as a device,
* follows the array's own MIM units over the capacitor corners, and its larger step
* leaves more centring range than the 7.8 fF vpp unit did. The met3 plate carries
* the substrate parasitic and goes on the driven far plate, the capm plate (first)
* on inp.
* bit 0 input buffer, minimum size
xtin0n tbar0 t0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum size
xtin0p tbar0 t0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum size, second stage
xtbuf0n tbuf0 tbar0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum size
xtbuf0p tbuf0 tbar0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* bit 0 driver, minimum size settles 9.25 fF within a few ns
xtdrv0n far0 tbuf0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum size, source and n-well at vref
xtdrv0p far0 tbuf0 vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* bit 0: 1 unit
xtrim0_0 inp far0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* bit 1 input buffer, minimum size
xtin1n tbar1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum size
xtin1p tbar1 t1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum size, second stage
xtbuf1n tbuf1 tbar1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum size
xtbuf1p tbuf1 tbar1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* bit 1 driver, minimum size settles 18.5 fF within a few ns
xtdrv1n far1 tbuf1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum size, source and n-well at vref
xtdrv1p far1 tbuf1 vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* bit 1: 2 units
xtrim1_0 inp far1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtrim1_1 inp far1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* bit 2 input buffer, minimum size
xtin2n tbar2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum size
xtin2p tbar2 t2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum size, second stage
xtbuf2n tbuf2 tbar2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum size
xtbuf2p tbuf2 tbar2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* bit 2 driver, minimum size settles 37.0 fF within a few ns
xtdrv2n far2 tbuf2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum size, source and n-well at vref
xtdrv2p far2 tbuf2 vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* bit 2: 4 units
xtrim2_0 inp far2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtrim2_1 inp far2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtrim2_2 inp far2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtrim2_3 inp far2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* bit 3 input buffer, minimum size
xtin3n tbar3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum size
xtin3p tbar3 t3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum size, second stage
xtbuf3n tbuf3 tbar3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum size
xtbuf3p tbuf3 tbar3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* bit 3 driver, minimum size settles 74.0 fF within a few ns
xtdrv3n far3 tbuf3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum size, source and n-well at vref
xtdrv3p far3 tbuf3 vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* bit 3: 8 units
xtrim3_0 inp far3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtrim3_1 inp far3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtrim3_2 inp far3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtrim3_3 inp far3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtrim3_4 inp far3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtrim3_5 inp far3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtrim3_6 inp far3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtrim3_7 inp far3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* bit 4 input buffer, minimum size
xtin4n tbar4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum size
xtin4p tbar4 t4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum size, second stage
xtbuf4n tbuf4 tbar4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum size
xtbuf4p tbuf4 tbar4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* bit 4 driver, minimum size settles 148 fF within a few ns
xtdrv4n far4 tbuf4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* minimum size, source and n-well at vref
xtdrv4p far4 tbuf4 vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* bit 4: 16 units
xtrim4_0 inp far4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtrim4_1 inp far4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtrim4_2 inp far4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtrim4_3 inp far4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtrim4_4 inp far4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtrim4_5 inp far4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtrim4_6 inp far4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtrim4_7 inp far4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtrim4_8 inp far4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtrim4_9 inp far4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtrim4_10 inp far4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtrim4_11 inp far4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtrim4_12 inp far4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtrim4_13 inp far4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtrim4_14 inp far4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtrim4_15 inp far4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* TRIM LOAD ON INN
* A copy of the bank on inn, far plates held at code 10000 by copies of the
* bank's driver inverters, so that the held plate carries the same capacitance
* and the same driven impedance as the top plate.
* copy of xtdrv0n, input tied so the far plate sits at vref
xheldtdrv0n heldfar0 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* copy of xtdrv0p
xheldtdrv0p heldfar0 vss vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* copy of bit 0
xheldtrim0_0 inn heldfar0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* copy of xtdrv1n, input tied so the far plate sits at vref
xheldtdrv1n heldfar1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* copy of xtdrv1p
xheldtdrv1p heldfar1 vss vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* copy of bit 1
xheldtrim1_0 inn heldfar1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xheldtrim1_1 inn heldfar1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* copy of xtdrv2n, input tied so the far plate sits at vref
xheldtdrv2n heldfar2 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* copy of xtdrv2p
xheldtdrv2p heldfar2 vss vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* copy of bit 2
xheldtrim2_0 inn heldfar2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xheldtrim2_1 inn heldfar2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xheldtrim2_2 inn heldfar2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xheldtrim2_3 inn heldfar2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* copy of xtdrv3n, input tied so the far plate sits at vref
xheldtdrv3n heldfar3 vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* copy of xtdrv3p
xheldtdrv3p heldfar3 vss vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* copy of bit 3
xheldtrim3_0 inn heldfar3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xheldtrim3_1 inn heldfar3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xheldtrim3_2 inn heldfar3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xheldtrim3_3 inn heldfar3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xheldtrim3_4 inn heldfar3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xheldtrim3_5 inn heldfar3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xheldtrim3_6 inn heldfar3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xheldtrim3_7 inn heldfar3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* copy of xtdrv4n, input tied so the far plate sits at vss
xheldtdrv4n heldfar4 vdda vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* copy of xtdrv4p
xheldtdrv4p heldfar4 vdda vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
* copy of bit 4
xheldtrim4_0 inn heldfar4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xheldtrim4_1 inn heldfar4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xheldtrim4_2 inn heldfar4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xheldtrim4_3 inn heldfar4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xheldtrim4_4 inn heldfar4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xheldtrim4_5 inn heldfar4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xheldtrim4_6 inn heldfar4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xheldtrim4_7 inn heldfar4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xheldtrim4_8 inn heldfar4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xheldtrim4_9 inn heldfar4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xheldtrim4_10 inn heldfar4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xheldtrim4_11 inn heldfar4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xheldtrim4_12 inn heldfar4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xheldtrim4_13 inn heldfar4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xheldtrim4_14 inn heldfar4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xheldtrim4_15 inn heldfar4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.ends piert_comparator
