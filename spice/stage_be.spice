* Back-end pipeline stage

.subckt stage_be INP INN T6 T10 REFP REFN VCM VCMI
+ PHS PHSB PHSE PHSEB PHA PHAB OUTP OUTN CH CL IBIAS VDDA VSSA wload=1

* sub-ADC at +-Vref/4
* The gates are released with the thresholds on PHA. The few millivolts that
* this leaves are far inside the stage's +-Vref/4 redundancy.
XCH INP INN T10 T6 VCM PHSEB PHS PHSB PHA PHAB PHA CH CHB RDYH VDDA VSSA comp
XCL INP INN T6 T10 VCM PHSEB PHS PHSB PHA PHAB PHA CL CLB RDYL VDDA VSSA comp

XDEN PHA RDYH RDYL VSSA VSSA VDDA VDDA DEN sky130_fd_sc_hd__and3_1

XMDAC INP INN REFP REFN VCM VCMI CH CL DEN
+ PHS PHSB PHSE PHSEB PHA PHAB OUTP OUTN IBIAS VDDA VSSA mdac_be wload={wload}

* wire estimates
CWOP OUTP VSSA 8f
CWON OUTN VSSA 8f
.ends stage_be
