* StrongARM comparator
.subckt comp INP INN REFP REFN CLK OUTP OUTN RDY VDDA VSSA

* tail switch
XMT tail CLK VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* signal and threshold pairs
* Side A adds INP and REFN, side B adds INN and REFP, so side A wins when
* (INP-INN) > (REFP-REFN). At W = 4 the offset sigma is about 9 mV. Larger
* devices would add kickback on the shared ladder taps.
XM1 da INP tail VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 db INN tail VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM3 da REFN tail VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 db REFP tail VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled latch
XM5 xa xb da VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 xb xa db VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7 xa xb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 xb xa VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset switches
XM9 xa CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM10 xb CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM11 da CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM12 db CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* buffer the latch nodes
* The latch nodes drive only two inverters, so their load does not depend
* on the decision held in the set-reset latch.
XIA xa VSSA VSSA VDDA VDDA ya sky130_fd_sc_hd__inv_1
XIB xb VSSA VSSA VDDA VDDA yb sky130_fd_sc_hd__inv_1

* hold the decision through reset
XSA yb OUTN VSSA VSSA VDDA VDDA OUTP sky130_fd_sc_hd__nor2_1
XSB ya OUTP VSSA VSSA VDDA VDDA OUTN sky130_fd_sc_hd__nor2_1

* flag a resolved latch
XRD ya yb VSSA VSSA VDDA VDDA RDY sky130_fd_sc_hd__or2_1
.ends
