* folded-cascode ota
.subckt ota INP INN OUTP OUTN CMC CMREF IBIAS VDDA VSSA s=1

* bias input
* IBIAS sinks 20 uA at s=1, and l=1 matches the tail for a clean 1:10 copy
XMBIAS IBIAS IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w={20*s} l=1 nf=2
+ ad={0.29*10*s} as={0.29*20*s} pd={2*(10*s+0.29)} ps={2*(20*s+0.58)}

* tail and input pair
* 200 uA, ten times IBIAS
XMTAIL TAIL IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w={200*s} l=1 nf=20
+ ad={0.29*100*s} as={0.29*110*s} pd={2*(100*s+2.9)} ps={2*(110*s+3.19)}
* LVT near weak inversion at VCMI for gm, l=0.5 keeps the summing-node capacitance low
XMINP FOLDN INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w={48*s} l=0.5 nf=4
+ ad={0.29*24*s} as={0.29*36*s} pd={2*(24*s+0.58)} ps={2*(36*s+0.87)}
XMINN FOLDP INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w={48*s} l=0.5 nf=4
+ ad={0.29*24*s} as={0.29*36*s} pd={2*(24*s+0.58)} ps={2*(36*s+0.87)}

* folding sinks, fixed part
* 110 uA each from VBN at 5.5 times the sink diode
XMSINKN FOLDN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w={80*s} l=1 nf=8
+ ad={0.29*40*s} as={0.29*50*s} pd={2*(40*s+1.16)} ps={2*(50*s+1.45)}
XMSINKP FOLDP VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w={80*s} l=1 nf=8
+ ad={0.29*40*s} as={0.29*50*s} pd={2*(40*s+1.16)} ps={2*(50*s+1.45)}

* folding sinks, common-mode control part
* about 40 uA each, l=0.5 keeps the CMC gate light for the sense capacitors
XMCMN FOLDN CMC VSSA VSSA sky130_fd_pr__nfet_01v8 w={12*s} l=0.5 nf=2
+ ad={0.29*6*s} as={0.29*12*s} pd={2*(6*s+0.29)} ps={2*(12*s+0.58)}
XMCMP FOLDP CMC VSSA VSSA sky130_fd_pr__nfet_01v8 w={12*s} l=0.5 nf=2
+ ad={0.29*6*s} as={0.29*12*s} pd={2*(6*s+0.29)} ps={2*(12*s+0.58)}

* cascodes
* l=1 for gain, NMOS widths put the folding pole above 3 times the loop bandwidth
XMCASNN OUTN VCASN FOLDN VSSA sky130_fd_pr__nfet_01v8 w={48*s} l=1 nf=4
+ ad={0.29*24*s} as={0.29*36*s} pd={2*(24*s+0.58)} ps={2*(36*s+0.87)}
XMCASNP OUTP VCASN FOLDP VSSA sky130_fd_pr__nfet_01v8 w={48*s} l=1 nf=4
+ ad={0.29*24*s} as={0.29*36*s} pd={2*(24*s+0.58)} ps={2*(36*s+0.87)}
* LVT leaves headroom for a 1.2 V output at 1.7 V
XMCASPN OUTN VCASP TOPN VDDA sky130_fd_pr__pfet_01v8_lvt w={96*s} l=1 nf=8
+ ad={0.29*48*s} as={0.29*60*s} pd={2*(48*s+1.16)} ps={2*(60*s+1.45)}
XMCASPP OUTP VCASP TOPP VDDA sky130_fd_pr__pfet_01v8_lvt w={96*s} l=1 nf=8
+ ad={0.29*48*s} as={0.29*60*s} pd={2*(48*s+1.16)} ps={2*(60*s+1.45)}

* top current sources
* 50 uA each, five times the VBP diode
XMTOPN TOPN VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w={120*s} l=1 nf=8
+ ad={0.29*60*s} as={0.29*75*s} pd={2*(60*s+1.16)} ps={2*(75*s+1.45)}
XMTOPP TOPP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w={120*s} l=1 nf=8
+ ad={0.29*60*s} as={0.29*75*s} pd={2*(60*s+1.16)} ps={2*(75*s+1.45)}

* sink bias
* 20 uA copy of IBIAS into a diode at a fifth of the sink density
XMBN VBN IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w={20*s} l=1 nf=2
+ ad={0.29*10*s} as={0.29*20*s} pd={2*(10*s+0.29)} ps={2*(20*s+0.58)}
XMBND VBN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w={14.6*s} l=1 nf=2
+ ad={0.29*7.3*s} as={0.29*14.6*s} pd={2*(7.3*s+0.29)} ps={2*(14.6*s+0.58)}

