comparator common-mode shift and overdrive on stage six

.include $ROOT/benches/references.inc
.include $ROOT/spice/stage_be.spice
.include $ROOT/benches/phase_load.inc
.include $ROOT/benches/clock_phases.inc

.param supply={vdd}
.param period=100n
.param window=10n

* tighten the tolerance
* The default reltol of 1e-3 is as large as a 1 mV imbalance in the latch
* currents, and the decisions near the trip point then scatter.
.option reltol=1e-4 klu

* supplies
VDD vdd_s 0 {supply}
RDD vdd_s vdda 0.5
VDL vdl_s 0 {supply}
RDL vdl_s vddl 0.5

* clock generator phases at 10 MHz
* The strobe (PH1EB) rises 2.16 ns after the half period.
* VCG sets the level that the edges are timed against.
VCG vcg_s 0 {supply}
RCG vcg_s vddc 0.5
XG ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb fs fsb clock_phases supply={supply} period={period}

* the converter's other loads on the phases
* These still hold stage six's own switch charge, which the stage below adds
* once more.
XPL ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb fs fsb vddc 0 phase_load_comp

* search the trip point through stage six
* Stage six, with its load trim, real bias and ladder, drives a comparator at
* (T10, T6) wired as in stage one, in place of the flash, whose bench judges
* the stage with its whole load. Its output common mode follows the
* stage's own VCM pin, which steps from VCM to VCM - 50 mV and VCM + 50 mV,
* while the comparator keeps the true VCM. Decision k is taken at the strobe
* just after (k + 0.5) periods, and a window while the strobe is high after
* it moves the requested stage output by size(k) toward the trip point.
* Decisions 0 to 9 let the stage's common-mode feedback settle from
* start-up. At each common mode a 5-step search (last step 0.5 mV, range
* 15.5 mV) goes on from the last trip point, and the next decision holds the
* result while the stage's output is read. The searches at VCM, VCM - 50 mV
* and VCM + 50 mV are decisions 10 to 15, 19 to 24 and 28 to 33, the last two
* after two settling decisions. Decisions 34 and 35 sit 450 mV above the trip
* point and 36 450 mV below it, and the common mode returns to VCM from
* decision 35.
VWIN win 0 PULSE(0 1 {period/2+20n} 1n 1n {window-1n} {period})

* references, ladder and bias
XREF refps refns vcmt vcmi ib1 ib2 ib3 ib4 ib5 ib6
+ ts1 ts2 ts3 ts4 ts5 ts6 ts7 ts8 ts9 ts10 ts11 ts12 ts13 ts14 ts15 vdda 0 bench_references
RIB1 ib1 vdda 10k
RIB2 ib2 vdda 10k
RIB3 ib3 vdda 10k
RIB4 ib4 vdda 10k
RIB5 ib5 vdda 10k

* search steps, common-mode target and overdrive
* kk counts the windows, so a level set at window k reaches decision k + 1
* through the stage. It is compared at half steps, because the node holds a
* whole number only to the solver's tolerance.
BK kk 0 V = floor(time/{period} - 0.5)
BSIZES sizes 0 V = (v(kk) > 9.5 && v(kk) < 14.5) ? 0.008*pow(0.5, v(kk) - 10) :
+ (v(kk) > 18.5 && v(kk) < 23.5) ? 0.008*pow(0.5, v(kk) - 19) :
+ (v(kk) > 27.5 && v(kk) < 32.5) ? 0.008*pow(0.5, v(kk) - 28) : 0
BSTEPS 0 xs I = 1n*v(sizes)*v(win)*(v(outps) > 0.5*v(vdda) ? -1 : 1)/{window}
CXS xs 0 1n
RXS xs 0 1e12
BCMS vcms_s 0 V = 0.9 + ((v(kk) > 15.5 && v(kk) < 24.5) ? -0.05 : ((v(kk) > 24.5 && v(kk) < 33.5) ? 0.05 : 0))
RCMS vcms_s vcms 20
BOVER over 0 V = (v(kk) > 32.5 && v(kk) < 34.5) ? 0.45 : ((v(kk) > 34.5) ? -0.45 : 0)

* stage six's input for the requested output
* The stage's own decision is +1 above 100 mV and -1 below -100 mV, so its
* sub-ADC sees at least 100 mV of drive. The output follows the input one
* period later.
BR r 0 V = 0.15 + v(xs) + v(over)
BS s 0 V = (v(r) > 0.1) ? 1 : ((v(r) < -0.1) ? -1 : 0)
BIPS ips 0 V = 0.9 + 0.25*(v(r) + 0.6*v(s))
RIPS ips inps 50
BINS ins 0 V = 0.9 - 0.25*(v(r) + 0.6*v(s))
RINS ins inns 50

XS6 inps inns ts6 ts10 refps refns vcms vcmi
+ ph2 ph2b ph2e ph2eb ph1 ph1b s6p s6n c6h c6l ib6 vdda 0 stage_be wload=6
XLH c6h 0 0 vddl vddl c6h_b sky130_fd_sc_hd__inv_1
XLL c6l 0 0 vddl vddl c6l_b sky130_fd_sc_hd__inv_1

