comparator offset, common-mode shift and delay at the +Vref/4 threshold

.include $ROOT/benches/phase_load.inc
.include $ROOT/benches/clock_phases.inc

.param supply={vdd}
.param period=100n
.param window=10n
.param xstart=0.15

* tighten the tolerance
* The default reltol of 1e-3 is as large as a 1 mV imbalance in the latch
* currents, and the decisions near the trip point then scatter.
.option reltol=1e-4

* supplies and references
VDD vdd_s 0 {supply}
RDD vdd_s vdda 0.5
VDL vdl_s 0 {supply}
RDL vdl_s vddl 0.5
VRP refp_s 0 1.2
RRP refp_s refp 20
VRN refn_s 0 0.6
RRN refn_s refn 20
VCM vcm_s 0 0.9
RCM vcm_s vcm 20

* ladder
XL refp refn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder

* clock generator phases at 10 MHz
* The strobe (PH1EB) rises 2.16 ns after the half period.
* VCG sets the level that the edges are timed against.
VCG vcg_s 0 {supply}
RCG vcg_s vddc 0.5
XG ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb fs fsb clock_phases supply={supply} period={period}

* the converter's other loads on the phases
XPL ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb fs fsb vddc 0 phase_load_comp

* search the trip point
* Decision k is taken at the strobe just after (k + 0.5) periods. While the
* strobe is high after it, a window moves the differential input by size(k)
* toward the trip point, so each run of decisions is a binary search with a
* last step of 0.5 mV. Decision 0 is discarded because the gates start from
* the operating point. Decisions 1 to 7 search x from 150 mV at VCM (range
* 63.5 mV). Decisions 8 to 10 step the input to 50 mV below, 5 mV above and
* 5 mV below that trip point for the delay. Decisions 11 and 12 sit 1.05 V
* either side, the largest overdrive that an outer flash comparator sees, for
* the device voltages. This bench keeps an ideal source through 50 ohm,
* because no stage output reaches 1.05 V past the trip point, a stage's
* steps carry its own gain error, and the 60 mismatch samples of the offset
* would cost far more on a stage. The common-mode shift and the
* overdrive decisions are judged on stage six (comp_stage.sp).
VWIN win 0 PULSE(0 1 {period/2+20n} 1n 1n {window-1n} {period})
BSIZEX sizex 0 V = (floor(time/{period} - 0.5) < 1) ? 0 :
+ (floor(time/{period} - 0.5) < 8) ? 0.032*pow(0.5, floor(time/{period} - 0.5) - 1) : 0
BSTEPX 0 x I = 1n*v(sizex)*v(win)*(v(outp) > 0.5*v(vdda) ? -1 : 1)/{window}
CX x 0 1n
RX x 0 1e12

* delay and device-voltage steps
VSTEP step 0 PWL(0 0 {7.5*period+20n} 0 {7.5*period+21n} -0.05
+ {8.5*period+20n} -0.05 {8.5*period+21n} 0.005
+ {9.5*period+20n} 0.005 {9.5*period+21n} -0.005
+ {10.5*period+20n} -0.005 {10.5*period+21n} 1.05
+ {11.5*period+20n} 1.05 {11.5*period+21n} -1.05)

* differential input through 50 ohm a side
BIP ip 0 V = 0.9 + 0.5*({xstart} + v(x) + v(step))
RIP ip inp 50
BIN in 0 V = 0.9 - 0.5*({xstart} + v(x) + v(step))
RIN in inn 50

* comparator at (T10, T6), wired as in stage one
XDUT inp inn t10 t6 vcm ph1eb ph1 ph1b ph2 ph2b ph2 outp outn rdy vdda 0 comp

* stage logic load
XLP outp 0 0 vddl vddl outp_b sky130_fd_sc_hd__inv_1
XLN outn 0 0 vddl vddl outn_b sky130_fd_sc_hd__inv_1
XLR rdy 0 0 vddl vddl rdy_b sky130_fd_sc_hd__inv_1

* mismatch sample flag
* The kit's mismatch switch is 1 in a mismatch sample and 0 in the nominal
* run. A sample stops after the search at VCM, which is all that its row
* reads, which keeps the 60 sample runs short.
VMM mm 0 {MC_MM_SWITCH}

