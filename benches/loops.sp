loop gains of stages two, three and six and of the VCMI buffer

* Solve with the default sparse solver, because KLU called the extracted
* stage two's matrix singular and every stepping method failed after it.
.option sparse keepopinfo
.include $ROOT/benches/references.inc
.include $ROOT/benches/loop_harness.inc

* supply and static control levels
VDD vdd_source 0 {vdd}
RVDD vdd_source vdda 0.5
VHI hi_source 0 {vdd}
RHI hi_source hi 50
RLO lo 0 50

* Loop gain T = Z12 (Z12 - Z21) / (Z11 Z22 - Z12^2) from test currents at the control node (1)
* and the output (2), which is the return ratio of the forward transconductance. For an MDAC
* the nodes are the summing nodes and outputs, for the VCMI buffer the shunt's gate and VCMI.
* Copy a of each stage takes the test current at node 1, copy b at node 2.
* A margin is taken modulo a whole turn, because the DC chokes leave a resonance near
* 100 Hz that can wind the unwrapped phase by 360 degrees.
VTARGET target 0 0

* stage 2, copy a
XREF2a refp2a refn2a vcm2a vcmi2a ib2a_1 ib2a_2 ib2a_3 ib2a_4 ib2a_5 ib2a_6
+ t2a_1 t2a_2 t2a_3 t2a_4 t2a_5 t2a_6 t2a_7 t2a_8 t2a_9 t2a_10 t2a_11 t2a_12 t2a_13 t2a_14 t2a_15 vdda 0 bench_references
RINP2a inp2a vcm2a 50
RINN2a inn2a vcm2a 50
Xdut2a inp2a inn2a vcm2a vcm2a lo hi refp2a refn2a vcm2a vcmi2a lo hi hi
+ lo hi lo hi hi lo out2ap out2an ib2a_1 vdda 0 mdac1
Xnext2a out2ap out2an refp2a refn2a vcm2a vcmi2a lo lo lo
+ hi lo hi lo lo hi next2ap next2an ib2a_3 vdda 0 mdac_be
* The tracking comparators' gates have no DC path. 1 Gohm to VCM gives the
* operating point one and meets the 50 fF input capacitor's reactance below
* 5 kHz, far under the loops' crossovers.
XCH2a out2ap out2an t2a_10 t2a_6 vcm2a lo hi lo lo hi lo ch2a chb2a chr2a vdda 0 comp
RCH2aP xch2a.gp vcm2a 1g
RCH2aN xch2a.gn vcm2a 1g
XCL2a out2ap out2an t2a_6 t2a_10 vcm2a lo hi lo lo hi lo cl2a clb2a clr2a vdda 0 comp
RCL2aP xcl2a.gp vcm2a 1g
RCL2aN xcl2a.gn vcm2a 1g
XTIEN2a xnext2a.cmc xnext2a.cmref next2ap next2an vcm2a loop_cmc_tie
XTIE2a xdut2a.sump xdut2a.sumn xdut2a.cmc xdut2a.cmref out2ap out2an vcm2a vcmi2a target loop_ties
RIB2a_2 ib2a_2 vdda 10k
RIB2a_4 ib2a_4 vdda 10k
RIB2a_5 ib2a_5 vdda 10k
RIB2a_6 ib2a_6 vdda 10k