XDUTS s6p s6n ts10 ts6 vcmt ph1eb ph1 ph1b ph2 ph2b ph2 outps outns rdys vdda 0 comp
XLPS outps 0 0 vddl vddl outps_b sky130_fd_sc_hd__inv_1
XLNS outns 0 0 vddl vddl outns_b sky130_fd_sc_hd__inv_1
XLRS rdys 0 0 vddl vddl rdys_b sky130_fd_sc_hd__inv_1

.control
save v(s6p) v(s6n) v(xs) v(outps) v(vdda) v(xduts.pa) v(xduts.pb) v(ph1eb)
let vmid = 0.5*@vdd[dc]
let strobe_low = 0.1*@vcg[dc]
let period = 100n
let stop = 36.5*period + 15n
echo "stage six run: 37 decisions at 10 MHz"
tran 5n $&stop

* read the trip points on stage six
* Each search's result is held for one more decision, and the stage's output
* is read 0.3 ns before that decision's strobe starts to rise. Its common
* mode must be within 20 mV of the level that the search claims.
let trips = vector(3)
let levels = vector(3)
let levels[0] = 0
let levels[1] = -0.05
let levels[2] = 0.05
let holds = vector(3)
let holds[0] = 15
let holds[1] = 24
let holds[2] = 33
let xs_before = 0
let i = 0
while i lt 3
  let hold = holds[i]
  let half = (hold + 0.5)*period - 5n
  let strobe = 0
  meas tran strobe when v(ph1eb)=$&strobe_low rise=1 from=$&half
  if strobe lt half
    echo "error: no strobe at decision $&hold"
    quit 1
  end
  let before = strobe - 0.3n
  let xs_end = 1
  let p = -9
  let q = -9
  meas tran xs_end find v(xs) at=$&before
  meas tran p find v(s6p) at=$&before
  meas tran q find v(s6n) at=$&before
  if p lt 0 | q lt 0
    echo "error: stage six's output not read at decision $&hold"
    quit 1
  end
  if abs(xs_end - xs_before) gt 0.015
    echo "error: the search on stage six ending at decision $&hold ran to the end of its range"
    quit 1
  end
  let xs_before = xs_end
  let trips[i] = p - q
  let cm_mv = 1000*((p + q)/2 - 0.9)
  let level_mv = 1000*levels[i]
  let trip_mv = 1000*(p - q)
  let requested_mv = 1000*(0.15 + xs_end)
  echo "stage six at VCM $&level_mv mV: output common mode VCM $&cm_mv mV, trip $&trip_mv mV (requested $&requested_mv mV)"
  if abs(cm_mv - level_mv) gt 20
    echo "error: stage six's output common mode is more than 20 mV from its level"
    quit 1
  end
  let i = i + 1
end
let cm_shift_mv = 1000*(vecmax(trips) - vecmin(trips))
echo "cm_shift_mv = $&cm_shift_mv"

* check the decisions with 450 mV of overdrive on stage six
* A preamplifier output held above VDDA floats, and at the strobe it follows
* the latch tail down, so the highest output in the nanosecond before each
* strobe is reported beside the decisions. The nanosecond ends where the
* strobe starts to rise (10% of the supply), because the strobe's own edge
* kicks both outputs up by a few tens of millivolts.
let overdrive_errors = 0
let preamp_over_mv = -1e3
foreach k 34 35 36
  let half = ($k + 0.5)*period - 5n
  let strobe = 0
  meas tran strobe when v(ph1eb)=$&strobe_low rise=1 from=$&half
  if strobe lt half
    echo "error: no strobe at decision $k"
    quit 1
  end
  let before = strobe - 1n
  let after = strobe + 10n
  if after gt stop
    echo "error: decision $k falls after the end of the run"
    quit 1
  end
  let p = -9
  let q = -9
  meas tran p find v(s6p) at=$&strobe
  meas tran q find v(s6n) at=$&strobe
  let drive_mv = 1000*(p - q - trips[0])
  meas tran pa_high max v(xduts.pa) from=$&before to=$&strobe
  meas tran pb_high max v(xduts.pb) from=$&before to=$&strobe
  meas tran supply_low min v(vdda) from=$&before to=$&strobe
  meas tran decision find v(outps) at=$&after
  echo "decision $k: $&drive_mv mV from the trip point at VCM"
  let over = 1e3*(pa_high - supply_low)
  if pb_high gt pa_high
    let over = 1e3*(pb_high - supply_low)
  end
  if over gt preamp_over_mv
    let preamp_over_mv = over
  end
  if $k lt 36
    if abs(drive_mv - 450) gt 30
      echo "error: stage six gave no 450 mV of overdrive at decision $k"
      quit 1
    end
    if decision lt vmid
      let overdrive_errors = overdrive_errors + 1
      echo "decision $k wrong: OUTP low 450 mV above the trip point"
    end
  else
    if abs(drive_mv + 450) gt 30
      echo "error: stage six gave no 450 mV of overdrive at decision $k"
      quit 1
    end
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
