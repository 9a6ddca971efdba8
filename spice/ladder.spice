* reference ladder
.subckt ladder REFP REFN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VSSA

* sixteen 1 kohm segments
* The 2.85 um wide body with l = 7.5 gives 997 ohm at tt, heads included.
XR1 REFN T1 VSSA sky130_fd_pr__res_high_po_2p85 l=7.5
XR2 T1 T2 VSSA sky130_fd_pr__res_high_po_2p85 l=7.5
XR3 T2 T3 VSSA sky130_fd_pr__res_high_po_2p85 l=7.5
XR4 T3 T4 VSSA sky130_fd_pr__res_high_po_2p85 l=7.5
XR5 T4 T5 VSSA sky130_fd_pr__res_high_po_2p85 l=7.5
XR6 T5 T6 VSSA sky130_fd_pr__res_high_po_2p85 l=7.5
XR7 T6 T7 VSSA sky130_fd_pr__res_high_po_2p85 l=7.5
XR8 T7 T8 VSSA sky130_fd_pr__res_high_po_2p85 l=7.5
XR9 T8 T9 VSSA sky130_fd_pr__res_high_po_2p85 l=7.5
XR10 T9 T10 VSSA sky130_fd_pr__res_high_po_2p85 l=7.5
XR11 T10 T11 VSSA sky130_fd_pr__res_high_po_2p85 l=7.5
XR12 T11 T12 VSSA sky130_fd_pr__res_high_po_2p85 l=7.5
XR13 T12 T13 VSSA sky130_fd_pr__res_high_po_2p85 l=7.5
XR14 T13 T14 VSSA sky130_fd_pr__res_high_po_2p85 l=7.5
XR15 T14 T15 VSSA sky130_fd_pr__res_high_po_2p85 l=7.5
XR16 T15 REFP VSSA sky130_fd_pr__res_high_po_2p85 l=7.5

* tap decoupling
* Each tap gets 1.25 pF with the bottom plate on VSSA, so the plate's own
* parasitic lands on ground. With up to 4 kohm of ladder behind a tap this
* is a 5 ns recovery from comparator kickback.
XC1 T1 VSSA sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2 T2 VSSA sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC3 T3 VSSA sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC4 T4 VSSA sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC5 T5 VSSA sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC6 T6 VSSA sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC7 T7 VSSA sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC8 T8 VSSA sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC9 T9 VSSA sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC10 T10 VSSA sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC11 T11 VSSA sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC12 T12 VSSA sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC13 T13 VSSA sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC14 T14 VSSA sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC15 T15 VSSA sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends
