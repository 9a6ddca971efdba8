loop gains of stages two, three and six

.option klu
VDD vdda 0 {vdd}

* static control levels through 50 ohm
VHI hi_src 0 {vdd}
RHI hi_src hi 50
RLO lo 0 50

* ladder taps for the comparator thresholds
VT1 t1 0 0.6375
VT3 t3 0 0.7125
VT5 t5 0 0.7875
VT6 t6 0 0.8250
VT7 t7 0 0.8625
VT9 t9 0 0.9375
VT10 t10 0 0.9750
VT11 t11 0 1.0125
VT13 t13 0 1.0875
VT15 t15 0 1.1625

* The summing nodes and CMC float while the stage amplifies. Each gets its DC through a
* 1 TH choke from a bench source standing for the charge that the switched circuit leaves
* there, and the chokes are open at every analysed frequency. The summing-node sources hold
* the differential output near VTARGET with a loop gain of about 50, which keeps the operating
* point solvable in one Newton pass.
* Loop gain T = Z12 (Z12 - Z21) / (Z11 Z22 - Z12^2) from test currents at the summing node (1)
* and the output (2), which is the return ratio of the amplifier's forward transconductance.
VTARGET target 0 0

* stage 2: copy a takes the test current at the summing nodes and CMC, copy b at the outputs
VREFP2a refp2a_src 0 1.2
RREFP2a refp2a_src refp2a 20
VREFN2a refn2a_src 0 0.6
RREFN2a refn2a_src refn2a 20
VVCM2a vcm2a_src 0 0.9
RVCM2a vcm2a_src vcm2a 20
VVCMI2a vcmi2a_src 0 0.45
RVCMI2a vcmi2a_src vcmi2a 20
XCVCMI2a vcmi2a 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
RINP2a inp2a vcm2a 50
RINN2a inn2a vcm2a 50
IDUT2a ibdut2a 0 20u
Xdut2a inp2a inn2a vcm2a vcm2a lo hi refp2a refn2a vcm2a vcmi2a lo hi hi
+ lo hi lo hi hi lo out2ap out2an ibdut2a vdda 0 mdac1 wload=1
INEXT2a ibnext2a 0 10u
Xnext2a out2ap out2an refp2a refn2a vcm2a vcmi2a lo lo lo
+ hi lo hi lo lo hi o2ap o2an ibnext2a vdda 0 mdac_be
XCH2a out2ap out2an t10 t6 lo ch2a chb2a chr2a vdda 0 comp
XCL2a out2ap out2an t6 t10 lo cl2a clb2a clr2a vdda 0 comp
ECMCN2a cmcn2a 0 vol='v(xnext2a.cmref)+(v(o2ap)+v(o2an))/2-v(vcm2a)'
LCMCN2a cmcn2a xnext2a.cmc 1e12
ESP2a sp2a 0 vol='0.45+(v(out2ap)-v(out2an)-v(target))/40'
ESN2a sn2a 0 vol='0.45-(v(out2ap)-v(out2an)-v(target))/40'
LSP2a sp2a xdut2a.sump 1e12
LSN2a sn2a xdut2a.sumn 1e12
ECMC2a cmc2a 0 vol='v(xdut2a.cmref)+(v(out2ap)+v(out2an))/2-v(vcm2a)'
LCMC2a cmc2a xdut2a.cmc 1e12
.nodeset v(xdut2a.sump)=0.45 v(xdut2a.sumn)=0.45 v(xdut2a.cmc)=0.72 v(out2ap)=0.9 v(out2an)=0.9 v(xnext2a.cmc)=0.72 v(o2ap)=0.9 v(o2an)=0.9

