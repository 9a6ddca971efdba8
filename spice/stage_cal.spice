* Calibrated pipeline stage

.subckt stage_cal INP INN T6 T10 REFP REFN VCM VCMI CAL TNEG FORCE FH FL
+ PHS PHSB PHSE PHSEB PHA PHAB OUTP OUTN CH CL IBIAS VDDA VSSA

* sub-ADC at +-Vref/4, strobed as the sampling capacitors open
* The gates are released with the thresholds on PHA. The few millivolts that
* this leaves are far inside the stage's +-Vref/4 redundancy.
XCH INP INN T10 T6 VCM PHSEB PHS PHSB PHA PHAB PHA CH CHB RDYH VDDA VSSA comp
XCL INP INN T6 T10 VCM PHSEB PHS PHSB PHA PHAB PHA CL CLB RDYL VDDA VSSA comp

* tap sign for the calibration input
XTNB TNEG VSSA VSSA VDDA VDDA TNEGB sky130_fd_sc_hd__inv_1
XTPP T10 TAPP TNEGB TNEG VDDA VSSA tgate
XTPN T6 TAPP TNEG TNEGB VDDA VSSA tgate
XTNP T6 TAPN TNEGB TNEG VDDA VSSA tgate
XTNN T10 TAPN TNEG TNEGB VDDA VSSA tgate
XCALB CAL VSSA VSSA VDDA VDDA CALB sky130_fd_sc_hd__inv_1

* hold the forced code through amplification
XLFRC FORCE PHS VSSA VSSA VDDA VDDA FORCEQ sky130_fd_sc_hd__dlxtp_1
XLFH FH PHS VSSA VSSA VDDA VDDA FHQ sky130_fd_sc_hd__dlxtp_1
XLFL FL PHS VSSA VSSA VDDA VDDA FLQ sky130_fd_sc_hd__dlxtp_1

* decision or forced code, switched once both comparators are ready
XMH CH FHQ FORCEQ VSSA VSSA VDDA VDDA DH sky130_fd_sc_hd__mux2_1
XML CL FLQ FORCEQ VSSA VSSA VDDA VDDA DL sky130_fd_sc_hd__mux2_1
XDEN PHA RDYH RDYL VSSA VSSA VDDA VDDA DEN sky130_fd_sc_hd__and3_1

XMDAC INP INN TAPP TAPN CAL CALB REFP REFN VCM VCMI DH DL DEN
+ PHS PHSB PHSE PHSEB PHA PHAB OUTP OUTN IBIAS VDDA VSSA mdac1

* wire estimates
CWOP OUTP VSSA 10f
CWON OUTN VSSA 10f
CWTP TAPP VSSA 5f
CWTN TAPN VSSA 5f
.ends stage_cal
