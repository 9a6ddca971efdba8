mdac1 loop gain in the amplify phase

.option klu
VDD vdda 0 {vdd}

* static control levels through 50 ohm
VHI hi_src 0 {vdd}
RHI hi_src hi 50
RLO lo 0 50

* ladder taps for the comparator thresholds
VT6 t6 0 0.8250
VT10 t10 0 0.9750

* The summing nodes and CMC float while the stage amplifies. Each gets its DC through a
* 1 TH choke from a bench source standing for the charge that the switched circuit leaves
* there, and the chokes are open at every analysed frequency. The summing-node sources hold
* the differential output near VTARGET with a loop gain of about 50, which keeps the operating
* point solvable in one Newton pass.
* Loop gain T = Z12 (Z12 - Z21) / (Z11 Z22 - Z12^2) from test currents at the summing node (1)
* and the output (2), which is the return ratio of the amplifier's forward transconductance.
VTARGET target 0 0

* stage 1: copy a takes the test current at the summing nodes and CMC, copy b at the outputs
VREFP1a refp1a_src 0 1.2
RREFP1a refp1a_src refp1a 20
VREFN1a refn1a_src 0 0.6
RREFN1a refn1a_src refn1a 20
VVCM1a vcm1a_src 0 0.9
RVCM1a vcm1a_src vcm1a 20
VVCMI1a vcmi1a_src 0 0.45
RVCMI1a vcmi1a_src vcmi1a 20
XCVCMI1a vcmi1a 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
RINP1a inp1a vcm1a 50
RINN1a inn1a vcm1a 50
IDUT1a ibdut1a 0 20u
Xdut1a inp1a inn1a vcm1a vcm1a lo hi refp1a refn1a vcm1a vcmi1a lo hi hi
+ lo hi lo hi hi lo out1ap out1an ibdut1a vdda 0 mdac1 wload=1
INEXT1a ibnext1a 0 20u
Xnext1a out1ap out1an vcm1a vcm1a lo hi refp1a refn1a vcm1a vcmi1a lo lo lo
+ hi lo hi lo lo hi o1ap o1an ibnext1a vdda 0 mdac1
XCH1a out1ap out1an t10 t6 lo ch1a chb1a chr1a vdda 0 comp
XCL1a out1ap out1an t6 t10 lo cl1a clb1a clr1a vdda 0 comp
ECMCN1a cmcn1a 0 vol='v(xnext1a.cmref)+(v(o1ap)+v(o1an))/2-v(vcm1a)'
LCMCN1a cmcn1a xnext1a.cmc 1e12
ESP1a sp1a 0 vol='0.45+(v(out1ap)-v(out1an)-v(target))/40'
ESN1a sn1a 0 vol='0.45-(v(out1ap)-v(out1an)-v(target))/40'
LSP1a sp1a xdut1a.sump 1e12
LSN1a sn1a xdut1a.sumn 1e12
ECMC1a cmc1a 0 vol='v(xdut1a.cmref)+(v(out1ap)+v(out1an))/2-v(vcm1a)'
LCMC1a cmc1a xdut1a.cmc 1e12
.nodeset v(xdut1a.sump)=0.45 v(xdut1a.sumn)=0.45 v(xdut1a.cmc)=0.72 v(out1ap)=0.9 v(out1an)=0.9 v(xnext1a.cmc)=0.72 v(o1ap)=0.9 v(o1an)=0.9

VREFP1b refp1b_src 0 1.2
RREFP1b refp1b_src refp1b 20
VREFN1b refn1b_src 0 0.6
RREFN1b refn1b_src refn1b 20
VVCM1b vcm1b_src 0 0.9
RVCM1b vcm1b_src vcm1b 20
VVCMI1b vcmi1b_src 0 0.45
RVCMI1b vcmi1b_src vcmi1b 20
XCVCMI1b vcmi1b 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
RINP1b inp1b vcm1b 50
RINN1b inn1b vcm1b 50
IDUT1b ibdut1b 0 20u
Xdut1b inp1b inn1b vcm1b vcm1b lo hi refp1b refn1b vcm1b vcmi1b lo hi hi
+ lo hi lo hi hi lo out1bp out1bn ibdut1b vdda 0 mdac1 wload=1
INEXT1b ibnext1b 0 20u
Xnext1b out1bp out1bn vcm1b vcm1b lo hi refp1b refn1b vcm1b vcmi1b lo lo lo
+ hi lo hi lo lo hi o1bp o1bn ibnext1b vdda 0 mdac1
XCH1b out1bp out1bn t10 t6 lo ch1b chb1b chr1b vdda 0 comp
XCL1b out1bp out1bn t6 t10 lo cl1b clb1b clr1b vdda 0 comp
ECMCN1b cmcn1b 0 vol='v(xnext1b.cmref)+(v(o1bp)+v(o1bn))/2-v(vcm1b)'
LCMCN1b cmcn1b xnext1b.cmc 1e12
ESP1b sp1b 0 vol='0.45+(v(out1bp)-v(out1bn)-v(target))/40'
ESN1b sn1b 0 vol='0.45-(v(out1bp)-v(out1bn)-v(target))/40'
LSP1b sp1b xdut1b.sump 1e12
LSN1b sn1b xdut1b.sumn 1e12
ECMC1b cmc1b 0 vol='v(xdut1b.cmref)+(v(out1bp)+v(out1bn))/2-v(vcm1b)'
LCMC1b cmc1b xdut1b.cmc 1e12
.nodeset v(xdut1b.sump)=0.45 v(xdut1b.sumn)=0.45 v(xdut1b.cmc)=0.72 v(out1bp)=0.9 v(out1bn)=0.9 v(xnext1b.cmc)=0.72 v(o1bp)=0.9 v(o1bn)=0.9

