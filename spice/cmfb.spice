* switched-capacitor common-mode feedback
.subckt cmfb OUTP OUTN VCM CMREF CMC PH1 PH1B PH2 PH2B VDDA VSSA s=1

* sense capacitors, 50f at s=1
XCSP CMC OUTP sky130_fd_pr__cap_mim_m3_1 w={sqrt(25*s)-0.15} l={sqrt(25*s)-0.15}
XCSN CMC OUTN sky130_fd_pr__cap_mim_m3_1 w={sqrt(25*s)-0.15} l={sqrt(25*s)-0.15}

* refresh capacitors
XCRP TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w={sqrt(25*s)-0.15} l={sqrt(25*s)-0.15}
XCRN TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w={sqrt(25*s)-0.15} l={sqrt(25*s)-0.15}

* charge to vcm and cmref in phase 1
* Minimum switches: a 50 fF plate settles in well under a nanosecond, and the
* channel charge they leave on the CMC island shifts the output common mode.
* The top plates sit near 0.7 V, where an NMOS alone is well on.
XRBP BOTP VCM PH1 PH1B VDDA VSSA tgate wn=0.42 wp=0.84
XRBN BOTN VCM PH1 PH1B VDDA VSSA tgate wn=0.42 wp=0.84
XRTP TOPP PH1 CMREF VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRTN TOPN PH1 CMREF VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* place across the outputs in phase 2
XSBP BOTP OUTP PH2 PH2B VDDA VSSA tgate wn=0.42 wp=0.84
XSBN BOTN OUTN PH2 PH2B VDDA VSSA tgate wn=0.42 wp=0.84
XSTP TOPP PH2 CMC VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XSTN TOPN PH2 CMC VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
