* flip-around MDAC, stages one and two
.subckt mdac1 INP INN TAPP TAPN CAL CALB REFP REFN VCM VCMI DH DL DEN PHS PHSB PHSE PHSEB PHA PHAB OUTP OUTN IBIAS VDDA VSSA

* sampling enables, input or calibration tap
XGIN PHS CALB VSSA VSSA VDDA VDDA SAMPLEB sky130_fd_sc_hd__nand2_4
XGINB SAMPLEB VSSA VSSA VDDA VDDA SAMPLE sky130_fd_sc_hd__inv_4
XGCAL PHS CAL VSSA VSSA VDDA VDDA TAPSAMPLEB sky130_fd_sc_hd__nand2_4
XGCALB TAPSAMPLEB VSSA VSSA VDDA VDDA TAPSAMPLE sky130_fd_sc_hd__inv_4

* reference selects, active only while DEN is high
* Unit a follows DL and unit b follows DH. On its bit a P-side unit goes to REFP and an
* N-side unit to REFN, so D = 0 puts one unit of each side on each reference.
XGDLB DL VSSA VSSA VDDA VDDA DLB sky130_fd_sc_hd__inv_1
XGDLONB DEN DL VSSA VSSA VDDA VDDA DLONB sky130_fd_sc_hd__nand2_1
XGDLON DLONB VSSA VSSA VDDA VDDA DLON sky130_fd_sc_hd__inv_1
XGDLOFFB DEN DLB VSSA VSSA VDDA VDDA DLOFFB sky130_fd_sc_hd__nand2_1
XGDLOFF DLOFFB VSSA VSSA VDDA VDDA DLOFF sky130_fd_sc_hd__inv_1
XGDHB DH VSSA VSSA VDDA VDDA DHB sky130_fd_sc_hd__inv_1
XGDHONB DEN DH VSSA VSSA VDDA VDDA DHONB sky130_fd_sc_hd__nand2_1
XGDHON DHONB VSSA VSSA VDDA VDDA DHON sky130_fd_sc_hd__inv_1
XGDHOFFB DEN DHB VSSA VSSA VDDA VDDA DHOFFB sky130_fd_sc_hd__nand2_1
XGDHOFF DHOFFB VSSA VSSA VDDA VDDA DHOFF sky130_fd_sc_hd__inv_1

* P side capacitors, top plates on SUMP
* The 6.92 um squares give 100 fF with the kit's 0.15 um edge growth.
XCSAP SUMP BOTAP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCSBP SUMP BOTBP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFP1 SUMP BOTFP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFP2 SUMP BOTFP sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* P side sampling
XINAP INP BOTAP SAMPLE SAMPLEB VDDA VSSA tgate wn=6 wp=8
XTAPAP TAPP BOTAP TAPSAMPLE TAPSAMPLEB VDDA VSSA tgate wn=6 wp=8
XINBP INP BOTBP SAMPLE SAMPLEB VDDA VSSA tgate wn=6 wp=8
XTAPBP TAPP BOTBP TAPSAMPLE TAPSAMPLEB VDDA VSSA tgate wn=6 wp=8
XINFP INP BOTFP SAMPLE SAMPLEB VDDA VSSA tgate wn=12 wp=16
XTAPFP TAPP BOTFP TAPSAMPLE TAPSAMPLEB VDDA VSSA tgate wn=12 wp=16
XMTOPP SUMP PHSE VCMI VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* P side amplification
* The NMOS to REFN has the PMOS's gate area, so the two inject equal and opposite
* charge and a decision leaves no common-mode step on the bottom plates.
XFBP BOTFP OUTP PHA PHAB VDDA VSSA tgate wn=8 wp=12
XMREFAPH BOTAP DLONB REFP VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMREFAPL BOTAP DLOFF REFN VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMREFBPH BOTBP DHONB REFP VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMREFBPL BOTBP DHOFF REFN VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* N side capacitors, top plates on SUMN
XCSAN SUMN BOTAN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCSBN SUMN BOTBN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFN1 SUMN BOTFN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCFN2 SUMN BOTFN sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* N side sampling
XINAN INN BOTAN SAMPLE SAMPLEB VDDA VSSA tgate wn=6 wp=8
XTAPAN TAPN BOTAN TAPSAMPLE TAPSAMPLEB VDDA VSSA tgate wn=6 wp=8
XINBN INN BOTBN SAMPLE SAMPLEB VDDA VSSA tgate wn=6 wp=8
XTAPBN TAPN BOTBN TAPSAMPLE TAPSAMPLEB VDDA VSSA tgate wn=6 wp=8
XINFN INN BOTFN SAMPLE SAMPLEB VDDA VSSA tgate wn=12 wp=16
XTAPFN TAPN BOTFN TAPSAMPLE TAPSAMPLEB VDDA VSSA tgate wn=12 wp=16
XMTOPN SUMN PHSE VCMI VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* N side amplification
XFBN BOTFN OUTN PHA PHAB VDDA VSSA tgate wn=8 wp=12
XMREFANH BOTAN DLOFFB REFP VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMREFANL BOTAN DLON REFN VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMREFBNH BOTBN DHOFFB REFP VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMREFBNL BOTBN DHON REFN VSSA sky130_fd_pr__nfet_01v8 w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* amplifier and common-mode feedback, refreshed while sampling
XOTA SUMN SUMP OUTP OUTN CMC CMREF IBIAS VDDA VSSA ota s=1
XCMFB OUTP OUTN VCM CMREF CMC PHS PHSB PHA PHAB VDDA VSSA cmfb s=1
XSHORT OUTP OUTN PHS PHSB VDDA VSSA tgate wn=2 wp=3

* load trim, the smallest MIM square per output
XCLP OUTP VSSA sky130_fd_pr__cap_mim_m3_1 w=1 l=1
XCLN OUTN VSSA sky130_fd_pr__cap_mim_m3_1 w=1 l=1

.ends
