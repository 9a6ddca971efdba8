mdac1 closed-loop gain in the amplify phase

* supplies, references and bias
VVDDA vdda_src 0 {vdd}
RVDDA vdda_src vdda 0.5
RVSSA vssa 0 0.5
VREFP refp_src 0 1.2
RREFP refp_src refp 20
VREFN refn_src 0 0.6
RREFN refn_src refn 20
VVCM vcm_src 0 0.9
RVCM vcm_src vcm 20
IIREF vdda iref_src 10u
RIREF vdda iref_src 1meg
VIREF iref_src iref 0
XLAD refp refn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vssa ladder
XBIAS iref refn ib1 ib2 ib3 ib4 ib5 ib6 vcmi vdda vssa bias
RIB3 ib3 vdda 10k
RIB4 ib4 vdda 10k
RIB5 ib5 vdda 10k
RIB6 ib6 vdda 10k

* clock phases
VCK ckin 0 pulse({vdd} 0 50n 1n 1n 49n 100n)
RCK ckin clk 50
XCLK clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb fs fsb vdda vssa clkgen

* input of +-0.12 V, inside the D = 0 band, alternating each period
VINP inp_src 0 pulse(0.96 0.84 80n 1n 1n 99n 200n)
VINN inn_src 0 pulse(0.84 0.96 80n 1n 1n 99n 200n)
RINP inp_src inp 50
RINN inn_src inn 50

* D = 0: DL low and DH high, references enabled through the amplify phase
RLO lo vssa 50
VHI hi_src 0 {vdd}
RHI hi_src hi 50

* stage one, then stage two sampling and its comparators as the load
XDUT inp inn t6 t10 lo hi refp refn vcm vcmi hi lo ph2
+ ph1 ph1b ph1e ph1eb ph2 ph2b outp outn ib1 vdda vssa mdac1
XNEXT outp outn t6 t10 lo hi refp refn vcm vcmi lo lo lo
+ ph2 ph2b ph2e ph2eb ph1 ph1b out2p out2n ib2 vdda vssa mdac1
XCH outp outn t10 t6 vcm ph2eb ph2 ph2b ph1 ph1b ph1 ch chb chr vdda vssa comp
XCL outp outn t6 t10 vcm ph2eb ph2 ph2b ph1 ph1b ph1 cl clb clr vdda vssa comp

.include $ROOT/spice/ladder.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/clkgen.spice
.include $ROOT/spice/comp.spice

* CMC of both stages and the summing nodes of stage two have no DC path. A first
* operating point ties them through RFIX to their switched steady state, and the
* transient starts from those voltages with the ties open.
.param rfix=1 cmc1=0.72 cmc2=0.72 sum2p=0.45 sum2n=0.45
ECMC cmcset 0 vol='v(xdut.cmref)+(v(outp)+v(outn))/2-v(vcm)'
RCMC cmcset xdut.cmc {rfix}
ECMC2 cmcset2 0 vol='v(xnext.cmref)+(v(out2p)+v(out2n))/2-v(vcm)'
RCMC2 cmcset2 xnext.cmc {rfix}
RSUM2P vcmi xnext.sump {rfix}
RSUM2N vcmi xnext.sumn {rfix}
.ic v(xdut.cmc)={cmc1} v(xnext.cmc)={cmc2} v(xnext.sump)={sum2p} v(xnext.sumn)={sum2n}

.control
op
alterparam cmc1 = $&v(xdut.cmc)
alterparam cmc2 = $&v(xnext.cmc)
alterparam sum2p = $&v(xnext.sump)
alterparam sum2n = $&v(xnext.sumn)
alterparam rfix = 1e18
reset
save inp inn outp outn ph1e ph2e
tran 50p 305n 0 200p
let vid = v(inp) - v(inn)
let vod = v(outp) - v(outn)
let mid = 0.5 * v(ph1e)[0]

* The input is taken when PH1E falls and the residue 0.5 ns before PH2E falls.
meas tran t_in2 when v(ph1e)=mid fall=2
meas tran t_in3 when v(ph1e)=mid fall=3
meas tran t_out2 when v(ph2e)=mid fall=2
meas tran t_out3 when v(ph2e)=mid fall=3
meas tran vin2 find vid at=t_in2
meas tran vin3 find vid at=t_in3
let t_end2 = t_out2 - 0.5e-9
let t_end3 = t_out3 - 0.5e-9
meas tran vout2 find vod at=t_end2
meas tran vout3 find vod at=t_end3
let gain = (vout3 - vout2) / (vin3 - vin2)
let error = 100 * (1 - gain / 2)
echo "inputs $&vin2 and $&vin3 V, residues $&vout2 and $&vout3 V"
echo "gain = $&gain"
echo "gain_error_pct = $&error"
.endc
.end
