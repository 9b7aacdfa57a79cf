* PIERT logic in d_cosim for the benches. @VVP@ is replaced by the path of
* the program built with
*   iverilog -g2012 -s piert_logic_cosim -o piert_logic_cosim.vvp rtl/piert_clock_gate.sv
*     rtl/piert_sar.sv rtl/piert_selftest.sv rtl/piert_logic.sv rtl/piert_logic_cosim.sv
* Bridge order of the d_cosim vectors, leftmost bit first:
*   in:  clk rst_n test trim4 .. trim0 gtrim5 .. gtrim0 cmp ramp_start ramp_full
*   out: sample convert dac7 .. dac0 cmp_clk tdrv4 .. tdrv0 data7 .. data0 done,
*        then up4 .. up0 down4 .. down0
* The bench defines .param vdd.

.subckt piert_logic clk rst_n test trim0 trim1 trim2 trim3 trim4
+ gtrim0 gtrim1 gtrim2 gtrim3 gtrim4 gtrim5 cmp sample convert
+ dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 cmp_clk tdrv0 tdrv1 tdrv2 tdrv3 tdrv4
+ up0 up1 up2 up3 up4 down0 down1 down2 down3 down4
+ data0 data1 data2 data3 data4 data5 data6 data7 done vdda vss

* CMP INPUT GATE
* An inverter of the standard cells' input size stands for the gate that
* the comparator drives. It is a load only, and the bridge reads cmp itself.
* nfet 0.65/0.15, the size of a minimum standard-cell input
xgate_n cmp_b cmp vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ as=0.1885 ad=0.1885 ps=1.88 pd=1.88
* pfet 1.0/0.15, the size of a minimum standard-cell input
xgate_p cmp_b cmp vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
+ as=0.29 ad=0.29 ps=2.58 pd=2.58

* WIRE LOADS
* about 20 um of met1 from the comparator to the logic
ccmp_wire cmp vss 3f
ccmp_b_wire cmp_b vss 1f

* INPUT BRIDGES
.model piert_logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
ain [%vd(clk vss) %vd(rst_n vss) %vd(test vss) %vd(trim4 vss) %vd(trim3 vss)
+ %vd(trim2 vss) %vd(trim1 vss) %vd(trim0 vss) %vd(gtrim5 vss) %vd(gtrim4 vss)
+ %vd(gtrim3 vss) %vd(gtrim2 vss) %vd(gtrim1 vss) %vd(gtrim0 vss) %vd(cmp vss)]
+ [d_clk d_rst_n d_test d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_gtrim5 d_gtrim4 d_gtrim3 d_gtrim2 d_gtrim1 d_gtrim0 d_cmp] piert_logic_in

* SELF-TEST INPUTS
* held at 0: the transistor benches only convert
aramp [%vd(vss vss) %vd(vss vss)] [d_ramp_start d_ramp_full] piert_logic_in

* SEQUENCER AND SELF-TEST
.model piert_logic_vvp d_cosim simulation="ivlng" sim_args=["@VVP@"]
alogic [d_clk d_rst_n d_test d_trim4 d_trim3 d_trim2 d_trim1 d_trim0
+ d_gtrim5 d_gtrim4 d_gtrim3 d_gtrim2 d_gtrim1 d_gtrim0 d_cmp d_ramp_start d_ramp_full]
+ [d_sample d_convert d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+ d_cmp_clk d_tdrv4 d_tdrv3 d_tdrv2 d_tdrv1 d_tdrv0
+ d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0 d_done
+ d_up4 d_up3 d_up2 d_up1 d_up0 d_down4 d_down3 d_down2 d_down1 d_down0] piert_logic_vvp

* OUTPUT BRIDGES
.model piert_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=1n t_fall=1n
aout [d_sample d_convert d_dac7 d_dac6 d_dac5 d_dac4 d_dac3 d_dac2 d_dac1 d_dac0
+ d_cmp_clk d_tdrv4 d_tdrv3 d_tdrv2 d_tdrv1 d_tdrv0
+ d_data7 d_data6 d_data5 d_data4 d_data3 d_data2 d_data1 d_data0 d_done
+ d_up4 d_up3 d_up2 d_up1 d_up0 d_down4 d_down3 d_down2 d_down1 d_down0]
+ [%vd(sample vss) %vd(convert vss) %vd(dac7 vss) %vd(dac6 vss) %vd(dac5 vss)
+ %vd(dac4 vss) %vd(dac3 vss) %vd(dac2 vss) %vd(dac1 vss) %vd(dac0 vss)
+ %vd(cmp_clk vss) %vd(tdrv4 vss) %vd(tdrv3 vss) %vd(tdrv2 vss) %vd(tdrv1 vss)
+ %vd(tdrv0 vss) %vd(data7 vss) %vd(data6 vss) %vd(data5 vss) %vd(data4 vss)
+ %vd(data3 vss) %vd(data2 vss) %vd(data1 vss) %vd(data0 vss) %vd(done vss)
+ %vd(up4 vss) %vd(up3 vss) %vd(up2 vss) %vd(up1 vss) %vd(up0 vss)
+ %vd(down4 vss) %vd(down3 vss) %vd(down2 vss) %vd(down1 vss) %vd(down0 vss)]
+ piert_logic_out

.ends piert_logic
