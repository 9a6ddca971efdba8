comparator offset and delay at the +Vref/4 threshold

.param supply={vdd}
.param period=100n
.param tramp=12.8u
.param ra=0.07 rb=0.23
.param s1=0 s2=0 s3=0

* tighten the tolerance
* The default reltol of 1e-3 is as large as a 1 mV imbalance in the latch
* currents, and the decisions near the trip point then scatter.
.option reltol=1e-5

* supplies and references
VDD vdd_s 0 {supply}
RDD vdd_s vdda 0.5
VDL vdl_s 0 {supply}
RDL vdl_s vddl 0.5
VRP refp_s 0 1.2
RRP refp_s refp 20
VRN refn_s 0 0.6
RRN refn_s refn 20

* ladder
XL refp refn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 0 ladder

* clock, rising at 50 ns
VCK clk_s 0 PULSE(0 {supply} 50n 1n 1n 49n {period})
RCK clk_s clk 50

* differential input, a slow ramp plus three steps
* The ramp is used for the trip point and the steps for the delay, so
* one of the two is zeroed by alterparam.
VRPI rp 0 PWL(0 {0.9+ra/2} {tramp} {0.9+rb/2})
VSPI sp rp PWL(0 {s1/2} 109n {s1/2} 111n {s2/2} 209n {s2/2} 211n {s3/2})
RIP sp inp 50
VRNI rn 0 PWL(0 {0.9-ra/2} {tramp} {0.9-rb/2})
VSNI sn rn PWL(0 {-s1/2} 109n {-s1/2} 111n {-s2/2} 209n {-s2/2} 211n {-s3/2})
RIN sn inn 50

* comparator at (T10, T6)
XDUT inp inn t10 t6 clk outp outn rdy vdda 0 comp

* stage logic load
XLP outp 0 0 vddl vddl outp_b sky130_fd_sc_hd__inv_1
XLN outn 0 0 vddl vddl outn_b sky130_fd_sc_hd__inv_1
XLR rdy 0 0 vddl vddl rdy_b sky130_fd_sc_hd__inv_1

.control
save v(outp) v(outn) v(rdy) v(t10) v(t6) i(vdd)
let vmid = 0.5*@vdd[dc]
let vhigh = 0.9*@vdd[dc]

* find the trip point on the ramp
echo "ramp run: 128 decisions from 70 to 230 mV"
tran 1n 12.85u
let ttrip = 0
let tap_high = 0
let tap_low = 0
meas tran ttrip when v(outp)=vmid rise=1 from=60n
meas tran tap_high find v(t10) at=6u
meas tran tap_low find v(t6) at=6u
if ttrip < 60n
  echo "error: OUTP never rose on the ramp"
  quit 1
end

* take the middle of the 1.25 mV step that tripped
let tedge = 50.5n + floor((ttrip - 50.5n)/100n)*100n
let trip = 0.07 + 0.16*tedge/12.8u - 0.625m
let offset_mv = 1000*(trip - 0.15)
let ref_mv = 1000*(tap_high - tap_low)
echo "offset_mv = $&offset_mv"
echo "ref_mv = $&ref_mv"

* step 5 mV either side of the trip point
let v1 = trip - 0.05
let v2 = trip + 0.005
let v3 = trip - 0.005
alterparam ra=0
alterparam rb=0
alterparam s1=$&v1
alterparam s2=$&v2
alterparam s3=$&v3
reset
echo "step run: trip - 50 mV, trip + 5 mV, trip - 5 mV"
tran 5p 300n
let trise = 0
let tfall = 0
let tready = 0
meas tran trise when v(outp)=vhigh rise=1 from=140n
meas tran tfall when v(outn)=vhigh rise=1 from=240n
meas tran tready when v(rdy)=vmid rise=1 from=140n
meas tran rdy_reset find v(rdy) at=120n
meas tran iavg avg i(vdd) from=100n to=300n
if trise < 140n
  echo "error: OUTP did not rise at trip + 5 mV"
  quit 1
end
if tfall < 240n
  echo "error: OUTN did not rise at trip - 5 mV"
  quit 1
end
if tready < 140n
  echo "error: RDY did not rise"
  quit 1
end
if rdy_reset > vmid
  echo "error: RDY stayed high through reset"
  quit 1
end
let rise_ns = 1e9*(trise - 150.5n)
let fall_ns = 1e9*(tfall - 250.5n)
let delay_ns = rise_ns
if fall_ns > rise_ns
  let delay_ns = fall_ns
end
let power_uw = -1e6*iavg*@vdd[dc]
let ready_ns = 1e9*(tready - 150.5n)
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "delay_ns = $&delay_ns"
echo "ready_ns = $&ready_ns"
echo "power_uw = $&power_uw"
.endc

.end
