* switched-capacitor common-mode feedback
.subckt cmfb OUTP OUTN VCM CMREF CMC PH1 PH1B PH2 PH2B VDDA VSSA s=1

* sense capacitors, 50f at s=1
XCSP CMC OUTP sky130_fd_pr__cap_mim_m3_1 w={sqrt(25*s)-0.15} l={sqrt(25*s)-0.15}
XCSN CMC OUTN sky130_fd_pr__cap_mim_m3_1 w={sqrt(25*s)-0.15} l={sqrt(25*s)-0.15}

* refresh capacitors
XCRP TOPP BOTP sky130_fd_pr__cap_mim_m3_1 w={sqrt(25*s)-0.15} l={sqrt(25*s)-0.15}
XCRN TOPN BOTN sky130_fd_pr__cap_mim_m3_1 w={sqrt(25*s)-0.15} l={sqrt(25*s)-0.15}

* charge to vcm and cmref in phase 1
XRBP BOTP VCM PH1 PH1B VDDA VSSA tgate wn={2*s} wp={3*s}
XRBN BOTN VCM PH1 PH1B VDDA VSSA tgate wn={2*s} wp={3*s}
XRTP TOPP CMREF PH1 PH1B VDDA VSSA tgate wn={2*s} wp={3*s}
XRTN TOPN CMREF PH1 PH1B VDDA VSSA tgate wn={2*s} wp={3*s}

* place across the outputs in phase 2
XSBP BOTP OUTP PH2 PH2B VDDA VSSA tgate wn={2*s} wp={3*s}
XSBN BOTN OUTN PH2 PH2B VDDA VSSA tgate wn={2*s} wp={3*s}
XSTP TOPP CMC PH2 PH2B VDDA VSSA tgate wn={2*s} wp={3*s}
XSTN TOPN CMC PH2 PH2B VDDA VSSA tgate wn={2*s} wp={3*s}

* bottom-plate parasitics, 4 percent
CPSP OUTP VSSA {2f*s}
CPSN OUTN VSSA {2f*s}
CPRP BOTP VSSA {2f*s}
CPRN BOTN VSSA {2f*s}
.ends
