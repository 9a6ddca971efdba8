flash thresholds and bubbles on a grid around each threshold

.include $ROOT/spice/flash.spice

* timing, as the clock generator's phases at a shortened period
.param supply={vdd}
.param period=60n half={period/2} edge=0.4n decisions=29
.param dith=0

* tighten the tolerance
* At the default reltol of 1e-3 decisions a few millivolts from a threshold
* scatter. The comparator bench uses the same setting.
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

* phases
* PH2 (hold) falls 2 ns after each period starts, PH1 (track) rises 1 ns
* after it and falls 2 ns into the second half, FS rises 1.35 ns before PH1
* falls and falls 0.85 ns after PH2, and PH2E leads PH2's fall by 0.5 ns.
VP2 p2_s 0 PULSE({supply} 0 2n {edge} {edge} {half+1n} {period})
RP2 p2_s ph2 20
VP2B p2b_s 0 PULSE(0 {supply} 2n {edge} {edge} {half+1n} {period})
RP2B p2b_s ph2b 20
VP2E p2e_s 0 PULSE({supply} 0 1.5n {edge} {edge} {half+1.5n} {period})
RP2E p2e_s ph2e 20
VP1 p1_s 0 PULSE(0 {supply} 3.4n {edge} {edge} {half-1.8n} {period})
RP1 p1_s ph1 20
VP1B p1b_s 0 PULSE({supply} 0 3.4n {edge} {edge} {half-1.8n} {period})
RP1B p1b_s ph1b 20
VFS fs_s 0 PULSE(0 {supply} {half+0.65n} {edge} {edge} {half+1.8n} {period})
RFS fs_s fs 20

* dither select, static for a run
VDH dith_s 0 {dith*supply}
RDH dith_s dith 50

* input grid, one value a decision
* Value k is applied in the hold phase before decision k: 15 and 5 mV below
* and 5 and 15 mV above each threshold in turn, comparator 1 first. Decision
* 0 is discarded, because the gates start from the operating point.
VX0 x0 0 PWL(0 0
+ {0*period+half+10n} 0 {0*period+half+11n} -0.465
+ {1*period+half+10n} -0.465 {1*period+half+11n} -0.455
+ {2*period+half+10n} -0.455 {2*period+half+11n} -0.445
+ {3*period+half+10n} -0.445 {3*period+half+11n} -0.435
+ {4*period+half+10n} -0.435 {4*period+half+11n} -0.315
+ {5*period+half+10n} -0.315 {5*period+half+11n} -0.305
+ {6*period+half+10n} -0.305 {6*period+half+11n} -0.295
+ {7*period+half+10n} -0.295 {7*period+half+11n} -0.285
+ {8*period+half+10n} -0.285 {8*period+half+11n} -0.165
+ {9*period+half+10n} -0.165 {9*period+half+11n} -0.155
+ {10*period+half+10n} -0.155 {10*period+half+11n} -0.145
+ {11*period+half+10n} -0.145 {11*period+half+11n} -0.135
+ {12*period+half+10n} -0.135 {12*period+half+11n} -0.015
+ {13*period+half+10n} -0.015 {13*period+half+11n} -0.005
+ {14*period+half+10n} -0.005 {14*period+half+11n} 0.005
+ {15*period+half+10n} 0.005 {15*period+half+11n} 0.015
+ {16*period+half+10n} 0.015 {16*period+half+11n} 0.135
+ {17*period+half+10n} 0.135 {17*period+half+11n} 0.145
+ {18*period+half+10n} 0.145 {18*period+half+11n} 0.155
+ {19*period+half+10n} 0.155 {19*period+half+11n} 0.165
+ {20*period+half+10n} 0.165 {20*period+half+11n} 0.285
+ {21*period+half+10n} 0.285 {21*period+half+11n} 0.295
+ {22*period+half+10n} 0.295 {22*period+half+11n} 0.305
+ {23*period+half+10n} 0.305 {23*period+half+11n} 0.315
+ {24*period+half+10n} 0.315 {24*period+half+11n} 0.435
+ {25*period+half+10n} 0.435 {25*period+half+11n} 0.445
+ {26*period+half+10n} 0.445 {26*period+half+11n} 0.455
+ {27*period+half+10n} 0.455 {27*period+half+11n} 0.465)
VX1 x1 0 PWL(0 0
+ {0*period+half+10n} 0 {0*period+half+11n} -0.39
+ {1*period+half+10n} -0.39 {1*period+half+11n} -0.38
+ {2*period+half+10n} -0.38 {2*period+half+11n} -0.37
+ {3*period+half+10n} -0.37 {3*period+half+11n} -0.36
+ {4*period+half+10n} -0.36 {4*period+half+11n} -0.24
+ {5*period+half+10n} -0.24 {5*period+half+11n} -0.23
+ {6*period+half+10n} -0.23 {6*period+half+11n} -0.22
+ {7*period+half+10n} -0.22 {7*period+half+11n} -0.21
+ {8*period+half+10n} -0.21 {8*period+half+11n} -0.09
+ {9*period+half+10n} -0.09 {9*period+half+11n} -0.08
+ {10*period+half+10n} -0.08 {10*period+half+11n} -0.07
+ {11*period+half+10n} -0.07 {11*period+half+11n} -0.06
+ {12*period+half+10n} -0.06 {12*period+half+11n} 0.06
+ {13*period+half+10n} 0.06 {13*period+half+11n} 0.07
+ {14*period+half+10n} 0.07 {14*period+half+11n} 0.08
+ {15*period+half+10n} 0.08 {15*period+half+11n} 0.09
+ {16*period+half+10n} 0.09 {16*period+half+11n} 0.21
+ {17*period+half+10n} 0.21 {17*period+half+11n} 0.22
+ {18*period+half+10n} 0.22 {18*period+half+11n} 0.23
+ {19*period+half+10n} 0.23 {19*period+half+11n} 0.24
+ {20*period+half+10n} 0.24 {20*period+half+11n} 0.36
+ {21*period+half+10n} 0.36 {21*period+half+11n} 0.37
+ {22*period+half+10n} 0.37 {22*period+half+11n} 0.38
+ {23*period+half+10n} 0.38 {23*period+half+11n} 0.39
+ {24*period+half+10n} 0.39 {24*period+half+11n} 0.51
+ {25*period+half+10n} 0.51 {25*period+half+11n} 0.52
+ {26*period+half+10n} 0.52 {26*period+half+11n} 0.53
+ {27*period+half+10n} 0.53 {27*period+half+11n} 0.54)

