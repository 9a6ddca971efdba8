* folded-cascode ota
.subckt ota INP INN OUTP OUTN CMC CMREF IBIAS VDDA VSSA s=1

* bias input, IBIAS sinks 20u at s=1
XMBIAS IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w={20*s} l=1 nf=2 ad={0.29*10*s} as={0.29*20*s} pd={2*(10*s+0.29)} ps={2*(20*s+0.58)}

* tail and input pair
XMTAIL TAIL IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w={200*s} l=1 nf=20 ad={0.29*100*s} as={0.29*110*s} pd={2*(100*s+2.9)} ps={2*(110*s+3.19)}
XMINP FOLDN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w={48*s} l=0.5 nf=4 ad={0.29*24*s} as={0.29*36*s} pd={2*(24*s+0.58)} ps={2*(36*s+0.87)}
XMINN FOLDP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w={48*s} l=0.5 nf=4 ad={0.29*24*s} as={0.29*36*s} pd={2*(24*s+0.58)} ps={2*(36*s+0.87)}

* folding sinks, fixed part and common-mode control part
XMSINKN FOLDN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w={80*s} l=1 nf=8 ad={0.29*40*s} as={0.29*50*s} pd={2*(40*s+1.16)} ps={2*(50*s+1.45)}
XMSINKP FOLDP VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w={80*s} l=1 nf=8 ad={0.29*40*s} as={0.29*50*s} pd={2*(40*s+1.16)} ps={2*(50*s+1.45)}
XMCMN FOLDN CMC VSSA VSSA sky130_fd_pr__nfet_01v8 w={12*s} l=0.5 nf=2 ad={0.29*6*s} as={0.29*12*s} pd={2*(6*s+0.29)} ps={2*(12*s+0.58)}
XMCMP FOLDP CMC VSSA VSSA sky130_fd_pr__nfet_01v8 w={12*s} l=0.5 nf=2 ad={0.29*6*s} as={0.29*12*s} pd={2*(6*s+0.29)} ps={2*(12*s+0.58)}

* cascodes
XMCASNN OUTN VCASN FOLDN VSSA sky130_fd_pr__nfet_01v8 w={48*s} l=1 nf=4 ad={0.29*24*s} as={0.29*36*s} pd={2*(24*s+0.58)} ps={2*(36*s+0.87)}
XMCASNP OUTP VCASN FOLDP VSSA sky130_fd_pr__nfet_01v8 w={48*s} l=1 nf=4 ad={0.29*24*s} as={0.29*36*s} pd={2*(24*s+0.58)} ps={2*(36*s+0.87)}
XMCASPN OUTN VCASP TOPN VDDA sky130_fd_pr__pfet_01v8_lvt w={96*s} l=1 nf=8 ad={0.29*48*s} as={0.29*60*s} pd={2*(48*s+1.16)} ps={2*(60*s+1.45)}
XMCASPP OUTP VCASP TOPP VDDA sky130_fd_pr__pfet_01v8_lvt w={96*s} l=1 nf=8 ad={0.29*48*s} as={0.29*60*s} pd={2*(48*s+1.16)} ps={2*(60*s+1.45)}

* top current sources
XMTOPN TOPN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w={120*s} l=1 nf=8 ad={0.29*60*s} as={0.29*75*s} pd={2*(60*s+1.16)} ps={2*(75*s+1.45)}
XMTOPP TOPP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w={120*s} l=1 nf=8 ad={0.29*60*s} as={0.29*75*s} pd={2*(60*s+1.16)} ps={2*(75*s+1.45)}

* sink bias, 20u
XMBN VBN IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w={20*s} l=1 nf=2 ad={0.29*10*s} as={0.29*20*s} pd={2*(10*s+0.29)} ps={2*(20*s+0.58)}
XMBND VBN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w={14.6*s} l=1 nf=2 ad={0.29*7.3*s} as={0.29*14.6*s} pd={2*(7.3*s+0.29)} ps={2*(14.6*s+0.58)}

* common-mode reference, replica of the control part at a quarter size
XMREF CMREF IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w={10*s} l=1 nf=2 ad={0.29*5*s} as={0.29*10*s} pd={2*(5*s+0.29)} ps={2*(10*s+0.58)}
XMREFD CMREF CMREF VSSA VSSA sky130_fd_pr__nfet_01v8 w={3*s} l=0.5 ad={0.29*3*s} as={0.29*3*s} pd={2*(3*s+0.29)} ps={2*(3*s+0.29)}

* nmos cascode bias: cascode replica on a triode device sets the fold node near 0.27 V
XMCN VCASN IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w={10*s} l=1 nf=2 ad={0.29*5*s} as={0.29*10*s} pd={2*(5*s+0.29)} ps={2*(10*s+0.58)}
XMCND VCASN VCASN NTRIODE VSSA sky130_fd_pr__nfet_01v8 w={9.6*s} l=1 nf=2 ad={0.29*4.8*s} as={0.29*9.6*s} pd={2*(4.8*s+0.29)} ps={2*(9.6*s+0.58)}
XMCNT NTRIODE VCASN VSSA VSSA sky130_fd_pr__nfet_01v8 w={1*s} l=1.5 ad={0.29*1*s} as={0.29*1*s} pd={2*(1*s+0.29)} ps={2*(1*s+0.29)}

* top source bias, 10u
XMBPS VBP VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w={7.3*s} l=1 nf=2 ad={0.29*3.65*s} as={0.29*7.3*s} pd={2*(3.65*s+0.29)} ps={2*(7.3*s+0.58)}
XMBPD VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w={24*s} l=1 nf=2 ad={0.29*12*s} as={0.29*24*s} pd={2*(12*s+0.29)} ps={2*(24*s+0.58)}

* pmos cascode bias, replica on a triode device
XMCPS VCASP VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w={7.3*s} l=1 nf=2 ad={0.29*3.65*s} as={0.29*7.3*s} pd={2*(3.65*s+0.29)} ps={2*(7.3*s+0.58)}
XMCPD VCASP VCASP PTRIODE VDDA sky130_fd_pr__pfet_01v8_lvt w={19.2*s} l=1 nf=2 ad={0.29*9.6*s} as={0.29*19.2*s} pd={2*(9.6*s+0.29)} ps={2*(19.2*s+0.58)}
XMCPT PTRIODE VCASP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w={2.4*s} l=1 ad={0.29*2.4*s} as={0.29*2.4*s} pd={2*(2.4*s+0.29)} ps={2*(2.4*s+0.29)}

* wire load estimate
CWTAIL TAIL VSSA {5f*s}
CWFOLDN FOLDN VSSA {4f*s}
CWFOLDP FOLDP VSSA {4f*s}
CWTOPN TOPN VSSA {3f*s}
CWTOPP TOPP VSSA {3f*s}
CWCMC CMC VSSA {2f*s}
.ends
