startup of stages one to four with bias from a supply ramp

* supply ramp, clocks running from the start
VVDDA vdda_src 0 pwl(0 0 200n {vdd})
RVDDA vdda_src vdda 0.5
RVSSA vssa 0 0.5
VREFP refp_src 0 1.2
RREFP refp_src vrefp 20
VREFN refn_src 0 0.6
RREFN refn_src vrefn 20
VVCM vcm_src 0 0.9
RVCM vcm_src vcm 20
IIREF vdda iref_src 10u
RIREF vdda iref_src 1meg
VIREF iref_src iref 0
VCLK clk_src 0 pulse(0 {vdd} 0 1n 1n 49n 100n)
RCLK clk_src clk 50
* Hold the input at VCM, because a moving residue moves each output's common
* mode by about 10 mV and would hide the start-up time.
RINP vcm vinp 50
RINN vcm vinn 50

XLAD vrefp vrefn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vssa ladder
XCLK clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb vdda vssa clkgen
XBIAS iref ib1 ib2 ib3 ib4 ib5 ib6 vcmi vdda vssa bias

* bias current of each OTA, measured at its pin
VIB1 s1_ib ib1 0
VIB2 s2_ib ib2 0
VIB3 s3_ib ib3 0
VIB4 s4_ib ib4 0
RIB5 ib5 vdda 10k
RIB6 ib6 vdda 10k

* stages one to four, the fourth as the third's load
XS1 vinp vinn t6 t10 vrefp vrefn vcm vcmi vssa vssa vssa vssa vssa
+ ph1 ph1b ph1e ph1eb ph2 ph2b s1p s1n c1h c1l s1_ib vdda vssa stage_cal wload=1
XS2 s1p s1n t6 t10 vrefp vrefn vcm vcmi vssa vssa vssa vssa vssa
+ ph2 ph2b ph2e ph2eb ph1 ph1b s2p s2n c2h c2l s2_ib vdda vssa stage_cal wload=1
XS3 s2p s2n t6 t10 vrefp vrefn vcm vcmi
+ ph1 ph1b ph1e ph1eb ph2 ph2b s3p s3n c3h c3l s3_ib vdda vssa stage_be wload=1
XS4 s3p s3n t6 t10 vrefp vrefn vcm vcmi
+ ph2 ph2b ph2e ph2eb ph1 ph1b s4p s4n c4h c4l s4_ib vdda vssa stage_be wload=1

.include $ROOT/spice/stage_cal.spice
.include $ROOT/spice/stage_be.spice

.option klu
.save v(s1p) v(s1n) v(s2p) v(s2n) v(s3p) v(s3n) v(s4p) v(s4n) i(vib1) i(vib2) i(vib3) i(vib4) i(viref)
.tran 0.5n 3u
.control
run
let cm1 = (v(s1p) + v(s1n)) / 2
let cm2 = (v(s2p) + v(s2n)) / 2
let cm3 = (v(s3p) + v(s3n)) / 2
let cm4 = (v(s4p) + v(s4n)) / 2
wrdata startup.txt cm1 cm2 cm3 cm4 i(vib1) i(vib2) i(vib3) i(vib4) i(viref)
.endc
.end