* stage 2, copy b
XREF2b refp2b refn2b vcm2b vcmi2b ib2b_1 ib2b_2 ib2b_3 ib2b_4 ib2b_5 ib2b_6
+ t2b_1 t2b_2 t2b_3 t2b_4 t2b_5 t2b_6 t2b_7 t2b_8 t2b_9 t2b_10 t2b_11 t2b_12 t2b_13 t2b_14 t2b_15 vdda 0 bench_references
RINP2b inp2b vcm2b 50
RINN2b inn2b vcm2b 50
Xdut2b inp2b inn2b vcm2b vcm2b lo hi refp2b refn2b vcm2b vcmi2b lo hi hi
+ lo hi lo hi hi lo out2bp out2bn ib2b_1 vdda 0 mdac1
Xnext2b out2bp out2bn refp2b refn2b vcm2b vcmi2b lo lo lo
+ hi lo hi lo lo hi next2bp next2bn ib2b_3 vdda 0 mdac_be
XCH2b out2bp out2bn t2b_10 t2b_6 vcm2b lo hi lo lo hi lo ch2b chb2b chr2b vdda 0 comp
RCH2bP xch2b.gp vcm2b 1g
RCH2bN xch2b.gn vcm2b 1g
XCL2b out2bp out2bn t2b_6 t2b_10 vcm2b lo hi lo lo hi lo cl2b clb2b clr2b vdda 0 comp
RCL2bP xcl2b.gp vcm2b 1g
RCL2bN xcl2b.gn vcm2b 1g
XTIEN2b xnext2b.cmc xnext2b.cmref next2bp next2bn vcm2b loop_cmc_tie
XTIE2b xdut2b.sump xdut2b.sumn xdut2b.cmc xdut2b.cmref out2bp out2bn vcm2b vcmi2b target loop_ties
RIB2b_2 ib2b_2 vdda 10k
RIB2b_4 ib2b_4 vdda 10k
RIB2b_5 ib2b_5 vdda 10k
RIB2b_6 ib2b_6 vdda 10k

* stage 2 test currents
IXP2 0 xdut2a.sump dc 0 ac 0
IXN2 0 xdut2a.sumn dc 0 ac 0
ICX2 0 xdut2a.cmc dc 0 ac 0
IOP2 0 out2bp dc 0 ac 0
ION2 0 out2bn dc 0 ac 0

* stage 3, copy a
XREF3a refp3a refn3a vcm3a vcmi3a ib3a_1 ib3a_2 ib3a_3 ib3a_4 ib3a_5 ib3a_6
+ t3a_1 t3a_2 t3a_3 t3a_4 t3a_5 t3a_6 t3a_7 t3a_8 t3a_9 t3a_10 t3a_11 t3a_12 t3a_13 t3a_14 t3a_15 vdda 0 bench_references
RINP3a inp3a vcm3a 50
RINN3a inn3a vcm3a 50
Xdut3a inp3a inn3a refp3a refn3a vcm3a vcmi3a lo hi hi
+ lo hi lo hi hi lo out3ap out3an ib3a_3 vdda 0 mdac_be wload=1
Xnext3a out3ap out3an refp3a refn3a vcm3a vcmi3a lo lo lo
+ hi lo hi lo lo hi next3ap next3an ib3a_4 vdda 0 mdac_be
XCH3a out3ap out3an t3a_10 t3a_6 vcm3a lo hi lo lo hi lo ch3a chb3a chr3a vdda 0 comp
RCH3aP xch3a.gp vcm3a 1g
RCH3aN xch3a.gn vcm3a 1g
XCL3a out3ap out3an t3a_6 t3a_10 vcm3a lo hi lo lo hi lo cl3a clb3a clr3a vdda 0 comp
RCL3aP xcl3a.gp vcm3a 1g
RCL3aN xcl3a.gn vcm3a 1g
XTIEN3a xnext3a.cmc xnext3a.cmref next3ap next3an vcm3a loop_cmc_tie
XTIE3a xdut3a.sump xdut3a.sumn xdut3a.cmc xdut3a.cmref out3ap out3an vcm3a vcmi3a target loop_ties
RIB3a_1 ib3a_1 vdda 10k
RIB3a_2 ib3a_2 vdda 10k
RIB3a_5 ib3a_5 vdda 10k
RIB3a_6 ib3a_6 vdda 10k

