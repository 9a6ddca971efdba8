flash thresholds and bubbles over full scale

.include $ROOT/spice/flash.spice

.param supply={vdd}
.param period=20n
.param cycles=240
.param tramp={cycles*period}
.param dith=0

* tighten the tolerance
* The default reltol of 1e-3 is as large as a 1 mV imbalance in the latch
* currents, and the decisions near a threshold then scatter. At 1e-4 the
* thresholds agree with 1e-5 and the run is a third shorter.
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

* flash strobe, rising half a period in
* It stands in for FS from the clock generator at a shortened period. The
* comparators track while it is low and decide at its rise.
VCK fs_s 0 PULSE(0 {supply} {period/2} 1n 1n {period/2-1n} {period})
RCK fs_s fs 50

* dither select, static for the run
VDH dith_s 0 {dith*supply}
RDH dith_s dith 50

* differential ramp from -0.6 to +0.6 V
VIP inp_s 0 PWL(0 0.6 {tramp} 1.2)
RIP inp_s inp 50
VIN inn_s 0 PWL(0 1.2 {tramp} 0.6)
RIN inn_s inn 50

XDUT inp inn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vcm fs dith
+ f1 f2 f3 f4 f5 f6 f7 vdda 0 flash

* encoder load
XL1 f1 0 0 vddl vddl f1_b sky130_fd_sc_hd__inv_1
XL2 f2 0 0 vddl vddl f2_b sky130_fd_sc_hd__inv_1
XL3 f3 0 0 vddl vddl f3_b sky130_fd_sc_hd__inv_1
XL4 f4 0 0 vddl vddl f4_b sky130_fd_sc_hd__inv_1
XL5 f5 0 0 vddl vddl f5_b sky130_fd_sc_hd__inv_1
XL6 f6 0 0 vddl vddl f6_b sky130_fd_sc_hd__inv_1
XL7 f7 0 0 vddl vddl f7_b sky130_fd_sc_hd__inv_1

.control
save v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7)
let vmid = 0.5*@vdd[dc]
let cycles = 240
let period = 20n
let span = cycles*period
let step = 1.2/cycles
let worst = 0
let worst_comp = 0
let worst_dith = 0
let bubbles = 0
let failed = 0
let d = 0
while d < 2
  alterparam dith=$&d
  reset
  echo "ramp run with DITH = $&d: $&cycles decisions from -600 to +600 mV"
  let stop = span + 3*period
  tran 1n $&stop

  * find each trip point
  * The trip lies between this edge and the one before, so take the middle.
  let i = 1
  while i < 8
    let ttrip = 0
    let from = 1.5*period + 0.5n
    meas tran ttrip when v(f$&i)=vmid rise=1 from=$&from
    if ttrip < from
      echo "error: F$&i never rose with DITH = $&d"
      let failed = 1
    else
      let first = period/2 + 0.5n
      let tedge = first + floor((ttrip - first)/period)*period
      let threshold = -0.6 + 1.2*tedge/span - step/2
      let ideal = 0.15*(i - 4) + 0.075*d
      let error_mv = 1000*(threshold - ideal)
      let threshold_mv = 1000*threshold
      echo "DITH $&d comparator $&i: threshold $&threshold_mv mV, error $&error_mv mV"
      if abs(error_mv) > worst
        let worst = abs(error_mv)
        let worst_comp = i
        let worst_dith = d
      end
    end
    let i = i + 1
  end

  * count words that are not thermometer code
  * Sample each output 1 ns before the strobe falls, when the decision is held.
  linearize v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7)
  let bad = (v(f2) gt vmid) and (v(f1) lt vmid)
  let bad = bad or ((v(f3) gt vmid) and (v(f2) lt vmid))
  let bad = bad or ((v(f4) gt vmid) and (v(f3) lt vmid))
  let bad = bad or ((v(f5) gt vmid) and (v(f4) lt vmid))
  let bad = bad or ((v(f6) gt vmid) and (v(f5) lt vmid))
  let bad = bad or ((v(f7) gt vmid) and (v(f6) lt vmid))
  let k = 1
  while k < cycles
    let n = 19 + 20*k
    if bad[n] > 0
      let bubbles = bubbles + 1
      let tn = 1e9*time[n]
      echo "bubble at $&tn ns with DITH = $&d"
    end
    let k = k + 1
  end
  let d = d + 1
end

if failed > 0
  quit 1
end
echo "worst threshold: comparator $&worst_comp with DITH = $&worst_dith"
let thr_err_mv = worst
echo "thr_err_mv = $&thr_err_mv"
echo "bubbles = $&bubbles"
.endc

.end
