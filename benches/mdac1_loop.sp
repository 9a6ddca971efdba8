mdac1 loop gain in the amplify phase

* Solve with the default sparse solver, because KLU called the extracted
* stage's matrix singular and every stepping method failed after it.
.option sparse keepopinfo
.include $ROOT/benches/references.inc
.include $ROOT/benches/loop_harness.inc

* supply and static control levels
VDD vdd_source 0 {vdd}
RVDD vdd_source vdda 0.5
VHI hi_source 0 {vdd}
RHI hi_source hi 50
RLO lo 0 50

* Loop gain T = Z12 (Z12 - Z21) / (Z11 Z22 - Z12^2) from test currents at the summing node (1)
* and the output (2), which is the return ratio of the amplifier's forward transconductance.
* Copy a takes the test current at the summing nodes and CMC, copy b at the outputs.
* A margin is taken modulo a whole turn, because the DC chokes leave a resonance near
* 100 Hz that can wind the unwrapped phase by 360 degrees.
VTARGET target 0 0

* copy a
XREFa refpa refna vcma vcmia iba1 iba2 iba3 iba4 iba5 iba6
+ ta1 ta2 ta3 ta4 ta5 ta6 ta7 ta8 ta9 ta10 ta11 ta12 ta13 ta14 ta15 vdda 0 bench_references
RINPa inpa vcma 50
RINNa inna vcma 50
Xduta inpa inna vcma vcma lo hi refpa refna vcma vcmia lo hi hi
+ lo hi lo hi hi lo outap outan iba1 vdda 0 mdac1
Xnexta outap outan vcma vcma lo hi refpa refna vcma vcmia lo lo lo
+ hi lo hi lo lo hi nextap nextan iba2 vdda 0 mdac1
* The tracking comparators' gates have no DC path. 1 Gohm to VCM gives the
* operating point one and meets the 50 fF input capacitor's reactance below
* 5 kHz, far under the loops' crossovers.
XCHa outap outan ta10 ta6 vcma lo hi lo lo hi lo cha chba chra vdda 0 comp
RCHaP xcha.gp vcma 1g
RCHaN xcha.gn vcma 1g
XCLa outap outan ta6 ta10 vcma lo hi lo lo hi lo cla clba clra vdda 0 comp
RCLaP xcla.gp vcma 1g
RCLaN xcla.gn vcma 1g
XTIEa xduta.sump xduta.sumn xduta.cmc xduta.cmref outap outan vcma vcmia target loop_ties
XTIENa xnexta.cmc xnexta.cmref nextap nextan vcma loop_cmc_tie
RIBa3 iba3 vdda 10k
RIBa4 iba4 vdda 10k
RIBa5 iba5 vdda 10k
RIBa6 iba6 vdda 10k

* copy b
XREFb refpb refnb vcmb vcmib ibb1 ibb2 ibb3 ibb4 ibb5 ibb6
+ tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 vdda 0 bench_references
RINPb inpb vcmb 50
RINNb innb vcmb 50
Xdutb inpb innb vcmb vcmb lo hi refpb refnb vcmb vcmib lo hi hi
+ lo hi lo hi hi lo outbp outbn ibb1 vdda 0 mdac1
Xnextb outbp outbn vcmb vcmb lo hi refpb refnb vcmb vcmib lo lo lo
+ hi lo hi lo lo hi nextbp nextbn ibb2 vdda 0 mdac1
XCHb outbp outbn tb10 tb6 vcmb lo hi lo lo hi lo chb chbb chrb vdda 0 comp
RCHbP xchb.gp vcmb 1g
RCHbN xchb.gn vcmb 1g
XCLb outbp outbn tb6 tb10 vcmb lo hi lo lo hi lo clb clbb clrb vdda 0 comp
RCLbP xclb.gp vcmb 1g
RCLbN xclb.gn vcmb 1g
XTIEb xdutb.sump xdutb.sumn xdutb.cmc xdutb.cmref outbp outbn vcmb vcmib target loop_ties
XTIENb xnextb.cmc xnextb.cmref nextbp nextbn vcmb loop_cmc_tie
RIBb3 ibb3 vdda 10k
RIBb4 ibb4 vdda 10k
RIBb5 ibb5 vdda 10k
RIBb6 ibb6 vdda 10k

* hint each OTA and bias copy at its corner's operating point
.nodeset
+ v(xduta.xota_tail)={hint_tail} v(xduta.xota_rtail)={hint_tail} v(xduta.cmref)={hint_cmref} v(xduta.xota_rtop)={hint_top}
+ v(xduta.xota_rfold)={hint_fold} v(xduta.xota_foldn)={hint_fold} v(xduta.xota_foldp)={hint_fold}
+ v(xnexta.xota_tail)={hint_tail} v(xnexta.xota_rtail)={hint_tail} v(xnexta.cmref)={hint_cmref} v(xnexta.xota_rtop)={hint_top}
+ v(xnexta.xota_rfold)={hint_fold} v(xnexta.xota_foldn)={hint_fold} v(xnexta.xota_foldp)={hint_fold}
+ v(xdutb.xota_tail)={hint_tail} v(xdutb.xota_rtail)={hint_tail} v(xdutb.cmref)={hint_cmref} v(xdutb.xota_rtop)={hint_top}
+ v(xdutb.xota_rfold)={hint_fold} v(xdutb.xota_foldn)={hint_fold} v(xdutb.xota_foldp)={hint_fold}
+ v(xnextb.xota_tail)={hint_tail} v(xnextb.xota_rtail)={hint_tail} v(xnextb.cmref)={hint_cmref} v(xnextb.xota_rtop)={hint_top}
+ v(xnextb.xota_rfold)={hint_fold} v(xnextb.xota_foldn)={hint_fold} v(xnextb.xota_foldp)={hint_fold}
+ v(xrefa.xbias.pb)={hint_bias_pb} v(xrefa.xbias.tail)={hint_bias_tail} v(xrefa.xbias.nb)={hint_bias_nb} v(xrefa.xbias.na)={hint_bias_na}
+ v(xrefb.xbias.pb)={hint_bias_pb} v(xrefb.xbias.tail)={hint_bias_tail} v(xrefb.xbias.nb)={hint_bias_nb} v(xrefb.xbias.na)={hint_bias_na}