* stage 3, copy b
XREF3b refp3b refn3b vcm3b vcmi3b ib3b_1 ib3b_2 ib3b_3 ib3b_4 ib3b_5 ib3b_6
+ t3b_1 t3b_2 t3b_3 t3b_4 t3b_5 t3b_6 t3b_7 t3b_8 t3b_9 t3b_10 t3b_11 t3b_12 t3b_13 t3b_14 t3b_15 vdda 0 bench_references
RINP3b inp3b vcm3b 50
RINN3b inn3b vcm3b 50
Xdut3b inp3b inn3b refp3b refn3b vcm3b vcmi3b lo hi hi
+ lo hi lo hi hi lo out3bp out3bn ib3b_3 vdda 0 mdac_be wload=1
Xnext3b out3bp out3bn refp3b refn3b vcm3b vcmi3b lo lo lo
+ hi lo hi lo lo hi next3bp next3bn ib3b_4 vdda 0 mdac_be
XCH3b out3bp out3bn t3b_10 t3b_6 vcm3b lo hi lo lo hi lo ch3b chb3b chr3b vdda 0 comp
RCH3bP xch3b.gp vcm3b 1g
RCH3bN xch3b.gn vcm3b 1g
XCL3b out3bp out3bn t3b_6 t3b_10 vcm3b lo hi lo lo hi lo cl3b clb3b clr3b vdda 0 comp
RCL3bP xcl3b.gp vcm3b 1g
RCL3bN xcl3b.gn vcm3b 1g
XTIEN3b xnext3b.cmc xnext3b.cmref next3bp next3bn vcm3b loop_cmc_tie
XTIE3b xdut3b.sump xdut3b.sumn xdut3b.cmc xdut3b.cmref out3bp out3bn vcm3b vcmi3b target loop_ties
RIB3b_1 ib3b_1 vdda 10k
RIB3b_2 ib3b_2 vdda 10k
RIB3b_5 ib3b_5 vdda 10k
RIB3b_6 ib3b_6 vdda 10k

* stage 3 test currents
IXP3 0 xdut3a.sump dc 0 ac 0
IXN3 0 xdut3a.sumn dc 0 ac 0
ICX3 0 xdut3a.cmc dc 0 ac 0
IOP3 0 out3bp dc 0 ac 0
ION3 0 out3bn dc 0 ac 0

* stage 6, copy a
XREF6a refp6a refn6a vcm6a vcmi6a ib6a_1 ib6a_2 ib6a_3 ib6a_4 ib6a_5 ib6a_6
+ t6a_1 t6a_2 t6a_3 t6a_4 t6a_5 t6a_6 t6a_7 t6a_8 t6a_9 t6a_10 t6a_11 t6a_12 t6a_13 t6a_14 t6a_15 vdda 0 bench_references
RINP6a inp6a vcm6a 50
RINN6a inn6a vcm6a 50
Xdut6a inp6a inn6a refp6a refn6a vcm6a vcmi6a lo hi hi
+ lo hi lo hi hi lo out6ap out6an ib6a_5 vdda 0 mdac_be wload=6
XF6a_1 out6ap out6an t6a_15 t6a_1 vcm6a lo hi lo lo hi lo f6a_1p f6a_1n f6a_1r vdda 0 comp
RF6a_1P xf6a_1.gp vcm6a 1g
RF6a_1N xf6a_1.gn vcm6a 1g
XF6a_2 out6ap out6an t6a_13 t6a_3 vcm6a lo hi lo lo hi lo f6a_2p f6a_2n f6a_2r vdda 0 comp
RF6a_2P xf6a_2.gp vcm6a 1g
RF6a_2N xf6a_2.gn vcm6a 1g
XF6a_3 out6ap out6an t6a_11 t6a_5 vcm6a lo hi lo lo hi lo f6a_3p f6a_3n f6a_3r vdda 0 comp
RF6a_3P xf6a_3.gp vcm6a 1g
RF6a_3N xf6a_3.gn vcm6a 1g
XF6a_4 out6ap out6an t6a_9 t6a_7 vcm6a lo hi lo lo hi lo f6a_4p f6a_4n f6a_4r vdda 0 comp
RF6a_4P xf6a_4.gp vcm6a 1g
RF6a_4N xf6a_4.gn vcm6a 1g
XF6a_5 out6ap out6an t6a_7 t6a_9 vcm6a lo hi lo lo hi lo f6a_5p f6a_5n f6a_5r vdda 0 comp
RF6a_5P xf6a_5.gp vcm6a 1g
RF6a_5N xf6a_5.gn vcm6a 1g
XF6a_6 out6ap out6an t6a_5 t6a_11 vcm6a lo hi lo lo hi lo f6a_6p f6a_6n f6a_6r vdda 0 comp
RF6a_6P xf6a_6.gp vcm6a 1g
RF6a_6N xf6a_6.gn vcm6a 1g
XF6a_7 out6ap out6an t6a_3 t6a_13 vcm6a lo hi lo lo hi lo f6a_7p f6a_7n f6a_7r vdda 0 comp
RF6a_7P xf6a_7.gp vcm6a 1g
RF6a_7N xf6a_7.gn vcm6a 1g
XTIE6a xdut6a.sump xdut6a.sumn xdut6a.cmc xdut6a.cmref out6ap out6an vcm6a vcmi6a target loop_ties
RIB6a_1 ib6a_1 vdda 10k
RIB6a_2 ib6a_2 vdda 10k
RIB6a_3 ib6a_3 vdda 10k
RIB6a_4 ib6a_4 vdda 10k
RIB6a_6 ib6a_6 vdda 10k

