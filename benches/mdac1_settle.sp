mdac1 residue settling
.option reltol=1e-4

.include $ROOT/benches/references.inc

* stimulus timing
.param period=100n edge=1n halfwidth={period/2-edge} decision=53.5n record={3*period+5n}

* supply, references, ladder and bias
VDD vdd_source 0 {vdd}
RVDD vdd_source vdda 0.5
XREF refp refn vcm vcmi ib1 ib2 ib3 ib4 ib5 ib6
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdda 0 bench_references
RIB3 ib3 vdda 10k
RIB4 ib4 vdda 10k
RIB5 ib5 vdda 10k
RIB6 ib6 vdda 10k
RTAP tap vcm 1k

* clock phases
VCK ckin 0 pulse({vdd} 0 {period/2} {edge} {edge} {halfwidth} {period})
RCK ckin clk 50
XCLK clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb fs fsb vdda 0 clkgen

* input of +-0.58 V alternating each period, changing while stage one amplifies
VINP inp_src 0 pulse(1.19 0.61 {0.8*period} {edge} {edge} {period-edge} {2*period})
VINN inn_src 0 pulse(0.61 1.19 {0.8*period} {edge} {edge} {period-edge} {2*period})
RINP inp_src inp 50
RINN inn_src inn 50

* decision D = +1 then -1, valid 1.5 ns after the comparators strobe
VD d_src 0 pulse(0 {vdd} {decision} 0.5n 0.5n {period-0.5n} {2*period})
RD d_src d_in 50
XBD d_in 0 0 vdda vdda d sky130_fd_sc_hd__buf_2
VRDY rdy_src 0 pulse(0 {vdd} {decision} 0.5n 0.5n {period/2+1n} {period})
RRDY rdy_src rdy_in 50
XBRDY rdy_in 0 0 vdda vdda rdy sky130_fd_sc_hd__buf_2
XDEN ph2 rdy 0 0 vdda vdda den sky130_fd_sc_hd__and2_1
RLO lo 0 50
VHI hi_src 0 {vdd}
RHI hi_src hi 50

* stage one
XDUT inp inn tap tap lo hi refp refn vcm vcmi d d den
+ ph1 ph1b ph1e ph1eb ph2 ph2b outp outn ib1 vdda 0 mdac1

* stage-two input: mdac1 sampling in PH2 and its comparators
XNEXT outp outn tap tap lo hi refp refn vcm vcmi lo lo lo
+ ph2 ph2b ph2e ph2eb ph1 ph1b out2p out2n ib2 vdda 0 mdac1
XCH outp outn t10 t6 vcm ph2eb ph2 ph2b ph1 ph1b ph1 ch chb chr vdda 0 comp
XCL outp outn t6 t10 vcm ph2eb ph2 ph2b ph1 ph1b ph1 cl clb clr vdda 0 comp

* The run starts with stage one sampling. Its CMC and the amplifying stage two's summing
* nodes and CMC have no DC path. A first operating point ties them through RFIX to bench
* sources at the steady state of the switched circuit, and the transient then starts from
* those voltages with the ties open.
.param rfix=1 cmc1=0.72 cmc2=0.72 sum2p=0.45 sum2n=0.45
ECMC cmcset 0 vol='v(xdut.cmref)+(v(outp)+v(outn))/2-v(vcm)'
RCMC cmcset xdut.cmc {rfix}
ECMC2 cmcset2 0 vol='v(xnext.cmref)+(v(out2p)+v(out2n))/2-v(vcm)'
RCMC2 cmcset2 xnext.cmc {rfix}
RSUM2P vcmi xnext.sump {rfix}
RSUM2N vcmi xnext.sumn {rfix}
.ic v(xdut.cmc)={cmc1} v(xnext.cmc)={cmc2} v(xnext.sump)={sum2p} v(xnext.sumn)={sum2n}

.tran 0.2n {record} 0 0.4n

.control
op
alterparam cmc1 = $&v(xdut.cmc)
alterparam cmc2 = $&v(xnext.cmc)
alterparam sum2p = $&v(xnext.sump)
alterparam sum2n = $&v(xnext.sumn)
alterparam rfix = 1e18
reset
save outp outn ph1 ph2 ph2e vdda
run
let vod = v(outp) - v(outn)
wrdata residue.txt vod
let supply = v(vdda)[0]
let mid = 0.5 * supply
let worst = 0

* The step runs from the output at the end of sampling (PHS falling) to its value 0.5 ns
* before stage two samples (PH2E falling), which is clear of the kick from stage two's
* top-plate switches.
foreach k 2 3
  let t_in = -1
  let t_start = 1
  meas tran t_open when v(ph1)=mid fall=$k
  meas tran t_start when v(ph2)=mid rise=$k
  meas tran t_sample when v(ph2e)=mid fall=$k
  let t_end = t_sample - 0.5e-9
  meas tran v_start find vod at=t_open
  meas tran v_end find vod at=t_end
  let band = 1e-3 * abs(v_end - v_start)
  let outside = abs(vod - v_end) - band
  meas tran t_in when outside=0 fall=last from=t_start to=t_end
  let settle = (t_in - t_start) * 1e9
  if settle < 0
    let worst = 1e6
  end
  echo "amplify phase $k: step $&v_start to $&v_end V, within $&band V after $&settle ns"
  if settle > worst
    let worst = settle
  end
end
if worst < 1e6
  echo "settle_ns = $&worst"
end
.endc
.end
