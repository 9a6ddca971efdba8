* flip-around MDAC, stages three to six
.subckt mdac_be INP INN REFP REFN VCM VCMI DH DL DEN PHS PHSB PHSE PHSEB PHA PHAB OUTP OUTN IBIAS VDDA VSSA wload=1

* sampling enables
XGIN PHS VSSA VSSA VDDA VDDA SAMPLEB sky130_fd_sc_hd__inv_4
XGINB SAMPLEB VSSA VSSA VDDA VDDA SAMPLE sky130_fd_sc_hd__inv_4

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
* The 4.85 um squares give 50 fF with the kit's 0.15 um edge growth.
XCSAP SUMP BOTAP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCSBP SUMP BOTBP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCFP1 SUMP BOTFP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCFP2 SUMP BOTFP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* P side sampling
XINAP INP BOTAP SAMPLE SAMPLEB VDDA VSSA tgate wn=3 wp=4
XINBP INP BOTBP SAMPLE SAMPLEB VDDA VSSA tgate wn=3 wp=4
XINFP INP BOTFP SAMPLE SAMPLEB VDDA VSSA tgate wn=6 wp=8
XMTOPP SUMP PHSE VCMI VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* P side amplification
* The NMOS to REFN has the PMOS's gate area, so the two inject equal and opposite
* charge and a decision leaves no common-mode step on the bottom plates.
XFBP BOTFP OUTP PHA PHAB VDDA VSSA tgate wn=4 wp=6
XMREFAPH BOTAP DLONB REFP VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMREFAPL BOTAP DLOFF REFN VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMREFBPH BOTBP DHONB REFP VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMREFBPL BOTBP DHOFF REFN VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* N side capacitors, top plates on SUMN
XCSAN SUMN BOTAN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCSBN SUMN BOTBN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCFN1 SUMN BOTFN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCFN2 SUMN BOTFN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* N side sampling
XINAN INN BOTAN SAMPLE SAMPLEB VDDA VSSA tgate wn=3 wp=4
XINBN INN BOTBN SAMPLE SAMPLEB VDDA VSSA tgate wn=3 wp=4
XINFN INN BOTFN SAMPLE SAMPLEB VDDA VSSA tgate wn=6 wp=8
XMTOPN SUMN PHSE VCMI VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* N side amplification
XFBN BOTFN OUTN PHA PHAB VDDA VSSA tgate wn=4 wp=6
XMREFANH BOTAN DLOFFB REFP VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMREFANL BOTAN DLON REFN VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMREFBNH BOTBN DHOFFB REFP VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMREFBNL BOTBN DHON REFN VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* amplifier and common-mode feedback, refreshed while sampling
XOTA SUMN SUMP OUTP OUTN CMC CMREF IBIAS VDDA VSSA ota s=0.5
XCMFB OUTP OUTN VCM CMREF CMC PHS PHSB PHA PHAB VDDA VSSA cmfb s=0.5
XSHORT OUTP OUTN PHS PHSB VDDA VSSA tgate wn=1 wp=1.5

* load trim, one wload square per output
XCLP OUTP VSSA sky130_fd_pr__cap_mim_m3_1 w={max(wload,1)} l={max(wload,1)}
XCLN OUTN VSSA sky130_fd_pr__cap_mim_m3_1 w={max(wload,1)} l={max(wload,1)}

* bottom-plate parasitics at 4 percent, wire estimates
CBOTAP BOTAP VSSA 2f
CBOTBP BOTBP VSSA 2f
CBOTFP BOTFP VSSA 4f
CWSUMP SUMP VSSA 2.5f
CWOUTP OUTP VSSA 10f
CBOTAN BOTAN VSSA 2f
CBOTBN BOTBN VSSA 2f
CBOTFN BOTFN VSSA 4f
CWSUMN SUMN VSSA 2.5f
CWOUTN OUTN VSSA 10f

* OTA and CMFB wire estimates
* They sit here, not in ota and cmfb, because stage one is drawn from those
* cells and its extraction carries its own wiring. The estimates of the
* OTA's inner nodes (2 to 3 fF at this size) are left out.
CWCMC CMC VSSA 1f
CWCMREF CMREF VSSA 1.5f
CPSP OUTP VSSA 1f
CPSN OUTN VSSA 1f
.ends