* stage 6, copy b
XREF6b refp6b refn6b vcm6b vcmi6b ib6b_1 ib6b_2 ib6b_3 ib6b_4 ib6b_5 ib6b_6
+ t6b_1 t6b_2 t6b_3 t6b_4 t6b_5 t6b_6 t6b_7 t6b_8 t6b_9 t6b_10 t6b_11 t6b_12 t6b_13 t6b_14 t6b_15 vdda 0 bench_references
RINP6b inp6b vcm6b 50
RINN6b inn6b vcm6b 50
Xdut6b inp6b inn6b refp6b refn6b vcm6b vcmi6b lo hi hi
+ lo hi lo hi hi lo out6bp out6bn ib6b_5 vdda 0 mdac_be wload=6
XF6b_1 out6bp out6bn t6b_15 t6b_1 vcm6b lo hi lo lo hi lo f6b_1p f6b_1n f6b_1r vdda 0 comp
RF6b_1P xf6b_1.gp vcm6b 1g
RF6b_1N xf6b_1.gn vcm6b 1g
XF6b_2 out6bp out6bn t6b_13 t6b_3 vcm6b lo hi lo lo hi lo f6b_2p f6b_2n f6b_2r vdda 0 comp
RF6b_2P xf6b_2.gp vcm6b 1g
RF6b_2N xf6b_2.gn vcm6b 1g
XF6b_3 out6bp out6bn t6b_11 t6b_5 vcm6b lo hi lo lo hi lo f6b_3p f6b_3n f6b_3r vdda 0 comp
RF6b_3P xf6b_3.gp vcm6b 1g
RF6b_3N xf6b_3.gn vcm6b 1g
XF6b_4 out6bp out6bn t6b_9 t6b_7 vcm6b lo hi lo lo hi lo f6b_4p f6b_4n f6b_4r vdda 0 comp
RF6b_4P xf6b_4.gp vcm6b 1g
RF6b_4N xf6b_4.gn vcm6b 1g
XF6b_5 out6bp out6bn t6b_7 t6b_9 vcm6b lo hi lo lo hi lo f6b_5p f6b_5n f6b_5r vdda 0 comp
RF6b_5P xf6b_5.gp vcm6b 1g
RF6b_5N xf6b_5.gn vcm6b 1g
XF6b_6 out6bp out6bn t6b_5 t6b_11 vcm6b lo hi lo lo hi lo f6b_6p f6b_6n f6b_6r vdda 0 comp
RF6b_6P xf6b_6.gp vcm6b 1g
RF6b_6N xf6b_6.gn vcm6b 1g
XF6b_7 out6bp out6bn t6b_3 t6b_13 vcm6b lo hi lo lo hi lo f6b_7p f6b_7n f6b_7r vdda 0 comp
RF6b_7P xf6b_7.gp vcm6b 1g
RF6b_7N xf6b_7.gn vcm6b 1g
XTIE6b xdut6b.sump xdut6b.sumn xdut6b.cmc xdut6b.cmref out6bp out6bn vcm6b vcmi6b target loop_ties
RIB6b_1 ib6b_1 vdda 10k
RIB6b_2 ib6b_2 vdda 10k
RIB6b_3 ib6b_3 vdda 10k
RIB6b_4 ib6b_4 vdda 10k
RIB6b_6 ib6b_6 vdda 10k