VREFP2b refp2b_src 0 1.2
RREFP2b refp2b_src refp2b 20
VREFN2b refn2b_src 0 0.6
RREFN2b refn2b_src refn2b 20
VVCM2b vcm2b_src 0 0.9
RVCM2b vcm2b_src vcm2b 20
VVCMI2b vcmi2b_src 0 0.45
RVCMI2b vcmi2b_src vcmi2b 20
XCVCMI2b vcmi2b 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
RINP2b inp2b vcm2b 50
RINN2b inn2b vcm2b 50
IDUT2b ibdut2b 0 20u
Xdut2b inp2b inn2b vcm2b vcm2b lo hi refp2b refn2b vcm2b vcmi2b lo hi hi
+ lo hi lo hi hi lo out2bp out2bn ibdut2b vdda 0 mdac1 wload=1
INEXT2b ibnext2b 0 10u
Xnext2b out2bp out2bn refp2b refn2b vcm2b vcmi2b lo lo lo
+ hi lo hi lo lo hi o2bp o2bn ibnext2b vdda 0 mdac_be
XCH2b out2bp out2bn t10 t6 lo ch2b chb2b chr2b vdda 0 comp
XCL2b out2bp out2bn t6 t10 lo cl2b clb2b clr2b vdda 0 comp
ECMCN2b cmcn2b 0 vol='v(xnext2b.cmref)+(v(o2bp)+v(o2bn))/2-v(vcm2b)'
LCMCN2b cmcn2b xnext2b.cmc 1e12
ESP2b sp2b 0 vol='0.45+(v(out2bp)-v(out2bn)-v(target))/40'
ESN2b sn2b 0 vol='0.45-(v(out2bp)-v(out2bn)-v(target))/40'
LSP2b sp2b xdut2b.sump 1e12
LSN2b sn2b xdut2b.sumn 1e12
ECMC2b cmc2b 0 vol='v(xdut2b.cmref)+(v(out2bp)+v(out2bn))/2-v(vcm2b)'
LCMC2b cmc2b xdut2b.cmc 1e12
.nodeset v(xdut2b.sump)=0.45 v(xdut2b.sumn)=0.45 v(xdut2b.cmc)=0.72 v(out2bp)=0.9 v(out2bn)=0.9 v(xnext2b.cmc)=0.72 v(o2bp)=0.9 v(o2bn)=0.9

IXP2 0 xdut2a.sump dc 0 ac 0
IXN2 0 xdut2a.sumn dc 0 ac 0
ICX2 0 xdut2a.cmc dc 0 ac 0
IOP2 0 out2bp dc 0 ac 0
ION2 0 out2bn dc 0 ac 0

* stage 3: copy a takes the test current at the summing nodes and CMC, copy b at the outputs
VREFP3a refp3a_src 0 1.2
RREFP3a refp3a_src refp3a 20
VREFN3a refn3a_src 0 0.6
RREFN3a refn3a_src refn3a 20
VVCM3a vcm3a_src 0 0.9
RVCM3a vcm3a_src vcm3a 20
VVCMI3a vcmi3a_src 0 0.45
RVCMI3a vcmi3a_src vcmi3a 20
XCVCMI3a vcmi3a 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
RINP3a inp3a vcm3a 50
RINN3a inn3a vcm3a 50
IDUT3a ibdut3a 0 10u
Xdut3a inp3a inn3a refp3a refn3a vcm3a vcmi3a lo hi hi
+ lo hi lo hi hi lo out3ap out3an ibdut3a vdda 0 mdac_be wload=1
INEXT3a ibnext3a 0 10u
Xnext3a out3ap out3an refp3a refn3a vcm3a vcmi3a lo lo lo
+ hi lo hi lo lo hi o3ap o3an ibnext3a vdda 0 mdac_be
XCH3a out3ap out3an t10 t6 lo ch3a chb3a chr3a vdda 0 comp
XCL3a out3ap out3an t6 t10 lo cl3a clb3a clr3a vdda 0 comp
ECMCN3a cmcn3a 0 vol='v(xnext3a.cmref)+(v(o3ap)+v(o3an))/2-v(vcm3a)'
LCMCN3a cmcn3a xnext3a.cmc 1e12
ESP3a sp3a 0 vol='0.45+(v(out3ap)-v(out3an)-v(target))/40'
ESN3a sn3a 0 vol='0.45-(v(out3ap)-v(out3an)-v(target))/40'
LSP3a sp3a xdut3a.sump 1e12
LSN3a sn3a xdut3a.sumn 1e12
ECMC3a cmc3a 0 vol='v(xdut3a.cmref)+(v(out3ap)+v(out3an))/2-v(vcm3a)'
LCMC3a cmc3a xdut3a.cmc 1e12
.nodeset v(xdut3a.sump)=0.45 v(xdut3a.sumn)=0.45 v(xdut3a.cmc)=0.72 v(out3ap)=0.9 v(out3an)=0.9 v(xnext3a.cmc)=0.72 v(o3ap)=0.9 v(o3an)=0.9