IXP1 0 xdut1a.sump dc 0 ac 0
IXN1 0 xdut1a.sumn dc 0 ac 0
ICX1 0 xdut1a.cmc dc 0 ac 0
IOP1 0 out1bp dc 0 ac 0
ION1 0 out1bn dc 0 ac 0

.control
set pm_min = 180
set cm_min = 180
set gain_min = 200
set fc_min = 1e12
foreach level 0 0.62 -0.62
  alter VTARGET dc = $level

  * differential loops
  alter @IXP1[acmag] = 0.5
  alter @IXN1[acmag] = -0.5
  alter @ICX1[acmag] = 0
  alter @IOP1[acmag] = 0.5
  alter @ION1[acmag] = -0.5
  ac dec 20 100 10g
  let z11 = v(xdut1a.sump) - v(xdut1a.sumn)
  let z21 = v(out1ap) - v(out1an)
  let z12 = v(xdut1b.sump) - v(xdut1b.sumn)
  let z22 = v(out1bp) - v(out1bn)
  let loop = z12 * (z12 - z21) / (z11 * z22 - z12 * z12)
  let loop_mag = mag(loop)
  let loop_phase = 180 / pi * cph(loop)
  let ota_gain = mag((z12 - z21) / z11)
  let loop_phase_1 = -1000
  let ota_gain_1 = 1e-6
  meas ac loop_fc_1 when loop_mag=1
  meas ac loop_phase_1 find loop_phase at=loop_fc_1
  meas ac ota_gain_1 find ota_gain at=100
  let margin = 180 + loop_phase_1
  let gain = db(ota_gain_1)
  set pm_1 = $&margin
  set fc_1 = $&loop_fc_1
  set gain_1 = $&gain

  * common-mode loops
  alter @IXP1[acmag] = 0
  alter @IXN1[acmag] = 0
  alter @ICX1[acmag] = 1
  alter @IOP1[acmag] = 0.5
  alter @ION1[acmag] = 0.5
  ac dec 20 100 10g
  let y11 = v(xdut1a.cmc)
  let y21 = (v(out1ap) + v(out1an)) / 2
  let y12 = v(xdut1b.cmc)
  let y22 = (v(out1bp) + v(out1bn)) / 2
  let cmloop = y12 * (y12 - y21) / (y11 * y22 - y12 * y12)
  let cmloop_mag = mag(cmloop)
  let cmloop_phase = 180 / pi * cph(cmloop)
  let cmloop_phase_1 = -1000
  meas ac cmloop_fc_1 when cmloop_mag=1
  meas ac cmloop_phase_1 find cmloop_phase at=cmloop_fc_1
  let cmmargin = 180 + cmloop_phase_1
  set cmpm_1 = $&cmmargin

  echo "stage 1 at {$level} V: margin $pm_1 deg at $fc_1 Hz, common mode $cmpm_1 deg, amplifier $gain_1 dB"
  if $pm_1 < $pm_min
    set pm_min = $pm_1
  end
  if $cmpm_1 < $cm_min
    set cm_min = $cmpm_1
  end
  if $gain_1 < $gain_min
    set gain_min = $gain_1
  end
  if $fc_1 < $fc_min
    set fc_min = $fc_1
  end
end

echo "pm_deg = $pm_min"
echo "cm_pm_deg = $cm_min"
echo "gain_db = $gain_min"
let ugf = $fc_min / 1e6
echo "ugf_mhz = $&ugf"
.endc
.end