* stage 6 test currents
IXP6 0 xdut6a.sump dc 0 ac 0
IXN6 0 xdut6a.sumn dc 0 ac 0
ICX6 0 xdut6a.cmc dc 0 ac 0
IOP6 0 out6bp dc 0 ac 0
ION6 0 out6bn dc 0 ac 0

* VCMI buffer, copies a and b
* Each VCMI carries 1.6 pF for the summing nodes of the three stages that sample at once
* and 0.17 pF for the wire that runs the length of the pipeline.
XREFva refpva refnva vcmva vcmiva ibva_1 ibva_2 ibva_3 ibva_4 ibva_5 ibva_6
+ tva_1 tva_2 tva_3 tva_4 tva_5 tva_6 tva_7 tva_8 tva_9 tva_10 tva_11 tva_12 tva_13 tva_14 tva_15 vdda 0 bench_references
RIBva_1 ibva_1 vdda 10k
RIBva_2 ibva_2 vdda 10k
RIBva_3 ibva_3 vdda 10k
RIBva_4 ibva_4 vdda 10k
RIBva_5 ibva_5 vdda 10k
RIBva_6 ibva_6 vdda 10k
XCSUMva vcmiva 0 sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
XREFvb refpvb refnvb vcmvb vcmivb ibvb_1 ibvb_2 ibvb_3 ibvb_4 ibvb_5 ibvb_6
+ tvb_1 tvb_2 tvb_3 tvb_4 tvb_5 tvb_6 tvb_7 tvb_8 tvb_9 tvb_10 tvb_11 tvb_12 tvb_13 tvb_14 tvb_15 vdda 0 bench_references
RIBvb_1 ibvb_1 vdda 10k
RIBvb_2 ibvb_2 vdda 10k
RIBvb_3 ibvb_3 vdda 10k
RIBvb_4 ibvb_4 vdda 10k
RIBvb_5 ibvb_5 vdda 10k
RIBvb_6 ibvb_6 vdda 10k
XCSUMvb vcmivb 0 sky130_fd_pr__cap_mim_m3_1 w=29.6 l=29.6
IVX 0 xrefva.xbias.nb dc 0 ac 0
IVO 0 vcmivb dc 0 ac 0

.nodeset
+ v(xnext2a.cmc)=0.72 v(next2ap)=0.9 v(next2an)=0.9
+ v(xdut2a.sump)=0.45 v(xdut2a.sumn)=0.45 v(xdut2a.cmc)=0.72 v(out2ap)=0.9 v(out2an)=0.9
+ v(xnext2b.cmc)=0.72 v(next2bp)=0.9 v(next2bn)=0.9
+ v(xdut2b.sump)=0.45 v(xdut2b.sumn)=0.45 v(xdut2b.cmc)=0.72 v(out2bp)=0.9 v(out2bn)=0.9
+ v(xnext3a.cmc)=0.72 v(next3ap)=0.9 v(next3an)=0.9
+ v(xdut3a.sump)=0.45 v(xdut3a.sumn)=0.45 v(xdut3a.cmc)=0.72 v(out3ap)=0.9 v(out3an)=0.9
+ v(xnext3b.cmc)=0.72 v(next3bp)=0.9 v(next3bn)=0.9
+ v(xdut3b.sump)=0.45 v(xdut3b.sumn)=0.45 v(xdut3b.cmc)=0.72 v(out3bp)=0.9 v(out3bn)=0.9
+ v(xdut6a.sump)=0.45 v(xdut6a.sumn)=0.45 v(xdut6a.cmc)=0.72 v(out6ap)=0.9 v(out6an)=0.9
+ v(xdut6b.sump)=0.45 v(xdut6b.sumn)=0.45 v(xdut6b.cmc)=0.72 v(out6bp)=0.9 v(out6bn)=0.9

