clock generator phases, gaps and edges
.param supply={vdd}

* supply and clock
VDD vsup 0 {supply}
RDD vsup vdda 0.5
VCK ckin 0 pulse(0 {supply} 5n 1n 1n 49n 100n)
RCK ckin clk 50

XG clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb fs fsb vdda 0 clkgen

* loads
* The converter puts 16 to 216 fF on each phase (benches/phase_load.inc). The
* bench loads every phase with about 2 pF of MIM (30 x 30 um plus 10 x 10 um),
* ten times the largest, so the edge row bounds the drivers with room for
* wiring.
XL1a ph1 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XL1b ph1 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XL2a ph1b 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XL2b ph1b 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XL3a ph1e 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XL3b ph1e 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XL4a ph1eb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XL4b ph1eb 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XL5a ph2 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XL5b ph2 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XL6a ph2b 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XL6b ph2b 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XL7a ph2e 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XL7b ph2e 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XL8a ph2eb 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XL8b ph2eb 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* flash strobe load, seven comparator clock inputs and wiring (127 fF)
XL9 fs 0 sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8
XL10 fsb 0 sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8

.control
save vsup ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb fs fsb
tran 10p 360n 0 50p

let vs = v(vsup)[0]
let lo = 0.1*vs
let mid = 0.5*vs
let hi = 0.9*vs
let gap_min = 1e3
let lead_min = 1e3
let lead_max = -1e3
let high_min = 1e3
let edge_max = 0
let skew_max = 0
let flash_min = 1e3
let flash_gap_min = 1e3
let failures = 0

* measure periods two and three
let k = 1
while k <= 2
  let t0 = k*100e-9
  let t5 = t0 + 50e-9
  let t10 = t0 + 100e-9
  echo "period $&k"

  * gaps, PH2 to PH1 after the clock rises, PH1 to PH2 after it falls
  set at = ( t0 t5 )
  set falling = ( ph2 ph1 )
  set rising = ( ph1 ph2 )
  foreach i 1 2
    let tfa = -1
    let tfb = -1
    let tra = -1
    let trb = -1
    let ts = $at[$i]
    meas tran tfa when v($falling[$i])=$&lo fall=1 td=$&ts
    meas tran tfb when v($falling[$i]e)=$&lo fall=1 td=$&ts
    meas tran tra when v($rising[$i])=$&lo rise=1 td=$&ts
    meas tran trb when v($rising[$i]e)=$&lo rise=1 td=$&ts
    if tfa < 0 | tfb < 0 | tra < 0 | trb < 0
      let failures = failures + 1
    end
    let last_fall = tfa
    if tfb > tfa
      let last_fall = tfb
    end
    let first_rise = tra
    if trb < tra
      let first_rise = trb
    end
    let gap = first_rise - last_fall
    if gap < gap_min
      let gap_min = gap
    end
  end

  * early lead and high time
  set phase = ( ph1 ph2 )
  set up = ( t0 t5 )
  set down = ( t5 t10 )
  foreach i 1 2
    let tr = -1
    let tf = -1
    let tfe = -1
    let ta = $up[$i]
    let tb = $down[$i]
    meas tran tr when v($phase[$i])=$&mid rise=1 td=$&ta
    meas tran tf when v($phase[$i])=$&mid fall=1 td=$&tb
    meas tran tfe when v($phase[$i]e)=$&mid fall=1 td=$&tb
    if tr < 0 | tf < 0 | tfe < 0
      let failures = failures + 1
    end
    let lead = tf - tfe
    let high = tf - tr
    if lead < lead_min
      let lead_min = lead
    end
    if lead > lead_max
      let lead_max = lead
    end
    if high < high_min
      let high_min = high
    end
  end

  * edges of all eight outputs
  set node = ( ph1 ph1e ph2b ph2eb ph2 ph2e ph1b ph1eb )
  set up = ( t0 t0 t0 t0 t5 t5 t5 t5 )
  set down = ( t5 t5 t5 t5 t0 t0 t0 t0 )
  foreach i 1 2 3 4 5 6 7 8
    let ta = $up[$i]
    let tb = $down[$i]
    let er = -1
    let ef = -1
    meas tran er trig v($node[$i]) val=$&lo rise=1 td=$&ta targ v($node[$i]) val=$&hi rise=1 td=$&ta
    meas tran ef trig v($node[$i]) val=$&hi fall=1 td=$&tb targ v($node[$i]) val=$&lo fall=1 td=$&tb
    if er < 0 | ef < 0
      let failures = failures + 1
    end
    if er > edge_max
      let edge_max = er
    end
    if ef > edge_max
      let edge_max = ef
    end
  end

  * skew within each complementary pair, both edges
  set node = ( ph1 ph1 ph1e ph1e ph2 ph2 ph2e ph2e )
  set at = ( t0 t5 t0 t5 t0 t5 t0 t5 )
  foreach i 1 2 3 4 5 6 7 8
    let ta = $at[$i]
    let xa = -1
    let xb = -1
    meas tran xa when v($node[$i])=$&mid cross=1 td=$&ta
    meas tran xb when v($node[$i]b)=$&mid cross=1 td=$&ta
    if xa < 0 | xb < 0
      let failures = failures + 1
    end
    let skew = abs(xa - xb)
    if skew > skew_max
      let skew_max = skew
    end
  end

  * flash strobe lead on PH1's fall, and its fall after PH2's
  let tfs = -1
  let tf1 = -1
  let tfsf = -1
  let tf2 = -1
  meas tran tfs when v(fs)=$&mid rise=1 td=$&t0
  meas tran tf1 when v(ph1)=$&mid fall=1 td=$&t0
  meas tran tfsf when v(fs)=$&mid fall=1 td=$&t5
  meas tran tf2 when v(ph2)=$&mid fall=1 td=$&t5
  if tfs < 0 | tf1 < 0 | tfsf < 0 | tf2 < 0
    let failures = failures + 1
  end
  let flash_lead = tf1 - tfs
  if flash_lead < flash_min
    let flash_min = flash_lead
  end
  let flash_gap = tfsf - tf2
  if flash_gap < flash_gap_min
    let flash_gap_min = flash_gap
  end

  let k = k + 1
end

* report
let nonoverlap_ns = gap_min*1e9
let early_lead_ns = lead_min*1e9
let early_lag_ns = lead_max*1e9
let high_ns = high_min*1e9
let edge_ns = edge_max*1e9
let skew_ns = skew_max*1e9
let flash_lead_ns = flash_min*1e9
let flash_release_ns = flash_gap_min*1e9
if failures > 0
  echo "error: $&failures measurement groups failed"
  let nonoverlap_ns = -1
  let high_ns = -1
  let edge_ns = 1e3
  let skew_ns = 1e3
  let flash_lead_ns = -1
  let flash_release_ns = -1
end
echo "meas_failures = $&failures"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "early_lead_ns = $&early_lead_ns"
echo "early_lag_ns = $&early_lag_ns"
echo "high_ns = $&high_ns"
echo "edge_ns = $&edge_ns"
echo "skew_ns = $&skew_ns"
echo "flash_lead_ns = $&flash_lead_ns"
echo "flash_release_ns = $&flash_release_ns"
.endc
.end
