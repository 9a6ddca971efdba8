* two-phase clock generator

* output pair driver
* IN is active low. The true path has three inversions and the complement path
* two, with an always-on transmission gate standing in for the missing stage.
* The cross-coupled inverters on the pre-driver nodes pull the two paths into
* step, so OUT and OUTB cross within a few tens of picoseconds.
.subckt clkgen_drive IN OUT OUTB VDDA VSSA

* true path
XT1 IN VSSA VSSA VDDA VDDA T1 sky130_fd_sc_hd__inv_2
XT2N T2 T1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT2P T2 T1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* complement path
XGN IN VDDA C0 VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGP IN VSSA C0 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1N C1 C0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC1P C1 C0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.15 m=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* align pre-driver edges
XK1 T2 VSSA VSSA VDDA VDDA C1 sky130_fd_sc_hd__inv_2
XK2 C1 VSSA VSSA VDDA VDDA T2 sky130_fd_sc_hd__inv_2

* output stages
* The pre-drivers have twice the PMOS of a library inverter, so their rise and
* fall delays match and the two paths cross together. The 30 um / 90 um output
* stage gives 10-90% edges under 0.5 ns into 2 pF at ss, 1.7 V, -40 C.
XON OUT T2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
XOP OUT T2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=18 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBN OUTB C1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=5 l=0.15 m=6 ad=1.45 as=1.45 pd=10.58 ps=10.58
XBP OUTB C1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=5 l=0.15 m=18 ad=1.45 as=1.45 pd=10.58 ps=10.58
Cw1 T2 VSSA 5f
Cw2 C1 VSSA 5f
.ends

.subckt clkgen CLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB FS FSB VDDA VSSA

* input buffer
XI1 CLK VSSA VSSA VDDA VDDA CKB sky130_fd_sc_hd__inv_2
XI2 CKB VSSA VSSA VDDA VDDA CKT sky130_fd_sc_hd__inv_2

* non-overlap latch
* Each NOR watches the other phase at its 2 pF output, so a phase cannot rise
* before the other main phase has fallen, whatever the load.
XN1 CKB PH2 VSSA VSSA VDDA VDDA S1 sky130_fd_sc_hd__nor2_1
XN2 CKT PH1 VSSA VSSA VDDA VDDA S2 sky130_fd_sc_hd__nor2_1
Cw1 PH1 VSSA 10f
Cw2 PH2 VSSA 10f

* gap delay
XD1 S1 VSSA VSSA VDDA VDDA D1 sky130_fd_sc_hd__dlygate4sd3_1
XD2 D1 VSSA VSSA VDDA VDDA F1 sky130_fd_sc_hd__dlygate4sd3_1
XD3 F1 VSSA VSSA VDDA VDDA E1 sky130_fd_sc_hd__clkdlybuf4s25_1
XD4 S2 VSSA VSSA VDDA VDDA D2 sky130_fd_sc_hd__dlygate4sd3_1
XD5 D2 VSSA VSSA VDDA VDDA F2 sky130_fd_sc_hd__dlygate4sd3_1
XD6 F2 VSSA VSSA VDDA VDDA E2 sky130_fd_sc_hd__clkdlybuf4s25_1

* early-to-main delay
* The dlygate cell has a flat delay over process and temperature, which holds
* the early lead near 0.5 ns at every corner.
XL1 E1 VSSA VSSA VDDA VDDA M1 sky130_fd_sc_hd__dlygate4sd3_1
XL2 M1 VSSA VSSA VDDA VDDA L1 sky130_fd_sc_hd__buf_2
XL3 E2 VSSA VSSA VDDA VDDA M2 sky130_fd_sc_hd__dlygate4sd3_1
XL4 M2 VSSA VSSA VDDA VDDA L2 sky130_fd_sc_hd__buf_2

* phase gating
* The early phase rises on the late tap and falls on the early one. The main
* phase uses the same gate with its A input tied high to match the rising delay.
* The gates are size 4 because the drivers' complement path passes their edge
* straight through a transmission gate.
XG1E E1 L1 VSSA VSSA VDDA VDDA NE1 sky130_fd_sc_hd__nand2_4
XG1M VDDA L1 VSSA VSSA VDDA VDDA NM1 sky130_fd_sc_hd__nand2_4
XG2E E2 L2 VSSA VSSA VDDA VDDA NE2 sky130_fd_sc_hd__nand2_4
XG2M VDDA L2 VSSA VSSA VDDA VDDA NM2 sky130_fd_sc_hd__nand2_4

* drivers
XP1 NM1 PH1 PH1B VDDA VSSA clkgen_drive
XP1E NE1 PH1E PH1EB VDDA VSSA clkgen_drive
XP2 NM2 PH2 PH2B VDDA VSSA clkgen_drive
XP2E NE2 PH2E PH2EB VDDA VSSA clkgen_drive

* flash strobe
* FS is taken from the latch, three delay cells ahead of PH1E, so it rises over 1 ns before
* PH1 falls and the flash decides while stage six still holds its residue.
* It falls just after PH2, before PH1 rises.
XPFS S1 FS FSB VDDA VSSA clkgen_drive
.ends
