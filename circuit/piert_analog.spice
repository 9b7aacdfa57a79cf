.subckt piert_analog vin vtest test sample convert d0 d1 d2 d3 d4 d5 d6 d7 cmp_clk t0 t1 t2 t3 t4 up0 up1 up2 up3 up4 down0 down1 down2 down3 down4 cmp vcm vref vdda vss

xamux vin vtest test vs vdda vss piert_amux
xsampler vs top ref vcm b0 b1 b2 b3 b4 b5 b6 b7 bd sample vdda vss piert_sampler
xcdac top ref b0 b1 b2 b3 b4 b5 b6 b7 bd d0 d1 d2 d3 d4 d5 d6 d7 convert vref vdda vss piert_cdac
xcomparator top ref cmp_clk t0 t1 t2 t3 t4 cmp vdda vref vss piert_comparator
xgain top ref vs sample convert up0 up1 up2 up3 up4 down0 down1 down2 down3 down4 vdda vss piert_gain_trim

* WIRE LOADS BETWEEN BLOCKS
* top and ref each run about 40 um of met4 from their array to the comparator and the switches
ctop top vss 3f
cref ref vss 3f
* vs runs about 50 um of met2 from the mux to the sampler, and about 30 um on to the gain trim
cvs vs vss 8f

.ends piert_analog