* common-mode reference, quarter-size replica of one half circuit
* The SC CMFB moves the output common mode one for one with any error of CMREF, so
* the replica copies the tail share, input device, both sinks, both cascodes and the
* top source, and its control device closes through the NMOS cascode as a cascoded
* diode. Its fold node then sits at the main fold voltage, and CMREF is the CMC level
* that balances the half circuit with the output at VCM, whatever the mirror errors.
* 25 uA, a quarter of one side's tail share
XMRTAIL RTAIL IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w={25*s} l=1 nf=2
+ ad={0.29*12.5*s} as={0.29*25*s} pd={2*(12.5*s+0.29)} ps={2*(25*s+0.58)}
* one half on each input, so the tail node tracks the summing nodes' common mode
XMRINP RFOLD INP RTAIL RTAIL sky130_fd_pr__pfet_01v8_lvt w={6*s} l=0.5
+ ad={0.29*6*s} as={0.29*6*s} pd={2*(6*s+0.29)} ps={2*(6*s+0.29)}
XMRINN RFOLD INN RTAIL RTAIL sky130_fd_pr__pfet_01v8_lvt w={6*s} l=0.5
+ ad={0.29*6*s} as={0.29*6*s} pd={2*(6*s+0.29)} ps={2*(6*s+0.29)}
* quarter of XMSINKN
XMRSINK RFOLD VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w={20*s} l=1 nf=2
+ ad={0.29*10*s} as={0.29*20*s} pd={2*(10*s+0.29)} ps={2*(20*s+0.58)}
* quarter of XMCMN, gate and cascode drain on CMREF
XMRCM RFOLD CMREF VSSA VSSA sky130_fd_pr__nfet_01v8 w={3*s} l=0.5
+ ad={0.29*3*s} as={0.29*3*s} pd={2*(3*s+0.29)} ps={2*(3*s+0.29)}
* quarter of XMCASNN
XMRCASN CMREF VCASN RFOLD VSSA sky130_fd_pr__nfet_01v8 w={12*s} l=1 nf=2
+ ad={0.29*6*s} as={0.29*12*s} pd={2*(6*s+0.29)} ps={2*(12*s+0.58)}
* quarter of XMCASPN
XMRCASP CMREF VCASP RTOP VDDA sky130_fd_pr__pfet_01v8_lvt w={24*s} l=1 nf=2
+ ad={0.29*12*s} as={0.29*24*s} pd={2*(12*s+0.29)} ps={2*(24*s+0.58)}
* quarter of XMTOPN
XMRTOP RTOP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w={30*s} l=1 nf=2
+ ad={0.29*15*s} as={0.29*30*s} pd={2*(15*s+0.29)} ps={2*(30*s+0.58)}

* nmos cascode bias
* A cascode replica on a triode device sets the fold node near 0.27 V.
* 10 uA, half of XMBIAS
XMCN VCASN IBIAS VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w={10*s} l=1 nf=2
+ ad={0.29*5*s} as={0.29*10*s} pd={2*(5*s+0.29)} ps={2*(10*s+0.58)}
* a fifth of the cascode density
XMCND VCASN VCASN NTRIODE VSSA sky130_fd_pr__nfet_01v8 w={9.6*s} l=1 nf=2
+ ad={0.29*4.8*s} as={0.29*9.6*s} pd={2*(4.8*s+0.29)} ps={2*(9.6*s+0.58)}
* long and narrow, sets the triode drop
XMCNT NTRIODE VCASN VSSA VSSA sky130_fd_pr__nfet_01v8 w={1*s} l=1.5
+ ad={0.29*1*s} as={0.29*1*s} pd={2*(1*s+0.29)} ps={2*(1*s+0.29)}

* top source bias
* 10 uA, half of the sink diode
XMBPS VBP VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w={7.3*s} l=1 nf=2
+ ad={0.29*3.65*s} as={0.29*7.3*s} pd={2*(3.65*s+0.29)} ps={2*(7.3*s+0.58)}
* a fifth of XMTOPN
XMBPD VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8 w={24*s} l=1 nf=2
+ ad={0.29*12*s} as={0.29*24*s} pd={2*(12*s+0.29)} ps={2*(24*s+0.58)}

* pmos cascode bias
* A replica on a triode device, as for the NMOS cascodes.
* 10 uA, same as XMBPS
XMCPS VCASP VBN VSSA VSSA sky130_fd_pr__nfet_01v8 w={7.3*s} l=1 nf=2
+ ad={0.29*3.65*s} as={0.29*7.3*s} pd={2*(3.65*s+0.29)} ps={2*(7.3*s+0.58)}
* a fifth of the cascode density
XMCPD VCASP VCASP PTRIODE VDDA sky130_fd_pr__pfet_01v8_lvt w={19.2*s} l=1 nf=2
+ ad={0.29*9.6*s} as={0.29*19.2*s} pd={2*(9.6*s+0.29)} ps={2*(19.2*s+0.58)}
* sets the triode drop under the top sources
XMCPT PTRIODE VCASP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w={2.4*s} l=1
+ ad={0.29*2.4*s} as={0.29*2.4*s} pd={2*(2.4*s+0.29)} ps={2*(2.4*s+0.29)}

* operating point hints
.nodeset v(CMREF)=0.73 v(RFOLD)=0.29 v(RTAIL)=1.05 v(RTOP)=1.53 v(TAIL)=1.05 v(FOLDN)=0.29 v(FOLDP)=0.29
.ends
