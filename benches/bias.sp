bias currents, compliance and VCMI
.param supply={vdd}

* supplies
* The bias block under test has its own source, so its supply current is read
* apart from the loads and the reference sources.
VDD vsup 0 pwl(0 0 2u {supply})
RDD vsup vdda 0.5
VDL vsupl 0 pwl(0 0 2u {supply})
RDL vsupl vddl 0.5
VDO vsupo 0 pwl(0 0 2u {supply})
RDO vsupo vddo 0.5

* reference
VREFN vrefn_source 0 0.6
RREFN vrefn_source vrefn 20

* supply ripple copy, 50 mV at 2.5 MHz on its own VDDA from the start
VDR vsupr 0 sin({supply} 0.05 2.5meg)
RDR vsupr vddr 0.5
IRD vddr irefd 10u
RRD vddr irefd 1meg
XD irefd vrefn ld1 ld2 ld3 ld4 ld5 ld6 vcmid vddr 0 bias
RLD1 ld1 vddr 10k
RLD2 ld2 vddr 10k
RLD3 ld3 vddr 10k
RLD4 ld4 vddr 10k
RLD5 ld5 vddr 10k
RLD6 ld6 vddr 10k

* block under test, OTA-like PMOS diode loads
IRA vddl irefa 10u
RRA vddl irefa 1meg
VPA irefa pina 0
XA pina vrefn la1 la2 la3 la4 la5 la6 vcmi vdda 0 bias
VA1 pa1 la1 0
VA2 pa2 la2 0
VA3 pa3 la3 0
VA4 pa4 la4 0
VA5 pa5 la5 0
VA6 pa6 la6 0
XPA1 pa1 pa1 vddl vddl sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPA2 pa2 pa2 vddl vddl sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPA3 pa3 pa3 vddl vddl sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA4 pa4 pa4 vddl vddl sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA5 pa5 pa5 vddl vddl sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA6 pa6 pa6 vddl vddl sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* compliance copies, outputs held at VDDA - 0.6 V and VDDA - 1.0 V
IRB vddo irefb 10u
RRB vddo irefb 1meg
VPB irefb pinb 0
XB pinb vrefn lb1 lb2 lb3 lb4 lb5 lb6 vcmib vddo 0 bias
VB1 lb1 0 {supply-0.6}
VB2 lb2 0 {supply-0.6}
VB3 lb3 0 {supply-0.6}
VB4 lb4 0 {supply-0.6}
VB5 lb5 0 {supply-0.6}
VB6 lb6 0 {supply-0.6}
IRC vddo irefc 10u
RRC vddo irefc 1meg
VPC irefc pinc 0
XC pinc vrefn lc1 lc2 lc3 lc4 lc5 lc6 vcmic vddo 0 bias
VC1 lc1 0 {supply-1.0}
VC2 lc2 0 {supply-1.0}
VC3 lc3 0 {supply-1.0}
VC4 lc4 0 {supply-1.0}
VC5 lc5 0 {supply-1.0}
VC6 lc6 0 {supply-1.0}

* top-plate kick on VCMI
* From 6 us a 3 pF MIM stands in for the six MDACs' top plates. It is charged
* 30 mV above VCMI while the clock is low and put onto VCMI while it is high.
VCK ckin 0 pulse(0 {supply} 6u 1n 1n 49n 100n)
RCK ckin ck 50
VCB ckbin 0 pulse({supply} 0 6u 1n 1n 49n 100n)
RCB ckbin ckb 50
VTP tpin 0 0.48
RTP tpin tpref 20
XSW vcmi ck top 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
XSR tpref ckb top 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
XTP1 top 0 sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
XTP2 top 0 sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4

.control
save vsup vcmi vcmib vcmic vcmid irefa ck i(VDD) i(VPA) i(VPB) i(VPC) i(VA1) i(VA2) i(VA3) i(VA4) i(VA5) i(VA6)
+ i(VB1) i(VB2) i(VB3) i(VB4) i(VB5) i(VB6) i(VC1) i(VC2) i(VC3) i(VC4) i(VC5) i(VC6)
tran 1n 7.6u 0 2n