VREFP3b refp3b_src 0 1.2
RREFP3b refp3b_src refp3b 20
VREFN3b refn3b_src 0 0.6
RREFN3b refn3b_src refn3b 20
VVCM3b vcm3b_src 0 0.9
RVCM3b vcm3b_src vcm3b 20
VVCMI3b vcmi3b_src 0 0.45
RVCMI3b vcmi3b_src vcmi3b 20
XCVCMI3b vcmi3b 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
RINP3b inp3b vcm3b 50
RINN3b inn3b vcm3b 50
IDUT3b ibdut3b 0 10u
Xdut3b inp3b inn3b refp3b refn3b vcm3b vcmi3b lo hi hi
+ lo hi lo hi hi lo out3bp out3bn ibdut3b vdda 0 mdac_be wload=1
INEXT3b ibnext3b 0 10u
Xnext3b out3bp out3bn refp3b refn3b vcm3b vcmi3b lo lo lo
+ hi lo hi lo lo hi o3bp o3bn ibnext3b vdda 0 mdac_be
XCH3b out3bp out3bn t10 t6 lo ch3b chb3b chr3b vdda 0 comp
XCL3b out3bp out3bn t6 t10 lo cl3b clb3b clr3b vdda 0 comp
ECMCN3b cmcn3b 0 vol='v(xnext3b.cmref)+(v(o3bp)+v(o3bn))/2-v(vcm3b)'
LCMCN3b cmcn3b xnext3b.cmc 1e12
ESP3b sp3b 0 vol='0.45+(v(out3bp)-v(out3bn)-v(target))/40'
ESN3b sn3b 0 vol='0.45-(v(out3bp)-v(out3bn)-v(target))/40'
LSP3b sp3b xdut3b.sump 1e12
LSN3b sn3b xdut3b.sumn 1e12
ECMC3b cmc3b 0 vol='v(xdut3b.cmref)+(v(out3bp)+v(out3bn))/2-v(vcm3b)'
LCMC3b cmc3b xdut3b.cmc 1e12
.nodeset v(xdut3b.sump)=0.45 v(xdut3b.sumn)=0.45 v(xdut3b.cmc)=0.72 v(out3bp)=0.9 v(out3bn)=0.9 v(xnext3b.cmc)=0.72 v(o3bp)=0.9 v(o3bn)=0.9

IXP3 0 xdut3a.sump dc 0 ac 0
IXN3 0 xdut3a.sumn dc 0 ac 0
ICX3 0 xdut3a.cmc dc 0 ac 0
IOP3 0 out3bp dc 0 ac 0
ION3 0 out3bn dc 0 ac 0