* stage six's output, 2 kohm and 0.3 pF a side
BIP ip 0 V = 0.9 + 0.5*((1 - {dith})*v(x0) + {dith}*v(x1))
RIP ip inp 2k
CIP inp 0 0.3p
BIN in 0 V = 0.9 - 0.5*((1 - {dith})*v(x0) + {dith}*v(x1))
RIN in inn 2k
CIN inn 0 0.3p

XDUT inp inn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vcm fs
+ ph1 ph1b ph2 ph2b ph2e dith f1 f2 f3 f4 f5 f6 f7 vdda 0 flash

* encoder load
XL1 f1 0 0 vddl vddl f1_b sky130_fd_sc_hd__inv_1
XL2 f2 0 0 vddl vddl f2_b sky130_fd_sc_hd__inv_1
XL3 f3 0 0 vddl vddl f3_b sky130_fd_sc_hd__inv_1
XL4 f4 0 0 vddl vddl f4_b sky130_fd_sc_hd__inv_1
XL5 f5 0 0 vddl vddl f5_b sky130_fd_sc_hd__inv_1
XL6 f6 0 0 vddl vddl f6_b sky130_fd_sc_hd__inv_1
XL7 f7 0 0 vddl vddl f7_b sky130_fd_sc_hd__inv_1

.control
save v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(x0) v(x1)
let vmid = 0.5*@vdd[dc]
let period = 60n
let stop = 29*period
let bound = vector(8)
let bound = 0*bound + 5
let bubbles = 0
let d = 0
while d lt 2
  alterparam dith=$&d
  reset
  echo "grid run with DITH = $&d: 28 decisions"
  tran 0.5n $&stop 0 2n

  * check every comparator at every decision
  * A wrong decision 5 mV from a threshold puts that comparator's error
  * between 5 and 15 mV, one 15 mV away puts it past 15 mV, and any other
  * is a gross error.
  let k = 1
  while k lt 29
    let tread = k*period + period/2 + 3n
    meas tran x find v(x$&d) at=$&tread
    let ones = 0
    let previous = 1
    let j = 1
    while j lt 8
      meas tran out find v(f$&j) at=$&tread
      let high = out gt vmid
      let threshold = 0.15*(j - 4) + 0.075*d
      let distance = 1000*abs(x - threshold)
      let want = x gt threshold
      if high ne want
        echo "DITH $&d decision $&k: comparator $&j wrong at $&distance mV from its threshold"
        if distance lt 6
          if bound[j] lt 15
            let bound[j] = 15
          end
        else
          if distance lt 16
            if bound[j] lt 30
              let bound[j] = 30
            end
          else
            let bound[j] = 100
          end
        end
      end
      if high gt previous
        let bubbles = bubbles + 1
        echo "DITH $&d decision $&k: bubble above comparator $&j"
      end
      let previous = high
      let j = j + 1
    end
    let k = k + 1
  end
  let d = d + 1
end

* report
* The figure is the smallest grid step that bounds every threshold error.
let thr_err_mv = 0
let j = 1
while j lt 8
  let bound_j = bound[j]
  echo "comparator $&j: threshold within $&bound_j mV"
  if bound[j] gt thr_err_mv
    let thr_err_mv = bound[j]
  end
  let j = j + 1
end
echo "thr_err_mv = $&thr_err_mv"
echo "bubbles = $&bubbles"
.endc

.end