* currents before the kicks start
echo "reading currents from 5 to 6 us"
let err_max = 0
let failures = 0
* Each output is judged against its ratio times the current that enters the
* IREF pin, which the 1 Mohm across the source raises by about 0.85 uA.
foreach k 1 2 3 4 5 6
  let ratio = 1
  if $k <= 2
    let ratio = 2
  end
  foreach s A B C
    let ib = -1
    let ipin = -1
    meas tran ib avg i(V$s$k) from=5u to=6u
    meas tran ipin avg i(VP$s) from=5u to=6u
    let ib = abs(ib)
    let err = 100*abs(ib/(ratio*abs(ipin)) - 1)
    echo "ib_$s$k = $&ib"
    if err > err_max
      let err_max = err
    end
  end
end
let vcmi_v = -1
let vcmi_b = -1
let vcmi_c = -1
let isup = 1
meas tran vcmi_v avg v(vcmi) from=5u to=6u
meas tran vcmi_b avg v(vcmib) from=5u to=6u
meas tran vcmi_c avg v(vcmic) from=5u to=6u
meas tran isup avg i(VDD) from=5u to=6u
let ibias_ua = -1e6*isup

* start-up, last time VCMI is more than 5 mV from its final level
* The supply ramp ends at 2 us.
let outside = abs(v(vcmi) - vcmi_v) gt 5e-3
let before_kicks = time lt 6e-6
let tup = vecmax(outside*before_kicks*time)
let vcmi_startup_us = tup*1e6
let vcmi_peak_v = vecmax(v(vcmi)*before_kicks)

* kick and recovery over the last ten clock periods
* The settling figure compares VCMI at the end of a connection with its level just
* before it, in the periodic steady state. The offset is the steady shift from the
* level without kicks, which the slow loop leaves as a constant common mode.
let vpeak = -1
let vend = -1
meas tran vpeak max v(vcmi) from=6.6u to=7.6u
let vbegin = -1
meas tran vend when v(ck)=0.1 fall=15
meas tran vbegin when v(ck)=0.1 rise=15
let vset = -1
let vstart = -1
meas tran vset find v(vcmi) at=$&vend
meas tran vstart find v(vcmi) at=$&vbegin
* VCMI ripple from the supply, half its peak-to-peak over the last two ripple periods
* before the kicks
let ripple_high = -1
let ripple_low = -1
meas tran ripple_high max v(vcmid) from=5.2u to=6u
meas tran ripple_low min v(vcmid) from=5.2u to=6u
let vcmi_ripple_mv = 1e3 * (ripple_high - ripple_low) / 2

let vcmi_kick_mv = 1e3*(vpeak - vcmi_v)
let vcmi_settle_mv = 1e3*abs(vset - vstart)
let vcmi_offset_mv = 1e3*(vset - vcmi_v)

if ripple_high < 0 | ripple_low < 0 | vcmi_v < 0 | vcmi_b < 0 | vcmi_c < 0 | tup < 0 | vpeak < 0 | vset < 0 | vstart < 0 | vend < 0 | vbegin < 0
  let failures = 1
  let err_max = 1e3
  let vcmi_v = -1
end
echo "vcmi_b_v = $&vcmi_b"
echo "vcmi_c_v = $&vcmi_c"
echo "meas_failures = $&failures"
echo "ib_err_pct = $&err_max"
echo "vcmi_v = $&vcmi_v"
echo "ibias_ua = $&ibias_ua"
echo "vcmi_startup_us = $&vcmi_startup_us"
echo "vcmi_peak_v = $&vcmi_peak_v"
echo "vcmi_kick_mv = $&vcmi_kick_mv"
echo "vcmi_settle_mv = $&vcmi_settle_mv"
echo "vcmi_offset_mv = $&vcmi_offset_mv"
echo "vcmi_ripple_mv = $&vcmi_ripple_mv"
.endc
.end
