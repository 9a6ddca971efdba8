flash thresholds and bubbles on stage six at three output common modes

.include $ROOT/benches/references.inc
.include $ROOT/spice/stage_be.spice
.include $ROOT/spice/flash.spice
.include $ROOT/benches/phase_load.inc
.include $ROOT/benches/clock_phases.inc

.param supply={vdd}
.param period=100n

* tighten the tolerance
* At the default reltol of 1e-3 decisions a few millivolts from a threshold
* scatter. The comparator bench uses the same setting.
.option reltol=1e-4 klu

* supplies
VDD vdd_s 0 {supply}
RDD vdd_s vdda 0.5
VDL vdl_s 0 {supply}
RDL vdl_s vddl 0.5

* references, ladder and bias
XREF refp refn vcm vcmi ib1 ib2 ib3 ib4 ib5 ib6
+ t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vdda 0 bench_references
RIB1 ib1 vdda 10k
RIB2 ib2 vdda 10k
RIB3 ib3 vdda 10k
RIB4 ib4 vdda 10k
RIB5 ib5 vdda 10k

* clock generator phases at 10 MHz
* FS rises 0.93 ns after the half period, while PH1 still holds stage six's
* output. VCG sets the level that the edges are timed against.
VCG vcg_s 0 {supply}
RCG vcg_s vddc 0.5
XG ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb fs fsb clock_phases supply={supply} period={period}

* the converter's other loads on the phases
* These still hold stage six's own switch charge, which the stage below adds
* once more.
XPL ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb fs fsb vddc 0 phase_load_flash

* decision schedule
* Decision n is strobed by FS in period n. Its input is applied 10 ns into
* period n - 1, before stage six samples it in PH2. Decisions 0 to 9 let the
* stage's common-mode feedback settle from start-up. Then each output common
* mode (VCM, VCM - 50 mV, VCM + 50 mV) takes three settling decisions and the
* grid twice, DITH low then high: 5 mV below and 5 mV above each threshold in
* turn, comparator 1 first. The grid leaves out the decisions 15 mV either
* side, which cost 84 more periods a corner. A wrong decision 5 mV from a
* threshold is then bounded only by the next threshold's grid, 145 mV away,
* so an error between 5 and 15 mV fails the row here.
* The schedule nodes hold whole numbers only to the solver's tolerance, so
* every floor() is taken half a step up.
BN n 0 V = floor((time - 10n)/{period}) + 1
BC c 0 V = floor((max(v(n) - 7, 0) + 0.5)/31)
BU u 0 V = max(v(n) - 7, 0) - 31*v(c)
BL l 0 V = max(v(u) - 3, 0)
BD d 0 V = (v(u) < 2.5) ? 0 : floor((v(l) + 0.5)/14)
BM m 0 V = v(l) - 14*v(d)
BR r 0 V = (v(u) < 2.5) ? -0.455 :
+ 0.15*(floor((v(m) + 0.5)/2) - 3) + 0.075*v(d) + 0.01*(v(m) - 2*floor((v(m) + 0.5)/2)) - 0.005

* stage six's input for the requested output
* The stage's own decision is +1 above 100 mV and -1 below -100 mV, so its
* sub-ADC sees at least 100 mV of drive.
BS s 0 V = (v(r) > 0.1) ? 1 : ((v(r) < -0.1) ? -1 : 0)
BIP ip 0 V = 0.9 + 0.25*(v(r) + 0.6*v(s))
RIP ip inp 50
BIN in 0 V = 0.9 - 0.25*(v(r) + 0.6*v(s))
RIN in inn 50

* stage six's common-mode target
* Only the stage's VCM pin moves. The flash keeps the true VCM.
BCM vcms_s 0 V = 0.9 + ((v(c) < 0.5) ? 0 : ((v(c) < 1.5) ? -0.05 : 0.05))
RCM vcms_s vcms 20

* dither select
* Each level is set just after the FS edge two periods ahead of its
* decision, so the flash's retiming flop takes it at the next FS edge and
* the comparators take their thresholds from it in the PH2 that follows.
BNH nh 0 V = floor((time - 60n)/{period}) + 2
BUH uh 0 V = max(v(nh) - 7, 0) - 31*floor((max(v(nh) - 7, 0) + 0.5)/31)
BDH dith_s 0 V = (v(uh) < 2.5) ? 0 : {supply}*floor((max(v(uh) - 3, 0) + 0.5)/14)
RDH dith_s dith 50

* stage six, as in the converter
XS6 inp inn t6 t10 refp refn vcms vcmi
+ ph2 ph2b ph2e ph2eb ph1 ph1b s6p s6n c6h c6l ib6 vdda 0 stage_be wload=6

* stage logic load
XLH c6h 0 0 vddl vddl c6h_b sky130_fd_sc_hd__inv_1
XLL c6l 0 0 vddl vddl c6l_b sky130_fd_sc_hd__inv_1

XDUT s6p s6n t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vcm fs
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
save v(f1) v(f2) v(f3) v(f4) v(f5) v(f6) v(f7) v(s6p) v(s6n) v(fs) v(xdut.dith_q) v(c) v(u) v(r)
let vmid = 0.5*@vdd[dc]
let strobe_low = 0.1*@vcg[dc]
let strobe_high = 0.9*@vcg[dc]
let period = 100n
let count = 100
let stop = (count - 1)*period + 60n
echo "flash on stage six: $&count decisions"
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

* write one record a decision
* The schedule is read where the decision's input is applied, the stage's
* output 0.3 ns before FS starts to rise (10% of the supply), the retimed
* DITH that the thresholds followed at the same instant, and the flash word
* 5 ns after. A read that fails leaves -9, which the post script rejects.
let supply_v = @vdd[dc]
echo "decisions $&count supply $&supply_v" > flash_decisions.txt
let k = 1
while k lt count
  let half_at = k*period + period/2 - 5n
  let strobe = 0
  meas tran strobe when v(fs)=$&strobe_low rise=1 from=$&half_at
  if strobe lt half_at
    echo "error: no strobe at decision $&k"
    quit 1
  end
  let applied = k*period + 5n
  let before = strobe - 0.3n
  let tread = strobe + 5n
  if tread gt stop
    echo "error: decision $&k falls after the end of the run"
    quit 1
  end
  let block = -9
  let place = -9
  let requested = -9
  let p = -9
  let q = -9
  let dq = -9
  meas tran block find v(c) at=$&applied
  meas tran place find v(u) at=$&applied
  meas tran requested find v(r) at=$&applied
  meas tran p find v(s6p) at=$&before
  meas tran q find v(s6n) at=$&before
  meas tran dq find v(xdut.dith_q) at=$&before
  let word = vector(7)
  let j = 1
  while j lt 8
    let out = -9
    meas tran out find v(f$&j) at=$&tread
    let word[j - 1] = out
    let j = j + 1
  end
  let w1 = word[0]
  let w2 = word[1]
  let w3 = word[2]
  let w4 = word[3]
  let w5 = word[4]
  let w6 = word[5]
  let w7 = word[6]
  echo "$&k $&block $&place $&requested $&dq $&p $&q $&w1 $&w2 $&w3 $&w4 $&w5 $&w6 $&w7" >> flash_decisions.txt
  let k = k + 1
end
echo "records written"
.endc

.end