.nodeset v(xduta.sump)=0.45 v(xduta.sumn)=0.45 v(xduta.cmc)=0.72 v(outap)=0.9 v(outan)=0.9
+ v(xnexta.cmc)=0.72 v(nextap)=0.9 v(nextan)=0.9 v(vcmia)=0.45
+ v(xdutb.sump)=0.45 v(xdutb.sumn)=0.45 v(xdutb.cmc)=0.72 v(outbp)=0.9 v(outbn)=0.9
+ v(xnextb.cmc)=0.72 v(nextbp)=0.9 v(nextbn)=0.9 v(vcmib)=0.45

* test currents
IXP 0 xduta.sump dc 0 ac 0
IXN 0 xduta.sumn dc 0 ac 0
ICX 0 xduta.cmc dc 0 ac 0
IOP 0 outbp dc 0 ac 0
ION 0 outbn dc 0 ac 0

.control
* set the hints' temperature and reload before the first analysis
alterparam hint_temp = $temp
reset

set pm_min = 180
set cm_min = 180
set gain_min = 200
set fc_min = 1e12
set cmref_max = 0
* The stage is symmetric, so the output swing is checked at its positive end only.
foreach level 0 0.62
  alter VTARGET dc = $level

  * differential loop
  alter @IXP[acmag] = 0.5
  alter @IXN[acmag] = -0.5
  alter @ICX[acmag] = 0
  alter @IOP[acmag] = 0.5
  alter @ION[acmag] = -0.5
  ac dec 10 1k 10g

  * Read the output common mode from the operating point that keepopinfo keeps
  * ahead of the sweep, rather than solving it once more with op.
  set sweep = $curplot
  setplot previous
  let cm_offset = 1e3 * abs((v(outbp) + v(outbn)) / 2 - v(vcmb))
  set offset_1 = $&cm_offset
  setplot $sweep

  let z11 = v(xduta.sump) - v(xduta.sumn)
  let z21 = v(outap) - v(outan)
  let z12 = v(xdutb.sump) - v(xdutb.sumn)
  let z22 = v(outbp) - v(outbn)
  let loop = z12 * (z12 - z21) / (z11 * z22 - z12 * z12)
  let loop_mag = mag(loop)
  let loop_phase = 180 / pi * cph(loop)
  if $level = 0
    wrdata loop.txt loop_mag loop_phase
  end
  let ota_gain = mag((z12 - z21) / z11)
  let loop_phase_1 = -1000
  let ota_gain_1 = 1e-6
  meas ac loop_fc_1 when loop_mag=1
  meas ac loop_phase_1 find loop_phase at=loop_fc_1
  meas ac ota_gain_1 find ota_gain at=1k
  let margin = 180 + loop_phase_1
  let margin = margin - 360 * floor((margin + 180) / 360)
  let gain = db(ota_gain_1)
  set pm_1 = $&margin
  set fc_1 = $&loop_fc_1
  set gain_1 = $&gain

  * common-mode loop
  alter @IXP[acmag] = 0
  alter @IXN[acmag] = 0
  alter @ICX[acmag] = 1
  alter @IOP[acmag] = 0.5
  alter @ION[acmag] = 0.5
  ac dec 10 1k 10g
  let y11 = v(xduta.cmc)
  let y21 = (v(outap) + v(outan)) / 2
  let y12 = v(xdutb.cmc)
  let y22 = (v(outbp) + v(outbn)) / 2
  let cmloop = y12 * (y12 - y21) / (y11 * y22 - y12 * y12)
  let cmloop_mag = mag(cmloop)
  let cmloop_phase = 180 / pi * cph(cmloop)
  let cmloop_phase_1 = -1000
  meas ac cmloop_fc_1 when cmloop_mag=1
  meas ac cmloop_phase_1 find cmloop_phase at=cmloop_fc_1
  let cmmargin = 180 + cmloop_phase_1
  let cmmargin = cmmargin - 360 * floor((cmmargin + 180) / 360)
  set cmpm_1 = $&cmmargin

  echo "stage 1 at $level V: margin $pm_1 deg at $fc_1 Hz, common mode $cmpm_1 deg, amplifier $gain_1 dB, output common mode $offset_1 mV from VCM"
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
  if $offset_1 > $cmref_max
    set cmref_max = $offset_1
  end
end

* Print no margins from a false operating point, such as the transient operating
* point that ngspice falls back on when every stepping method fails.
echo "cm_offset_mv = $cmref_max"
if $cmref_max > 50
  echo "operating point rejected: output common mode $cmref_max mV from VCM"
else
  echo "pm_deg = $pm_min"
  echo "cm_pm_deg = $cm_min"
  echo "gain_db = $gain_min"
  let ugf = $fc_min / 1e6
  echo "ugf_mhz = $&ugf"
end
.endc
.end
