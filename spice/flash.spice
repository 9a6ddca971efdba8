* Three-bit flash
.subckt flash_mux LOWP HIGHP LOWN HIGHN REFP REFN DITH DITHB VDDA VSSA

* P side
XLP LOWP DITHB REFP VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLPP LOWP DITH REFP VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHP HIGHP DITH REFP VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHPP HIGHP DITHB REFP VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwp REFP VSSA 3f

* N side
XLN LOWN DITHB REFN VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLNP LOWN DITH REFN VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XHN HIGHN DITH REFN VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XHNP HIGHN DITHB REFN VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cwn REFN VSSA 3f
.ends flash_mux

.subckt flash INP INN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VCM FS PH1 PH1B PH2 PH2B PH2E DITH
+ F1 F2 F3 F4 F5 F6 F7 VDDA VSSA

* retime the dither select
* The comparators take their thresholds while PH2 is high and hold them from
* its fall, which comes just after the clock edge that moves DITH. The flop
* moves the mux at the rise of FS instead, well before the next precharge.
XDF FS DITH VSSA VSSA VDDA VDDA dith_q dith_qb sky130_fd_sc_hd__dfxbp_1

* threshold mux
* LVT gates, because the taps run from 0.64 to 1.16 V and at ss_cold
* neither standard device of a gate conducts near mid-rail.
XM1 T2 T3 T14 T13 refp1 refn1 dith_q dith_qb VDDA VSSA flash_mux
XM2 T4 T5 T12 T11 refp2 refn2 dith_q dith_qb VDDA VSSA flash_mux
XM3 T6 T7 T10 T9 refp3 refn3 dith_q dith_qb VDDA VSSA flash_mux
XM4 T8 T9 T8 T7 refp4 refn4 dith_q dith_qb VDDA VSSA flash_mux
XM5 T10 T11 T6 T5 refp5 refn5 dith_q dith_qb VDDA VSSA flash_mux
XM6 T12 T13 T4 T3 refp6 refn6 dith_q dith_qb VDDA VSSA flash_mux
XM7 T14 T15 T2 T1 refp7 refn7 dith_q dith_qb VDDA VSSA flash_mux

* comparators
XC1 INP INN refp1 refn1 VCM FS PH1 PH1B PH2 PH2B PH2E F1 outn1 ready1 VDDA VSSA comp
XC2 INP INN refp2 refn2 VCM FS PH1 PH1B PH2 PH2B PH2E F2 outn2 ready2 VDDA VSSA comp
XC3 INP INN refp3 refn3 VCM FS PH1 PH1B PH2 PH2B PH2E F3 outn3 ready3 VDDA VSSA comp
XC4 INP INN refp4 refn4 VCM FS PH1 PH1B PH2 PH2B PH2E F4 outn4 ready4 VDDA VSSA comp
XC5 INP INN refp5 refn5 VCM FS PH1 PH1B PH2 PH2B PH2E F5 outn5 ready5 VDDA VSSA comp
XC6 INP INN refp6 refn6 VCM FS PH1 PH1B PH2 PH2B PH2E F6 outn6 ready6 VDDA VSSA comp
XC7 INP INN refp7 refn7 VCM FS PH1 PH1B PH2 PH2B PH2E F7 outn7 ready7 VDDA VSSA comp

* input and clock routing
Cwinp INP VSSA 10f
Cwinn INN VSSA 10f
Cwclk FS VSSA 10f
.ends flash
