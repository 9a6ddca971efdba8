* Capacitor-input StrongARM comparator
.subckt comp INP INN REFP REFN VCM CLK TRK TRKB HLD HLDB HLDE OUTP OUTN RDY VDDA VSSA

* switch timing
* The input sides follow INP and INN while TRK is high and sit on the
* thresholds, with the gates on VCM, while HLD is high. The caller gives its
* own sampling and amplify phases, which never overlap, so every transfer
* breaks before it makes and the comparator adds no switching events of its
* own. TRK falls half a nanosecond after the strobe. HLDE, an early copy of
* HLD, releases the gates before the thresholds let go of the input sides,
* so the switches' charge does not reach the held threshold.

* input capacitors
* 50 fF keeps the load on the driving stage small. The bottom plate faces the
* input side, where its parasitic is driven.
XCP gp bp sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCN gn bn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Cbpp bp VSSA 1f
Cbpn bn VSSA 1f

* input side to the signal
XSIP INP TRK bp VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSIPP INP TRKB bp VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSIN INN TRK bn VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSINP INN TRKB bn VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input side to the threshold
XSRP REFP HLD bp VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSRPP REFP HLDB bp VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSRN REFN HLD bn VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSRNP REFN HLDB bn VDDA sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gate side to VCM
XSLP VCM HLDE gp VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSLN VCM HLDE gn VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwgp gp VSSA 1f
Cwgn gn VSSA 1f

* preamplifier
* Keep the latch's input pair off the floating gates. Its kick at a decision
* would decay through the input switches, whose resistance differs between
* the two thresholds and moves with the input common mode, so the trip point
* followed the common mode. Behind the preamplifier both sides see the same
* impedance at the trip point.
* The loads are resistors, because diode loads only pull up. A pumped output
* then floated above VDDA, followed the tail down at the strobe and inverted
* decisions with overdrive of hundreds of millivolts at ff_hot. A resistor
* pulls the output back either way, within about 15 ns.
* The tail, biased from VCM at l = 16, draws about 0.9 uA at tt. The 470 kohm
* loads (xhigh_po, about 2 kohm a square, 234 squares) drop about 0.2 V of it
* at every corner, because the current and the sheet resistance move in
* opposite directions, and give a gain near 7. The neutralisers and the wire
* estimate put about 17 fF on each output, so the time constant is about 8 ns
* at tt and 8.5 ns at ss_cold. The kit's xhigh_po model loses its temperature
* coefficient in ngspice, so the loads are simulated about 12% low at -40 C
* and 7% high at 85 C. The 4/1 pair holds the preamplifier's own offset sigma
* near 5 mV.
XPT ptail VCM VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.05 l=16 ad=0.3 as=0.3 pd=2.62 ps=2.62
XP1 pa gp ptail VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP2 pb gn ptail VSSA sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP3 VDDA pa VSSA sky130_fd_pr__res_xhigh_po_0p35 l=82
XP4 VDDA pb VSSA sky130_fd_pr__res_xhigh_po_0p35 l=82

* output bleeders
* Each output sinks about 0.35 uA of its own, so the side that carries none
* of the tail current still sits about 0.16 V below VDDA. Without them that
* output rests at VDDA, and the hold phase's input step and the strobe lift it
* past the 1.95 V that the latch pair's gates allow at 1.9 V.
XB1 pa VCM VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.4 ps=1.4
XB2 pb VCM VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.4 ps=1.4
Cwpa pa VSSA 3f
Cwpb pb VSSA 3f

* reset charge neutralisers
* When CLK falls the latch's drains and tail rise under the input pair's
* channel, which pumped the preamplifier outputs 0.7 V over VDDA at every
* reset. Each output also gates a device of half the pair's width whose
* source and drain sit on CLK, so it takes up the opposite charge on the same
* edge, and gives it back at the strobe as the pair's channel forms again.
XN1 CLK pb CLK VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 CLK pa CLK VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail switch
XMT tail CLK VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* The preamplifier inverts, so each side takes the other side's output.
* A 2/0.15 pair raised the offset's 3 sigma to 31 mV at ff_hot.
XM1 da pb tail VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2 db pa tail VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled latch
* At 1/0.15 these four devices carried most of the offset's variance (sigma
* 11.4 mV at ff_hot, 6.5 mV with their mismatch off). Four times the area
* halves their share and costs about 0.13 ns of delay at tt.
XM5 xa xb da VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 xb xa db VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM7 xa xb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM8 xb xa VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset switches
XM9 xa CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM10 xb CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM11 da CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM12 db CLK VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reset equaliser
* At reset the latch node that was low rose through the reset switch and
* lifted the high node about 0.13 V over VDDA through the gate-drain
* capacitance of the cross-coupled pair that it gates (M6 and M8), which
* put 2.03 V on the reset switches at ff_hot. Shorting the two nodes as CLK
* falls lets them rise to VDDA together. A wider device kicks both nodes
* further at the strobe and below ground at reset.
XM13 xa CLK xb VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4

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