* stage 6: copy a takes the test current at the summing nodes and CMC, copy b at the outputs
VREFP6a refp6a_src 0 1.2
RREFP6a refp6a_src refp6a 20
VREFN6a refn6a_src 0 0.6
RREFN6a refn6a_src refn6a 20
VVCM6a vcm6a_src 0 0.9
RVCM6a vcm6a_src vcm6a 20
VVCMI6a vcmi6a_src 0 0.45
RVCMI6a vcmi6a_src vcmi6a 20
XCVCMI6a vcmi6a 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
RINP6a inp6a vcm6a 50
RINN6a inn6a vcm6a 50
IDUT6a ibdut6a 0 10u
Xdut6a inp6a inn6a refp6a refn6a vcm6a vcmi6a lo hi hi
+ lo hi lo hi hi lo out6ap out6an ibdut6a vdda 0 mdac_be wload=6
XF6a1 out6ap out6an t15 t1 lo f6a1p f6a1n f6a1r vdda 0 comp
XF6a2 out6ap out6an t13 t3 lo f6a2p f6a2n f6a2r vdda 0 comp
XF6a3 out6ap out6an t11 t5 lo f6a3p f6a3n f6a3r vdda 0 comp
XF6a4 out6ap out6an t9 t7 lo f6a4p f6a4n f6a4r vdda 0 comp
XF6a5 out6ap out6an t7 t9 lo f6a5p f6a5n f6a5r vdda 0 comp
XF6a6 out6ap out6an t5 t11 lo f6a6p f6a6n f6a6r vdda 0 comp
XF6a7 out6ap out6an t3 t13 lo f6a7p f6a7n f6a7r vdda 0 comp
ESP6a sp6a 0 vol='0.45+(v(out6ap)-v(out6an)-v(target))/40'
ESN6a sn6a 0 vol='0.45-(v(out6ap)-v(out6an)-v(target))/40'
LSP6a sp6a xdut6a.sump 1e12
LSN6a sn6a xdut6a.sumn 1e12
ECMC6a cmc6a 0 vol='v(xdut6a.cmref)+(v(out6ap)+v(out6an))/2-v(vcm6a)'
LCMC6a cmc6a xdut6a.cmc 1e12
.nodeset v(xdut6a.sump)=0.45 v(xdut6a.sumn)=0.45 v(xdut6a.cmc)=0.72 v(out6ap)=0.9 v(out6an)=0.9

VREFP6b refp6b_src 0 1.2
RREFP6b refp6b_src refp6b 20
VREFN6b refn6b_src 0 0.6
RREFN6b refn6b_src refn6b 20
VVCM6b vcm6b_src 0 0.9
RVCM6b vcm6b_src vcm6b 20
VVCMI6b vcmi6b_src 0 0.45
RVCMI6b vcmi6b_src vcmi6b 20
XCVCMI6b vcmi6b 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
RINP6b inp6b vcm6b 50
RINN6b inn6b vcm6b 50
IDUT6b ibdut6b 0 10u
Xdut6b inp6b inn6b refp6b refn6b vcm6b vcmi6b lo hi hi
+ lo hi lo hi hi lo out6bp out6bn ibdut6b vdda 0 mdac_be wload=6
XF6b1 out6bp out6bn t15 t1 lo f6b1p f6b1n f6b1r vdda 0 comp
XF6b2 out6bp out6bn t13 t3 lo f6b2p f6b2n f6b2r vdda 0 comp
XF6b3 out6bp out6bn t11 t5 lo f6b3p f6b3n f6b3r vdda 0 comp
XF6b4 out6bp out6bn t9 t7 lo f6b4p f6b4n f6b4r vdda 0 comp
XF6b5 out6bp out6bn t7 t9 lo f6b5p f6b5n f6b5r vdda 0 comp
XF6b6 out6bp out6bn t5 t11 lo f6b6p f6b6n f6b6r vdda 0 comp
XF6b7 out6bp out6bn t3 t13 lo f6b7p f6b7n f6b7r vdda 0 comp
ESP6b sp6b 0 vol='0.45+(v(out6bp)-v(out6bn)-v(target))/40'
ESN6b sn6b 0 vol='0.45-(v(out6bp)-v(out6bn)-v(target))/40'
LSP6b sp6b xdut6b.sump 1e12
LSN6b sn6b xdut6b.sumn 1e12
ECMC6b cmc6b 0 vol='v(xdut6b.cmref)+(v(out6bp)+v(out6bn))/2-v(vcm6b)'
LCMC6b cmc6b xdut6b.cmc 1e12
.nodeset v(xdut6b.sump)=0.45 v(xdut6b.sumn)=0.45 v(xdut6b.cmc)=0.72 v(out6bp)=0.9 v(out6bn)=0.9

IXP6 0 xdut6a.sump dc 0 ac 0
IXN6 0 xdut6a.sumn dc 0 ac 0
ICX6 0 xdut6a.cmc dc 0 ac 0
IOP6 0 out6bp dc 0 ac 0
ION6 0 out6bn dc 0 ac 0

