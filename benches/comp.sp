comparator offset, common-mode shift and delay at the +Vref/4 threshold

.param supply={vdd}
.param period=20n
.param decisions=32
.param segment={decisions*period}
.param span=0.16
.param a0=0.07 a1=0.07 a2=0.07
.param c0=0.9 c1=0.9 c2=0.9
.param s1=0 s2=0 s3=0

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

* clock, rising half a period in
VCK clk_s 0 PULSE(0 {supply} {period/2} 1n 1n {period/2-1n} {period})
RCK clk_s clk 50

* differential input
* Up to three ramps in a row, each from a_k over span at common mode c_k, give
* the trip points. The steps give the delay, so one of the two is zeroed by
* alterparam. The gates float at the operating point, so the first decision
* of every run is discarded.
VRPI rp 0 PWL(0 {c0+a0/2} {segment-1n} {c0+(a0+span)/2}
+ {segment} {c1+a1/2} {2*segment-1n} {c1+(a1+span)/2}
+ {2*segment} {c2+a2/2} {3*segment} {c2+(a2+span)/2})
VSPI sp rp PWL(0 {s1/2} 209n {s1/2} 211n {s2/2} 309n {s2/2} 311n {s3/2})
RIP sp inp 50
VRNI rn 0 PWL(0 {c0-a0/2} {segment-1n} {c0-(a0+span)/2}
+ {segment} {c1-a1/2} {2*segment-1n} {c1-(a1+span)/2}
+ {2*segment} {c2-a2/2} {3*segment} {c2-(a2+span)/2})
VSNI sn rn PWL(0 {-s1/2} 209n {-s1/2} 211n {-s2/2} 309n {-s2/2} 311n {-s3/2})
RIN sn inn 50

* comparator at (T10, T6)
XDUT inp inn t10 t6 vcm clk outp outn rdy vdda 0 comp

* stage logic load
XLP outp 0 0 vddl vddl outp_b sky130_fd_sc_hd__inv_1
XLN outn 0 0 vddl vddl outn_b sky130_fd_sc_hd__inv_1
XLR rdy 0 0 vddl vddl rdy_b sky130_fd_sc_hd__inv_1

.control
save v(outp) v(outn) v(rdy) v(t10) v(t6) i(vdd)
let vmid = 0.5*@vdd[dc]
let vhigh = 0.9*@vdd[dc]
let period = 20n
let first = period/2 + 0.5n

* find the trip point roughly at VCM
echo "coarse run: 32 decisions from 70 to 230 mV at 20 MHz"
let segment = 32*period
tran 0.5n $&segment
meas tran tap_high find v(t10) at=500n
meas tran tap_low find v(t6) at=500n
let ttrip = 0
let from = first + period/2
meas tran ttrip when v(outp)=vmid rise=1 from=$&from
if ttrip < from
  echo "error: OUTP never rose on the coarse ramp"
  quit 1
end
let tedge = first + floor((ttrip - first)/period)*period
let coarse = 0.07 + 0.16*tedge/segment - 2.5m
let ref_mv = 1000*(tap_high - tap_low)
echo "ref_mv = $&ref_mv"
set coarse = "$&coarse"

* find it finely at each common mode
* Each ramp spans 24 mV in 1 mV steps around the coarse trip point. A trip
* outside that span is taken at the span's edge, which still fails the row.
let start = $coarse - 0.012
set start = "$&start"
alterparam decisions=24
alterparam span=0.024
alterparam a0=$&start
alterparam a1=$&start
alterparam a2=$&start
alterparam c0=0.85
alterparam c2=0.95
reset
echo "fine run: 3 x 24 decisions at VCM - 50 mV, VCM and VCM + 50 mV"
let segment = 24*period
let stop = 3*segment
tran 0.5n $&stop
let start = $start
let trips = vector(3)
let k = 0
while k < 3
  let ttrip = 0
  let from = k*segment + first + period/2
  let to = (k + 1)*segment - 1n
  let tedge = k*segment + first
  meas tran ttrip when v(outp)=vmid rise=1 from=$&from to=$&to
  if ttrip > from
    let tedge = first + floor((ttrip - first)/period)*period
  else
    * high from the first decision or never: check which
    meas tran vlast find v(outp) at=$&to
    if vlast < vmid
      let tedge = (k + 1)*segment + first - period
    end
  end
  let trips[k] = start + 0.024*(tedge - k*segment)/segment - 0.5m
  let cm_mv = 50*(k - 1)
  let trip_mv = 1000*trips[k]
  echo "common mode VCM $&cm_mv mV: trip $&trip_mv mV"
  let k = k + 1
end
let offset_mv = 1000*(trips[1] - 0.15)
let cm_shift_mv = 1000*(vecmax(trips) - vecmin(trips))
echo "offset_mv = $&offset_mv"
echo "cm_shift_mv = $&cm_shift_mv"

* step 5 mV either side of the trip point at 10 MHz
let trip = trips[1]
let v1 = trip - 0.05
let v2 = trip + 0.005
let v3 = trip - 0.005
alterparam period=100n
alterparam a0=0
alterparam a1=0
alterparam a2=0
alterparam span=0
alterparam c0=0.9
alterparam c2=0.9
alterparam s1=$&v1
alterparam s2=$&v2
alterparam s3=$&v3
reset
echo "step run: trip - 50 mV, trip + 5 mV, trip - 5 mV after a discarded decision"
tran 0.1n 400n
let trise = 0
let tfall = 0
let tready = 0
meas tran trise when v(outp)=vhigh rise=1 from=240n
meas tran tfall when v(outn)=vhigh rise=1 from=340n
meas tran tready when v(rdy)=vmid rise=1 from=240n
meas tran rdy_reset find v(rdy) at=220n
meas tran iavg avg i(vdd) from=200n to=400n
if trise < 240n
  echo "error: OUTP did not rise at trip + 5 mV"
  quit 1
end
if tfall < 340n
  echo "error: OUTN did not rise at trip - 5 mV"
  quit 1
end
if tready < 240n
  echo "error: RDY did not rise"
  quit 1
end
if rdy_reset > vmid
  echo "error: RDY stayed high through reset"
  quit 1
end
let rise_ns = 1e9*(trise - 250.5n)
let fall_ns = 1e9*(tfall - 350.5n)
let delay_ns = rise_ns
if fall_ns > rise_ns
  let delay_ns = fall_ns
end
let power_uw = -1e6*iavg*@vdd[dc]
let ready_ns = 1e9*(tready - 250.5n)
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "delay_ns = $&delay_ns"
echo "ready_ns = $&ready_ns"
echo "power_uw = $&power_uw"
.endc

.end