* hint each OTA and bias copy at its corner's operating point
.nodeset
+ v(xdut2a.xota_tail)={hint_tail} v(xdut2a.xota_rtail)={hint_tail} v(xdut2a.cmref)={hint_cmref} v(xdut2a.xota_rtop)={hint_top}
+ v(xdut2a.xota_rfold)={hint_fold} v(xdut2a.xota_foldn)={hint_fold} v(xdut2a.xota_foldp)={hint_fold}
+ v(xdut2b.xota_tail)={hint_tail} v(xdut2b.xota_rtail)={hint_tail} v(xdut2b.cmref)={hint_cmref} v(xdut2b.xota_rtop)={hint_top}
+ v(xdut2b.xota_rfold)={hint_fold} v(xdut2b.xota_foldn)={hint_fold} v(xdut2b.xota_foldp)={hint_fold}
+ v(xnext2a.xota.tail)={hint_tail} v(xnext2a.xota.rtail)={hint_tail} v(xnext2a.cmref)={hint_cmref} v(xnext2a.xota.rtop)={hint_top}
+ v(xnext2a.xota.rfold)={hint_fold} v(xnext2a.xota.foldn)={hint_fold} v(xnext2a.xota.foldp)={hint_fold}
+ v(xnext2b.xota.tail)={hint_tail} v(xnext2b.xota.rtail)={hint_tail} v(xnext2b.cmref)={hint_cmref} v(xnext2b.xota.rtop)={hint_top}
+ v(xnext2b.xota.rfold)={hint_fold} v(xnext2b.xota.foldn)={hint_fold} v(xnext2b.xota.foldp)={hint_fold}
+ v(xdut3a.xota.tail)={hint_tail} v(xdut3a.xota.rtail)={hint_tail} v(xdut3a.cmref)={hint_cmref} v(xdut3a.xota.rtop)={hint_top}
+ v(xdut3a.xota.rfold)={hint_fold} v(xdut3a.xota.foldn)={hint_fold} v(xdut3a.xota.foldp)={hint_fold}
+ v(xdut3b.xota.tail)={hint_tail} v(xdut3b.xota.rtail)={hint_tail} v(xdut3b.cmref)={hint_cmref} v(xdut3b.xota.rtop)={hint_top}
+ v(xdut3b.xota.rfold)={hint_fold} v(xdut3b.xota.foldn)={hint_fold} v(xdut3b.xota.foldp)={hint_fold}
+ v(xnext3a.xota.tail)={hint_tail} v(xnext3a.xota.rtail)={hint_tail} v(xnext3a.cmref)={hint_cmref} v(xnext3a.xota.rtop)={hint_top}
+ v(xnext3a.xota.rfold)={hint_fold} v(xnext3a.xota.foldn)={hint_fold} v(xnext3a.xota.foldp)={hint_fold}
+ v(xnext3b.xota.tail)={hint_tail} v(xnext3b.xota.rtail)={hint_tail} v(xnext3b.cmref)={hint_cmref} v(xnext3b.xota.rtop)={hint_top}
+ v(xnext3b.xota.rfold)={hint_fold} v(xnext3b.xota.foldn)={hint_fold} v(xnext3b.xota.foldp)={hint_fold}
+ v(xdut6a.xota.tail)={hint_tail} v(xdut6a.xota.rtail)={hint_tail} v(xdut6a.cmref)={hint_cmref} v(xdut6a.xota.rtop)={hint_top}
+ v(xdut6a.xota.rfold)={hint_fold} v(xdut6a.xota.foldn)={hint_fold} v(xdut6a.xota.foldp)={hint_fold}
+ v(xdut6b.xota.tail)={hint_tail} v(xdut6b.xota.rtail)={hint_tail} v(xdut6b.cmref)={hint_cmref} v(xdut6b.xota.rtop)={hint_top}
+ v(xdut6b.xota.rfold)={hint_fold} v(xdut6b.xota.foldn)={hint_fold} v(xdut6b.xota.foldp)={hint_fold}
+ v(xref2a.xbias.pb)={hint_bias_pb} v(xref2a.xbias.tail)={hint_bias_tail} v(xref2a.xbias.nb)={hint_bias_nb} v(xref2a.xbias.na)={hint_bias_na}
+ v(xref2b.xbias.pb)={hint_bias_pb} v(xref2b.xbias.tail)={hint_bias_tail} v(xref2b.xbias.nb)={hint_bias_nb} v(xref2b.xbias.na)={hint_bias_na}
+ v(xref3a.xbias.pb)={hint_bias_pb} v(xref3a.xbias.tail)={hint_bias_tail} v(xref3a.xbias.nb)={hint_bias_nb} v(xref3a.xbias.na)={hint_bias_na}
+ v(xref3b.xbias.pb)={hint_bias_pb} v(xref3b.xbias.tail)={hint_bias_tail} v(xref3b.xbias.nb)={hint_bias_nb} v(xref3b.xbias.na)={hint_bias_na}
+ v(xref6a.xbias.pb)={hint_bias_pb} v(xref6a.xbias.tail)={hint_bias_tail} v(xref6a.xbias.nb)={hint_bias_nb} v(xref6a.xbias.na)={hint_bias_na}
+ v(xref6b.xbias.pb)={hint_bias_pb} v(xref6b.xbias.tail)={hint_bias_tail} v(xref6b.xbias.nb)={hint_bias_nb} v(xref6b.xbias.na)={hint_bias_na}
+ v(xrefva.xbias.pb)={hint_bias_pb} v(xrefva.xbias.tail)={hint_bias_tail} v(xrefva.xbias.nb)={hint_bias_nb} v(xrefva.xbias.na)={hint_bias_na}
+ v(xrefvb.xbias.pb)={hint_bias_pb} v(xrefvb.xbias.tail)={hint_bias_tail} v(xrefvb.xbias.nb)={hint_bias_nb} v(xrefvb.xbias.na)={hint_bias_na}

