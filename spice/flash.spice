* three-bit flash
.subckt flash INP INN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 CLK DITH DITHB
+ F1 F2 F3 F4 F5 F6 F7 VDDA VSSA

* threshold mux
* LVT gates, because the taps run from 0.64 to 1.16 V and at ss_cold
* neither standard device of a gate conducts near mid-rail.
* Each mux output carries 0.8 pF to VSSA. Without it the threshold pair
* is kicked through the gate resistance while the signal pair is not, and
* the outer thresholds shrink by about 30%.

* comparator 1, DITH low (T2, T14), high (T3, T13)
XMPL1 T2 DITHB refp1 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPLP1 T2 DITH refp1 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPH1 T3 DITH refp1 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPHP1 T3 DITHB refp1 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDp1 refp1 VSSA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Cwp1 refp1 VSSA 3f
XMNL1 T14 DITHB refn1 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNLP1 T14 DITH refn1 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNH1 T13 DITH refn1 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNHP1 T13 DITHB refn1 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDn1 refn1 VSSA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Cwn1 refn1 VSSA 3f

* comparator 2, DITH low (T4, T12), high (T5, T11)
XMPL2 T4 DITHB refp2 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPLP2 T4 DITH refp2 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPH2 T5 DITH refp2 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPHP2 T5 DITHB refp2 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDp2 refp2 VSSA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Cwp2 refp2 VSSA 3f
XMNL2 T12 DITHB refn2 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNLP2 T12 DITH refn2 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNH2 T11 DITH refn2 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNHP2 T11 DITHB refn2 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDn2 refn2 VSSA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Cwn2 refn2 VSSA 3f

* comparator 3, DITH low (T6, T10), high (T7, T9)
XMPL3 T6 DITHB refp3 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPLP3 T6 DITH refp3 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPH3 T7 DITH refp3 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPHP3 T7 DITHB refp3 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDp3 refp3 VSSA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Cwp3 refp3 VSSA 3f
XMNL3 T10 DITHB refn3 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNLP3 T10 DITH refn3 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNH3 T9 DITH refn3 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNHP3 T9 DITHB refn3 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDn3 refn3 VSSA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Cwn3 refn3 VSSA 3f

* comparator 4, DITH low (T8, T8), high (T9, T7)
XMPL4 T8 DITHB refp4 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPLP4 T8 DITH refp4 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPH4 T9 DITH refp4 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPHP4 T9 DITHB refp4 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDp4 refp4 VSSA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Cwp4 refp4 VSSA 3f
XMNL4 T8 DITHB refn4 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNLP4 T8 DITH refn4 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNH4 T7 DITH refn4 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNHP4 T7 DITHB refn4 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDn4 refn4 VSSA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Cwn4 refn4 VSSA 3f

* comparator 5, DITH low (T10, T6), high (T11, T5)
XMPL5 T10 DITHB refp5 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPLP5 T10 DITH refp5 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPH5 T11 DITH refp5 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPHP5 T11 DITHB refp5 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDp5 refp5 VSSA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Cwp5 refp5 VSSA 3f
XMNL5 T6 DITHB refn5 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNLP5 T6 DITH refn5 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNH5 T5 DITH refn5 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNHP5 T5 DITHB refn5 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDn5 refn5 VSSA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Cwn5 refn5 VSSA 3f

* comparator 6, DITH low (T12, T4), high (T13, T3)
XMPL6 T12 DITHB refp6 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPLP6 T12 DITH refp6 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPH6 T13 DITH refp6 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPHP6 T13 DITHB refp6 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDp6 refp6 VSSA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Cwp6 refp6 VSSA 3f
XMNL6 T4 DITHB refn6 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNLP6 T4 DITH refn6 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNH6 T3 DITH refn6 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNHP6 T3 DITHB refn6 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDn6 refn6 VSSA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Cwn6 refn6 VSSA 3f

* comparator 7, DITH low (T14, T2), high (T15, T1)
XMPL7 T14 DITHB refp7 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPLP7 T14 DITH refp7 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPH7 T15 DITH refp7 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPHP7 T15 DITHB refp7 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDp7 refp7 VSSA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Cwp7 refp7 VSSA 3f
XMNL7 T2 DITHB refn7 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNLP7 T2 DITH refn7 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNH7 T1 DITH refn7 VSSA sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNHP7 T1 DITHB refn7 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDn7 refn7 VSSA sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Cwn7 refn7 VSSA 3f

* comparators
XC1 INP INN refp1 refn1 CLK F1 outn1 ready1 VDDA VSSA comp
XC2 INP INN refp2 refn2 CLK F2 outn2 ready2 VDDA VSSA comp
XC3 INP INN refp3 refn3 CLK F3 outn3 ready3 VDDA VSSA comp
XC4 INP INN refp4 refn4 CLK F4 outn4 ready4 VDDA VSSA comp
XC5 INP INN refp5 refn5 CLK F5 outn5 ready5 VDDA VSSA comp
XC6 INP INN refp6 refn6 CLK F6 outn6 ready6 VDDA VSSA comp
XC7 INP INN refp7 refn7 CLK F7 outn7 ready7 VDDA VSSA comp

* input and clock routing
Cwinp INP VSSA 10f
Cwinn INN VSSA 10f
Cwclk CLK VSSA 10f
.ends
