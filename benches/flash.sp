flash thresholds and bubbles on a grid around each threshold

.include $ROOT/spice/flash.spice
.include $ROOT/benches/phase_load.inc
.include $ROOT/benches/clock_phases.inc

.param supply={vdd}
.param period=100n half={period/2}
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

* clock generator phases at 10 MHz
* FS rises 0.93 ns after the half period, while PH1 still holds the
* comparators on the input.
* VCG sets the level that the edges are timed against.
VCG vcg_s 0 {supply}
RCG vcg_s vddc 0.5
XG ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb fs fsb clock_phases supply={supply} period={period}

* the converter's other loads on the phases
XPL ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb fs fsb vddc 0 phase_load_flash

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
save v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(x0) v(x1) v(fs)
let vmid = 0.5*@vdd[dc]
let strobe_low = 0.1*@vcg[dc]
let strobe_high = 0.9*@vcg[dc]
let period = 100n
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

  * time the strobe's edge in the middle of the run
  let edge_from = 14*period
  let strobe_edge = 0
  meas tran strobe_edge trig v(fs) val=$&strobe_low rise=1 td=$&edge_from targ v(fs) val=$&strobe_high rise=1 td=$&edge_from
  if strobe_edge le 0
    echo "error: no strobe edge found"
    quit 1
  end
  let strobe_edge_ns = 1e9*strobe_edge
  echo "strobe_edge_ns = $&strobe_edge_ns"

  * check every comparator at every decision
  * A wrong decision 5 mV from a threshold puts that comparator's error
  * between 5 and 15 mV, one 15 mV away puts it past 15 mV, and any other
  * is a gross error. Each decision is read 5 ns after its strobe.
  let k = 1
  while k lt 29
    let half_at = k*period + period/2
    let strobe = 0
    meas tran strobe when v(fs)=$&vmid rise=1 from=$&half_at
    if strobe lt half_at
      echo "error: no strobe at decision $&k"
      quit 1
    end
    let tread = strobe + 5n
    if tread gt stop
      echo "error: decision $&k falls after the end of the run"
      quit 1
    end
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
