* bias currents and VCMI

.subckt bias IREF IB1 IB2 IB3 IB4 IB5 IB6 VCMI VDDA VSSA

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

* VCMI reference, VDDA/4
XRD1 VDDA R1 VSSA sky130_fd_pr__res_high_po_0p35 l=100
XRD2 R1 R2 VSSA sky130_fd_pr__res_high_po_0p35 l=100
XRD3 R2 VREF VSSA sky130_fd_pr__res_high_po_0p35 l=100
XRD4 VREF VSSA VSSA sky130_fd_pr__res_high_po_0p35 l=100
XCR VREF VSSA sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* VCMI amplifier input stage, 2 uA tail
XPT TAIL PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XIA NA VCMI TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XIB NB VREF TAIL VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XLA NA NA VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLB NB NA VSSA VSSA sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VCMI output stage, 30 uA
* The NMOS shunt sinks the top-plate charge and the PMOS source returns it. Its
* width is 30 times the load device, which holds the input stage balanced.
XPO VCMI PB VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=60 l=2 ad=17.4 as=17.4 pd=121 ps=121
XNO VCMI NB VSSA VSSA sky130_fd_pr__nfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=61.2 ps=61.2
XCC NB VCMI sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* VCMI decoupling, 7.2 pF
XCD1 VCMI VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD2 VCMI VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD3 VCMI VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD4 VCMI VSSA sky130_fd_pr__cap_mim_m3_1 w=30 l=30
Cw3 VCMI VSSA 50f
.ends
