* bias currents and VCMI

.subckt bias IREF VREFN IB1 IB2 IB3 IB4 IB5 IB6 VCMI VDDA VSSA

* reference branch
* The resistor drops about 0.3 V, which lifts the cascode gate (IREF) above the
* mirror gate (GATE), so every mirror device sits at about 0.2 V of drain voltage.
XRC IREF GATE VSSA sky130_fd_pr__res_high_po_0p35 l=27.6
XCI GATE IREF SI VSSA sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XMI SI GATE VSSA VSSA sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
Cw1 GATE VSSA 20f
Cw2 IREF VSSA 20f

* full-current outputs
XC1 IB1 IREF S1 VSSA sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XM1 S1 GATE VSSA VSSA sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.6 ps=64.6
XC2 IB2 IREF S2 VSSA sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.6 ps=32.6
XM2 S2 GATE VSSA VSSA sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.6 ps=64.6

* half-current outputs
XC3 IB3 IREF S3 VSSA sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XM3 S3 GATE VSSA VSSA sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
XC4 IB4 IREF S4 VSSA sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XM4 S4 GATE VSSA VSSA sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
XC5 IB5 IREF S5 VSSA sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XM5 S5 GATE VSSA VSSA sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6
XC6 IB6 IREF S6 VSSA sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XM6 S6 GATE VSSA VSSA sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6

* PMOS bias, 5 uA
XCP PB IREF SP VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP SP GATE VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XPD PB PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.6 ps=20.6

* VCMI reference, three quarters of VREFN
* Taken from the reference rather than VDDA, so supply ripple does not reach the
* summing nodes. The segments match, so the ratio holds over corners and temperature.
XRD1 VREFN VREF VSSA sky130_fd_pr__res_high_po_0p35 l=100
XRD2 VREF R2 VSSA sky130_fd_pr__res_high_po_0p35 l=100
XRD3 R2 R3 VSSA sky130_fd_pr__res_high_po_0p35 l=100
XRD4 R3 VSSA VSSA sky130_fd_pr__res_high_po_0p35 l=100
XCR VREF VSSA sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* VCMI amplifier input stage
* 4 uA tail, with the pair near weak inversion for gm per current
XPT TAIL PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.6 ps=16.6
XIA NA VCMI TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XIB NB VREF TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XLA NA NA VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLB NB NA VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VCMI output stage, 60 uA
* The NMOS shunt sinks the top-plate charge and the PMOS source returns it. The shunt
* is 30 times the load device, which holds the input stage balanced, and its gm of
* about 1.2 mS puts the output pole on 7.2 pF near 25 MHz, three times the loop's
* crossover, which the 1.25 pF Miller capacitor sets near 8 MHz.
XPO VCMI PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=120 l=2 nf=4 ad=17.4 as=26.1 pd=121 ps=182
XNO VCMI NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=31 ps=61.2
XCC NB VCMI sky130_fd_pr__cap_mim_m3_1 w=24.8 l=24.8

* VCMI decoupling, 7.2 pF
XCD1 VCMI VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD2 VCMI VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD3 VCMI VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD4 VCMI VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Cw3 VCMI VSSA 50f

* operating point hints
.nodeset v(NB)=0.71 v(NA)=0.72 v(VREF)=0.45 v(PB)=1.13 v(TAIL)=1.13 v(VCMI)=0.45
.ends
