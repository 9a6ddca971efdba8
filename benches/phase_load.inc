* Clock phase loads of the converter

* Each phase carries the charge that its edges move in the whole converter,
* as the capacitance that takes the same charge, on one MIM a net. The charge
* was integrated over each edge of a converter run at tt (110 to 216 fF on
* the main phases, 16 to 65 fF on the early phases and FS), and the block
* under test is left out. A MIM of side s holds 2 fF/um^2 x (s + 0.15 um)^2.

* comparator bench, less one of stage one's comparators
.subckt phase_load_comp PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB FS FSB VDDA VSSA
XC1 PH1 VSSA sky130_fd_pr__cap_mim_m3_1 w={sqrt(124.5/2)-0.15} l={sqrt(124.5/2)-0.15}
XC2 PH1B VSSA sky130_fd_pr__cap_mim_m3_1 w={sqrt(208.6/2)-0.15} l={sqrt(208.6/2)-0.15}
XC3 PH1E VSSA sky130_fd_pr__cap_mim_m3_1 w={sqrt(16.1/2)-0.15} l={sqrt(16.1/2)-0.15}
XC4 PH1EB VSSA sky130_fd_pr__cap_mim_m3_1 w={sqrt(38.7/2)-0.15} l={sqrt(38.7/2)-0.15}
XC5 PH2 VSSA sky130_fd_pr__cap_mim_m3_1 w={sqrt(110.1/2)-0.15} l={sqrt(110.1/2)-0.15}
XC6 PH2B VSSA sky130_fd_pr__cap_mim_m3_1 w={sqrt(179.5/2)-0.15} l={sqrt(179.5/2)-0.15}
XC7 PH2E VSSA sky130_fd_pr__cap_mim_m3_1 w={sqrt(27.4/2)-0.15} l={sqrt(27.4/2)-0.15}
XC8 PH2EB VSSA sky130_fd_pr__cap_mim_m3_1 w={sqrt(47.0/2)-0.15} l={sqrt(47.0/2)-0.15}
XC9 FS VSSA sky130_fd_pr__cap_mim_m3_1 w={sqrt(65.5/2)-0.15} l={sqrt(65.5/2)-0.15}
.ends phase_load_comp

* flash bench, less the flash
.subckt phase_load_flash PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB FS FSB VDDA VSSA
XC1 PH1 VSSA sky130_fd_pr__cap_mim_m3_1 w={sqrt(107.8/2)-0.15} l={sqrt(107.8/2)-0.15}
XC2 PH1B VSSA sky130_fd_pr__cap_mim_m3_1 w={sqrt(146.6/2)-0.15} l={sqrt(146.6/2)-0.15}
XC3 PH1E VSSA sky130_fd_pr__cap_mim_m3_1 w={sqrt(16.1/2)-0.15} l={sqrt(16.1/2)-0.15}
XC4 PH1EB VSSA sky130_fd_pr__cap_mim_m3_1 w={sqrt(46.9/2)-0.15} l={sqrt(46.9/2)-0.15}
XC5 PH2 VSSA sky130_fd_pr__cap_mim_m3_1 w={sqrt(103.6/2)-0.15} l={sqrt(103.6/2)-0.15}
XC6 PH2B VSSA sky130_fd_pr__cap_mim_m3_1 w={sqrt(168.2/2)-0.15} l={sqrt(168.2/2)-0.15}
XC7 PH2E VSSA sky130_fd_pr__cap_mim_m3_1 w={sqrt(16.1/2)-0.15} l={sqrt(16.1/2)-0.15}
XC8 PH2EB VSSA sky130_fd_pr__cap_mim_m3_1 w={sqrt(47.0/2)-0.15} l={sqrt(47.0/2)-0.15}
.ends phase_load_flash