.control
* set the hints' temperature and reload before the first analysis
alterparam hint_temp = $temp
reset

let pm_min = 180
let cm_min = 180
let gain_min = 200
let offset_max = 0

* VCMI buffer loop, once
alter @IVX[acmag] = 1
alter @IVO[acmag] = 1
* The stages are symmetric, so the output swing is checked at its positive end only.
foreach level 0 0.62
  alter VTARGET dc = $level

  * differential loops
  foreach stage 2 3 6
    alter @IXP{$stage}[acmag] = 0.5
    alter @IXN{$stage}[acmag] = -0.5
    alter @ICX{$stage}[acmag] = 0
    alter @IOP{$stage}[acmag] = 0.5
    alter @ION{$stage}[acmag] = -0.5
  end
  ac dec 10 1k 10g

  * Read the output common mode from the operating point that keepopinfo keeps
  * ahead of the sweep. Every ac solves its own operating point, so a separate op
  * would solve the same one again.
  set sweep = $curplot
  setplot previous
  foreach stage 2 3 6
    let cm_offset = 1e3 * abs((v(out{$stage}bp) + v(out{$stage}bn)) / 2 - v(vcm{$stage}b))
    echo "stage $stage at $level V: output common mode $&cm_offset mV from VCM"
    if cm_offset > offset_max
      let offset_max = cm_offset
    end
  end
  setplot $sweep

  foreach stage 2 3 6
    let z11 = v(xdut{$stage}a.sump) - v(xdut{$stage}a.sumn)
    let z21 = v(out{$stage}ap) - v(out{$stage}an)
    let z12 = v(xdut{$stage}b.sump) - v(xdut{$stage}b.sumn)
    let z22 = v(out{$stage}bp) - v(out{$stage}bn)
    let loop = z12 * (z12 - z21) / (z11 * z22 - z12 * z12)
    let loop_mag = mag(loop)
    let loop_phase = 180 / pi * cph(loop)
    let ota_gain = mag((z12 - z21) / z11)
    let loop_phase_fc = -1000
    let ota_gain_low = 1e-6
    meas ac loop_fc when loop_mag=1
    meas ac loop_phase_fc find loop_phase at=loop_fc
    meas ac ota_gain_low find ota_gain at=1k
    let margin = 180 + loop_phase_fc
    let margin = margin - 360 * floor((margin + 180) / 360)
    let gain = db(ota_gain_low)
    echo "stage $stage at $level V: margin $&margin deg at $&loop_fc Hz, amplifier $&gain dB"
    if margin < pm_min
      let pm_min = margin
    end
    if gain < gain_min
      let gain_min = gain
    end
  end

  * VCMI buffer loop, from the differential run at the first level
  if $level = 0
    let y11 = v(xrefva.xbias.nb)
    let y21 = v(vcmiva)
    let y12 = v(xrefvb.xbias.nb)
    let y22 = v(vcmivb)
    let vloop = y12 * (y12 - y21) / (y11 * y22 - y12 * y12)
    let vloop_mag = mag(vloop)
    let vloop_phase = 180 / pi * cph(vloop)
    let vloop_phase_fc = -1000
    meas ac vloop_fc when vloop_mag=1
    meas ac vloop_phase_fc find vloop_phase at=vloop_fc
    let vloop_gain = db(vloop_mag[0])
    let vcmi_pm = 180 + vloop_phase_fc
    let vcmi_pm = vcmi_pm - 360 * floor((vcmi_pm + 180) / 360)
    let vcmi_ugf = vloop_fc / 1e6
    echo "VCMI buffer: margin $&vcmi_pm deg at $&vcmi_ugf MHz, loop gain $&vloop_gain dB at 1 kHz"
    set vcmi_margin = "$&vcmi_pm"
    set vcmi_crossover = "$&vcmi_ugf"
    alter @IVX[acmag] = 0
    alter @IVO[acmag] = 0
  end

  * common-mode loops
  foreach stage 2 3 6
    alter @IXP{$stage}[acmag] = 0
    alter @IXN{$stage}[acmag] = 0
    alter @ICX{$stage}[acmag] = 1
    alter @IOP{$stage}[acmag] = 0.5
    alter @ION{$stage}[acmag] = 0.5
  end
  ac dec 10 1k 10g
  foreach stage 2 3 6
    let y11 = v(xdut{$stage}a.cmc)
    let y21 = (v(out{$stage}ap) + v(out{$stage}an)) / 2
    let y12 = v(xdut{$stage}b.cmc)
    let y22 = (v(out{$stage}bp) + v(out{$stage}bn)) / 2
    let cmloop = y12 * (y12 - y21) / (y11 * y22 - y12 * y12)
    let cmloop_mag = mag(cmloop)
    let cmloop_phase = 180 / pi * cph(cmloop)
    let cmloop_phase_fc = -1000
    meas ac cmloop_fc when cmloop_mag=1
    meas ac cmloop_phase_fc find cmloop_phase at=cmloop_fc
    let cmmargin = 180 + cmloop_phase_fc
    let cmmargin = cmmargin - 360 * floor((cmmargin + 180) / 360)
    echo "stage $stage at $level V: common-mode margin $&cmmargin deg at $&cmloop_fc Hz"
    if cmmargin < cm_min
      let cm_min = cmmargin
    end
  end
end

* Print no margins from a false operating point. When every stepping method
* fails, ngspice falls back on a transient operating point, which left the
* output common modes 250 to 290 mV from VCM.
echo "cm_offset_mv = $&offset_max"
if offset_max > 50
  echo "operating point rejected: output common mode $&offset_max mV from VCM"
else
  echo "pm_min_deg = $&pm_min"
  echo "cm_pm_min_deg = $&cm_min"
  echo "gain_min_db = $&gain_min"
  echo "vcmi_pm_deg = $vcmi_margin"
  echo "vcmi_ugf_mhz = $vcmi_crossover"
end
.endc
.end
