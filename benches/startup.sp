startup of stages one to four with bias from a supply ramp

.include $ROOT/benches/references.inc
.include $ROOT/spice/stage_cal.spice
.include $ROOT/spice/stage_be.spice

* stimulus timing
* The record runs 21 periods, so a settling instant up to 1.1 us still leaves the
* 10 periods that the measurement needs after it.
.param period=100n edge=1n ramp=200n record={21*period} step=2n

* supply ramp, clocks running from the start
VVDDA vdda_source 0 pwl(0 0 {ramp} {vdd})
RVDDA vdda_source vdda 0.5
RVSSA vssa 0 0.5
VCLK clk_source 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
RCLK clk_source clk 50

* The clock period as a node voltage, read back by the post script
BPERIOD period 0 v={period}

* Hold the input at VCM, because a moving residue moves each output's common
* mode by about 10 mV and would hide the start-up time.
RINP vcm vinp 50
RINN vcm vinn 50

* references, ladder, bias and clocks
XREF vrefp vrefn vcm vcmi ib1 ib2 ib3 ib4 ib5 ib6
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdda vssa bench_references
XCLK clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb fs fsb vdda vssa clkgen

* bias current of each OTA, measured at its pin
VIB1 s1_ib ib1 0
VIB2 s2_ib ib2 0
VIB3 s3_ib ib3 0
VIB4 s4_ib ib4 0
RIB5 ib5 vdda 10k
RIB6 ib6 vdda 10k

* stages one to four, the fourth as the third's load
XS1 vinp vinn t6 t10 vrefp vrefn vcm vcmi vssa vssa vssa vssa vssa
+ ph1 ph1b ph1e ph1eb ph2 ph2b s1p s1n c1h c1l s1_ib vdda vssa stage_cal
XS2 s1p s1n t6 t10 vrefp vrefn vcm vcmi vssa vssa vssa vssa vssa
+ ph2 ph2b ph2e ph2eb ph1 ph1b s2p s2n c2h c2l s2_ib vdda vssa stage_cal
XS3 s2p s2n t6 t10 vrefp vrefn vcm vcmi
+ ph1 ph1b ph1e ph1eb ph2 ph2b s3p s3n c3h c3l s3_ib vdda vssa stage_be wload=1
XS4 s3p s3n t6 t10 vrefp vrefn vcm vcmi
+ ph2 ph2b ph2e ph2eb ph1 ph1b s4p s4n c4h c4l s4_ib vdda vssa stage_be wload=1

* Tighten the charge tolerance from its 10 fC default to 3 fC, because the CMFB
* sense capacitors hold tens of fC and a looser step left random 5 to 16 mV
* common-mode steps at switch edges. 1 fC gave the same figures for a third more CPU.
.option klu chgtol=3e-15
.save v(s1p) v(s1n) v(s2p) v(s2n) v(s3p) v(s3n) v(s4p) v(s4n) i(vib1) i(vib2) i(vib3) i(vib4) v.xref.viref#branch v(period)
.tran {step} {record}
.control
run

* output common modes and currents for the post script
let cm1 = (v(s1p) + v(s1n)) / 2
let cm2 = (v(s2p) + v(s2n)) / 2
let cm3 = (v(s3p) + v(s3n)) / 2
let cm4 = (v(s4p) + v(s4n)) / 2
wrdata startup.txt cm1 cm2 cm3 cm4 i(vib1) i(vib2) i(vib3) i(vib4) v.xref.viref#branch v(period)
.endc
.end