.control
set pm_min = 180
set cm_min = 180
set gain_min = 200
set fc_min = 1e12
foreach level 0 0.62 -0.62
  alter VTARGET dc = $level

  * differential loops
  alter @IXP2[acmag] = 0.5
  alter @IXN2[acmag] = -0.5
  alter @ICX2[acmag] = 0
  alter @IOP2[acmag] = 0.5
  alter @ION2[acmag] = -0.5
  alter @IXP3[acmag] = 0.5
  alter @IXN3[acmag] = -0.5
  alter @ICX3[acmag] = 0
  alter @IOP3[acmag] = 0.5
  alter @ION3[acmag] = -0.5
  alter @IXP6[acmag] = 0.5
  alter @IXN6[acmag] = -0.5
  alter @ICX6[acmag] = 0
  alter @IOP6[acmag] = 0.5
  alter @ION6[acmag] = -0.5
  ac dec 20 100 10g
  let z11 = v(xdut2a.sump) - v(xdut2a.sumn)
  let z21 = v(out2ap) - v(out2an)
  let z12 = v(xdut2b.sump) - v(xdut2b.sumn)
  let z22 = v(out2bp) - v(out2bn)
  let loop = z12 * (z12 - z21) / (z11 * z22 - z12 * z12)
  let loop_mag = mag(loop)
  let loop_phase = 180 / pi * cph(loop)
  let ota_gain = mag((z12 - z21) / z11)
  let loop_phase_2 = -1000
  let ota_gain_2 = 1e-6
  meas ac loop_fc_2 when loop_mag=1
  meas ac loop_phase_2 find loop_phase at=loop_fc_2
  meas ac ota_gain_2 find ota_gain at=100
  let margin = 180 + loop_phase_2
  let gain = db(ota_gain_2)
  set pm_2 = $&margin
  set fc_2 = $&loop_fc_2
  set gain_2 = $&gain
  let z11 = v(xdut3a.sump) - v(xdut3a.sumn)
  let z21 = v(out3ap) - v(out3an)
  let z12 = v(xdut3b.sump) - v(xdut3b.sumn)
  let z22 = v(out3bp) - v(out3bn)
  let loop = z12 * (z12 - z21) / (z11 * z22 - z12 * z12)
  let loop_mag = mag(loop)
  let loop_phase = 180 / pi * cph(loop)
  let ota_gain = mag((z12 - z21) / z11)
  let loop_phase_3 = -1000
  let ota_gain_3 = 1e-6
  meas ac loop_fc_3 when loop_mag=1
  meas ac loop_phase_3 find loop_phase at=loop_fc_3
  meas ac ota_gain_3 find ota_gain at=100
  let margin = 180 + loop_phase_3
  let gain = db(ota_gain_3)
  set pm_3 = $&margin
  set fc_3 = $&loop_fc_3
  set gain_3 = $&gain
  let z11 = v(xdut6a.sump) - v(xdut6a.sumn)
  let z21 = v(out6ap) - v(out6an)
  let z12 = v(xdut6b.sump) - v(xdut6b.sumn)
  let z22 = v(out6bp) - v(out6bn)
  let loop = z12 * (z12 - z21) / (z11 * z22 - z12 * z12)
  let loop_mag = mag(loop)
  let loop_phase = 180 / pi * cph(loop)
  let ota_gain = mag((z12 - z21) / z11)
  let loop_phase_6 = -1000
  let ota_gain_6 = 1e-6
  meas ac loop_fc_6 when loop_mag=1
  meas ac loop_phase_6 find loop_phase at=loop_fc_6
  meas ac ota_gain_6 find ota_gain at=100
  let margin = 180 + loop_phase_6
  let gain = db(ota_gain_6)
  set pm_6 = $&margin
  set fc_6 = $&loop_fc_6
  set gain_6 = $&gain

  * common-mode loops
  alter @IXP2[acmag] = 0
  alter @IXN2[acmag] = 0
  alter @ICX2[acmag] = 1
  alter @IOP2[acmag] = 0.5
  alter @ION2[acmag] = 0.5
  alter @IXP3[acmag] = 0
  alter @IXN3[acmag] = 0
  alter @ICX3[acmag] = 1
  alter @IOP3[acmag] = 0.5
  alter @ION3[acmag] = 0.5
  alter @IXP6[acmag] = 0
  alter @IXN6[acmag] = 0
  alter @ICX6[acmag] = 1
  alter @IOP6[acmag] = 0.5
  alter @ION6[acmag] = 0.5
  ac dec 20 100 10g
  let y11 = v(xdut2a.cmc)
  let y21 = (v(out2ap) + v(out2an)) / 2
  let y12 = v(xdut2b.cmc)
  let y22 = (v(out2bp) + v(out2bn)) / 2
  let cmloop = y12 * (y12 - y21) / (y11 * y22 - y12 * y12)
  let cmloop_mag = mag(cmloop)
  let cmloop_phase = 180 / pi * cph(cmloop)
  let cmloop_phase_2 = -1000
  meas ac cmloop_fc_2 when cmloop_mag=1
  meas ac cmloop_phase_2 find cmloop_phase at=cmloop_fc_2
  let cmmargin = 180 + cmloop_phase_2
  set cmpm_2 = $&cmmargin
  let y11 = v(xdut3a.cmc)
  let y21 = (v(out3ap) + v(out3an)) / 2
  let y12 = v(xdut3b.cmc)
  let y22 = (v(out3bp) + v(out3bn)) / 2
  let cmloop = y12 * (y12 - y21) / (y11 * y22 - y12 * y12)
  let cmloop_mag = mag(cmloop)
  let cmloop_phase = 180 / pi * cph(cmloop)
  let cmloop_phase_3 = -1000
  meas ac cmloop_fc_3 when cmloop_mag=1
  meas ac cmloop_phase_3 find cmloop_phase at=cmloop_fc_3
  let cmmargin = 180 + cmloop_phase_3
  set cmpm_3 = $&cmmargin
  let y11 = v(xdut6a.cmc)
  let y21 = (v(out6ap) + v(out6an)) / 2
  let y12 = v(xdut6b.cmc)
  let y22 = (v(out6bp) + v(out6bn)) / 2
  let cmloop = y12 * (y12 - y21) / (y11 * y22 - y12 * y12)
  let cmloop_mag = mag(cmloop)
  let cmloop_phase = 180 / pi * cph(cmloop)
  let cmloop_phase_6 = -1000
  meas ac cmloop_fc_6 when cmloop_mag=1
  meas ac cmloop_phase_6 find cmloop_phase at=cmloop_fc_6
  let cmmargin = 180 + cmloop_phase_6
  set cmpm_6 = $&cmmargin

  echo "stage 2 at {$level} V: margin $pm_2 deg at $fc_2 Hz, common mode $cmpm_2 deg, amplifier $gain_2 dB"
  if $pm_2 < $pm_min
    set pm_min = $pm_2
  end
  if $cmpm_2 < $cm_min
    set cm_min = $cmpm_2
  end
  if $gain_2 < $gain_min
    set gain_min = $gain_2
  end
  if $fc_2 < $fc_min
    set fc_min = $fc_2
  end
  echo "stage 3 at {$level} V: margin $pm_3 deg at $fc_3 Hz, common mode $cmpm_3 deg, amplifier $gain_3 dB"
  if $pm_3 < $pm_min
    set pm_min = $pm_3
  end
  if $cmpm_3 < $cm_min
    set cm_min = $cmpm_3
  end
  if $gain_3 < $gain_min
    set gain_min = $gain_3
  end
  if $fc_3 < $fc_min
    set fc_min = $fc_3
  end
  echo "stage 6 at {$level} V: margin $pm_6 deg at $fc_6 Hz, common mode $cmpm_6 deg, amplifier $gain_6 dB"
  if $pm_6 < $pm_min
    set pm_min = $pm_6
  end
  if $cmpm_6 < $cm_min
    set cm_min = $cmpm_6
  end
  if $gain_6 < $gain_min
    set gain_min = $gain_6
  end
  if $fc_6 < $fc_min
    set fc_min = $fc_6
  end
end

echo "pm_min_deg = $pm_min"
echo "cm_pm_min_deg = $cm_min"
.endc
.end
