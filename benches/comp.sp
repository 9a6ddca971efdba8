comparator offset, common-mode shift and delay at the +Vref/4 threshold

.param supply={vdd}
.param period=100n phase_edge=0.4n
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

* strobe at 10 MHz, rising half a period in
VCK clk_s 0 PULSE(0 {supply} {period/2} {phase_edge} {phase_edge} {period/2-phase_edge} {period})
RCK clk_s clk 50

* track and hold phases, as a stage's PHS and PHA
* The strobe stands for PHSEB, so its edges are the clock generator's. TRK
* falls 0.42 ns after it and HLD rises after a 1.4 ns gap. The gates are
* released with HLD, as in the stages.
VTK trk_s 0 PULSE({supply} 0 {period/2+0.42n} {phase_edge} {phase_edge} {period/2-0.42n-2*phase_edge} {period})
RTK trk_s trk 50
VTKB trkb_s 0 PULSE(0 {supply} {period/2+0.42n} {phase_edge} {phase_edge} {period/2-0.42n-2*phase_edge} {period})
RTKB trkb_s trkb 50
VHD hld_s 0 PULSE(0 {supply} {period/2+0.42n+phase_edge+1.4n} {phase_edge} {phase_edge} {period/2-3.6n} {period})
RHD hld_s hld 50
VHDB hldb_s 0 PULSE({supply} 0 {period/2+0.42n+phase_edge+1.4n} {phase_edge} {phase_edge} {period/2-3.6n} {period})
RHDB hldb_s hldb 50

* search the trip point
* Decision k is taken at the clock rise (k + 0.5) periods in. While the clock
* is high after it, a window moves the differential input x by size(k) toward
* the trip point, so each run of decisions is a binary search with a last
* step of 0.5 mV. Decision 0 is discarded because the gates start from the
* operating point. Decisions 1 to 7 search from 150 mV at VCM - 50 mV
* (range 63.5 mV), 8 to 12 at VCM + 50 mV (15.5 mV) and 13 to 18 at VCM
* (31.5 mV). Decisions 19 to 21 step the input to 50 mV below, 5 mV above
* and 5 mV below the last trip point for the delay. Decisions 22 and 23 sit
* 450 mV above the trip point and 24 sits 450 mV below it, where one side
* of the preamplifier carries no current.
VWIN win 0 PULSE(0 1 {period/2+20n} 1n 1n {window-1n} {period})
BSIZE size 0 V = (floor(time/{period} - 0.5) < 1) ? 0 :
+ (floor(time/{period} - 0.5) < 8) ? 0.032*pow(0.5, floor(time/{period} - 0.5) - 1) :
+ (floor(time/{period} - 0.5) < 13) ? 0.008*pow(0.5, floor(time/{period} - 0.5) - 8) :
+ (floor(time/{period} - 0.5) < 19) ? 0.016*pow(0.5, floor(time/{period} - 0.5) - 13) : 0
BSTEP 0 x I = 1n*v(size)*v(win)*(v(outp) > 0.5*v(vdda) ? -1 : 1)/{window}
CX x 0 1n
RX x 0 1e12

* input common mode and the delay steps
VCMI cm 0 PWL(0 0.85 {7.5*period+20n} 0.85 {7.5*period+21n} 0.95
+ {12.5*period+20n} 0.95 {12.5*period+21n} 0.9)
VSTEP step 0 PWL(0 0 {18.5*period+20n} 0 {18.5*period+21n} -0.05
+ {19.5*period+20n} -0.05 {19.5*period+21n} 0.005
+ {20.5*period+20n} 0.005 {20.5*period+21n} -0.005
+ {21.5*period+20n} -0.005 {21.5*period+21n} 0.45
+ {23.5*period+20n} 0.45 {23.5*period+21n} -0.45)

* differential input through 50 ohm a side
BIP ip 0 V = v(cm) + 0.5*({xstart} + v(x) + v(step))
RIP ip inp 50
BIN in 0 V = v(cm) - 0.5*({xstart} + v(x) + v(step))
RIN in inn 50

* comparator at (T10, T6)
XDUT inp inn t10 t6 vcm clk trk trkb hld hldb hld outp outn rdy vdda 0 comp

* stage logic load
XLP outp 0 0 vddl vddl outp_b sky130_fd_sc_hd__inv_1
XLN outn 0 0 vddl vddl outn_b sky130_fd_sc_hd__inv_1
XLR rdy 0 0 vddl vddl rdy_b sky130_fd_sc_hd__inv_1

.control
save v(outp) v(outn) v(rdy) v(t10) v(t6) v(x) i(vdd) v(vdda) v(xdut.pa) v(xdut.pb)
let vmid = 0.5*@vdd[dc]
let vhigh = 0.9*@vdd[dc]
let period = 100n
let stop = 24.5*period + 10n
echo "search run: 25 decisions at 10 MHz"
tran 5n $&stop