.control
save v(outp) v(outn) v(rdy) v(t10) v(t6) v(x) i(vdd) v(vdda) v(xdut.pa) v(xdut.pb) v(ph1eb)
save v(vcm) v(xdut.ptail) v(xdut.gp) v(xdut.gn) v(xdut.tail) v(xdut.da) v(xdut.db) v(xdut.xa) v(xdut.xb)
let vmid = 0.5*@vdd[dc]
let vhigh = 0.9*@vdd[dc]
let strobe_low = 0.1*@vcg[dc]
let strobe_high = 0.9*@vcg[dc]
let period = 100n
let sample = @vmm[dc]
let tmid = 7.5*period + 35n
if sample gt 0.5
  let stop = tmid + 5n
  echo "mismatch sample: 8 decisions at 10 MHz on the 50 ohm drive"
else
  let stop = 12.5*period + 15n
  echo "search run: 13 decisions at 10 MHz"
end
tran 5n $&stop

* write the node voltages of the preamplifier and latch devices
wrdata comp_devices.txt v(vdda) v(vcm) v(ph1eb) v(xdut.ptail) v(xdut.pa) v(xdut.pb) v(xdut.gp) v(xdut.gn) v(xdut.tail) v(xdut.da) v(xdut.db) v(xdut.xa) v(xdut.xb)

* read the trip point at VCM
* Each search ends within 0.5 mV of its trip point. A search that ran to the
* end of its range fails the bench.
let xmid = 1
meas tran xmid find v(x) at=$&tmid
if abs(xmid) gt 0.063
  echo "error: the search at VCM ran to the end of its range"
  quit 1
end
let trip_mid = 0.15 + xmid
let trip_mid_mv = 1000*trip_mid
let offset_mv = 1000*(trip_mid - 0.15)
echo "common mode VCM: trip $&trip_mid_mv mV"
echo "offset_mv = $&offset_mv"
if sample gt 0.5
  quit 0
end
meas tran tap_high find v(t10) at=1u
meas tran tap_low find v(t6) at=1u
let ref_mv = 1000*(tap_high - tap_low)
echo "ref_mv = $&ref_mv"

* time the steps 5 mV either side of the trip point
* Times run from the strobe's mid-supply crossing. Its 10-90% edge is printed
* beside them.
let rise_from = 9.5*period
let fall_from = 10.5*period
let rise_at = 0
let fall_at = 0
let trise = 0
let tfall = 0
let tready = 0
let strobe_edge = 0
meas tran rise_at when v(ph1eb)=vmid rise=1 from=$&rise_from
meas tran fall_at when v(ph1eb)=vmid rise=1 from=$&fall_from
meas tran strobe_edge trig v(ph1eb) val=$&strobe_low rise=1 td=$&rise_from targ v(ph1eb) val=$&strobe_high rise=1 td=$&rise_from
meas tran trise when v(outp)=vhigh rise=1 from=$&rise_at
meas tran tfall when v(outn)=vhigh rise=1 from=$&fall_at
meas tran tready when v(rdy)=vmid rise=1 from=$&rise_at
let rdy_at = rise_from - 10n
meas tran rdy_reset find v(rdy) at=$&rdy_at
let power_from = 8*period
let power_to = 10*period
meas tran iavg avg i(vdd) from=$&power_from to=$&power_to
if rise_at lt rise_from | fall_at lt fall_from | strobe_edge le 0
  echo "error: no strobe edge found"
  quit 1
end
if trise lt rise_at
  echo "error: OUTP did not rise at trip + 5 mV"
  quit 1
end
if tfall lt fall_at
  echo "error: OUTN did not rise at trip - 5 mV"
  quit 1
end
if tready lt rise_at
  echo "error: RDY did not rise"
  quit 1
end
if rdy_reset gt vmid
  echo "error: RDY stayed high through reset"
  quit 1
end
let rise_ns = 1e9*(trise - rise_at)
let fall_ns = 1e9*(tfall - fall_at)
let delay_ns = rise_ns
if fall_ns gt rise_ns
  let delay_ns = fall_ns
end
let ready_ns = 1e9*(tready - rise_at)
let power_uw = -1e6*iavg*@vdd[dc]
let strobe_edge_ns = 1e9*strobe_edge
echo "strobe_edge_ns = $&strobe_edge_ns"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "delay_ns = $&delay_ns"
echo "ready_ns = $&ready_ns"
echo "power_uw = $&power_uw"

.endc

.end