* read the trip points
* Each search ends with x within 0.5 mV of its trip point. A search that ran
* to the end of its range is reported, and fails the rows on its own.
meas tran tap_high find v(t10) at=1u
meas tran tap_low find v(t6) at=1u
let ref_mv = 1000*(tap_high - tap_low)
echo "ref_mv = $&ref_mv"
let tlow = 7.5*period + 35n
let thigh = 12.5*period + 35n
let tmid = 18.5*period + 35n
meas tran xlow find v(x) at=$&tlow
meas tran xhigh find v(x) at=$&thigh
meas tran xmid find v(x) at=$&tmid
let trip_low = 0.15 + xlow
let trip_high = 0.15 + xhigh
let trip_mid = 0.15 + xmid
let trip_low_mv = 1000*trip_low
let trip_mid_mv = 1000*trip_mid
let trip_high_mv = 1000*trip_high
echo "common mode VCM - 50 mV: trip $&trip_low_mv mV"
echo "common mode VCM: trip $&trip_mid_mv mV"
echo "common mode VCM + 50 mV: trip $&trip_high_mv mV"
if abs(xlow) > 0.063
  echo "warning: the search at VCM - 50 mV ran to the end of its range"
end
if abs(xhigh - xlow) > 0.015
  echo "warning: the search at VCM + 50 mV ran to the end of its range"
end
if abs(xmid - xhigh) > 0.031
  echo "warning: the search at VCM ran to the end of its range"
end
let offset_mv = 1000*(trip_mid - 0.15)
let trips = vector(3)
let trips[0] = trip_low
let trips[1] = trip_mid
let trips[2] = trip_high
let cm_shift_mv = 1000*(vecmax(trips) - vecmin(trips))
echo "offset_mv = $&offset_mv"
echo "cm_shift_mv = $&cm_shift_mv"

* time the steps 5 mV either side of the trip point
let rise_from = 20.5*period
let fall_from = 21.5*period
let trise = 0
let tfall = 0
let tready = 0
meas tran trise when v(outp)=vhigh rise=1 from=$&rise_from
meas tran tfall when v(outn)=vhigh rise=1 from=$&fall_from
meas tran tready when v(rdy)=vmid rise=1 from=$&rise_from
let rdy_at = rise_from - 10n
meas tran rdy_reset find v(rdy) at=$&rdy_at
let power_from = 19*period
let power_to = 21*period
meas tran iavg avg i(vdd) from=$&power_from to=$&power_to
if trise < rise_from
  echo "error: OUTP did not rise at trip + 5 mV"
  quit 1
end
if tfall < fall_from
  echo "error: OUTN did not rise at trip - 5 mV"
  quit 1
end
if tready < rise_from
  echo "error: RDY did not rise"
  quit 1
end
if rdy_reset > vmid
  echo "error: RDY stayed high through reset"
  quit 1
end
* measure from the strobe's mid-supply crossing, 0.2 ns into its edge
let rise_ns = 1e9*(trise - rise_from - 0.2n)
let fall_ns = 1e9*(tfall - fall_from - 0.2n)
let delay_ns = rise_ns
if fall_ns > rise_ns
  let delay_ns = fall_ns
end
let ready_ns = 1e9*(tready - rise_from - 0.2n)
let power_uw = -1e6*iavg*@vdd[dc]
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "delay_ns = $&delay_ns"
echo "ready_ns = $&ready_ns"
echo "power_uw = $&power_uw"

* check the decisions with 450 mV of overdrive
* A preamplifier output held above VDDA floats, and at the strobe it follows
* the latch tail down, so the highest output just before each strobe is
* reported beside the decisions.
let overdrive_errors = 0
let preamp_over_mv = -1e3
foreach k 22 23 24
  let strobe = ($k + 0.5)*period
  let before = strobe - 1n
  let after = strobe + 10n
  meas tran pa_high max v(xdut.pa) from=$&before to=$&strobe
  meas tran pb_high max v(xdut.pb) from=$&before to=$&strobe
  meas tran supply_low min v(vdda) from=$&before to=$&strobe
  meas tran decision find v(outp) at=$&after
  let over = 1e3*(pa_high - supply_low)
  if pb_high gt pa_high
    let over = 1e3*(pb_high - supply_low)
  end
  if over gt preamp_over_mv
    let preamp_over_mv = over
  end
  if $k lt 24
    if decision lt vmid
      let overdrive_errors = overdrive_errors + 1
      echo "decision $k wrong: OUTP low 450 mV above the trip point"
    end
  else
    if decision gt vmid
      let overdrive_errors = overdrive_errors + 1
      echo "decision $k wrong: OUTP high 450 mV below the trip point"
    end
  end
end
echo "overdrive_errors = $&overdrive_errors"
echo "preamp_over_mv = $&preamp_over_mv"
.endc

.end
