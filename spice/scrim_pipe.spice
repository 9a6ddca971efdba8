* scrim-pipe analog core

.subckt scrim_pipe VINP VINN VREFP VREFN VCM IREF CLK
+ CAL1 TNEG1 FORCE1 FH1 FL1 CAL2 TNEG2 FORCE2 FH2 FL2 DITH
+ C1H C1L C2H C2L C3H C3L C4H C4L C5H C5L C6H C6L
+ F1 F2 F3 F4 F5 F6 F7 VDDA VSSA

XLAD VREFP VREFN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VSSA ladder
XCLK CLK PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB FS FSB VDDA VSSA clkgen
XBIAS IREF VREFN IB1 IB2 IB3 IB4 IB5 IB6 VCMI VDDA VSSA bias

* odd stages sample in PH1, even stages in PH2
XS1 VINP VINN T6 T10 VREFP VREFN VCM VCMI CAL1 TNEG1 FORCE1 FH1 FL1
+ PH1 PH1B PH1E PH1EB PH2 PH2B S1P S1N C1H C1L IB1 VDDA VSSA stage_cal
XS2 S1P S1N T6 T10 VREFP VREFN VCM VCMI CAL2 TNEG2 FORCE2 FH2 FL2
+ PH2 PH2B PH2E PH2EB PH1 PH1B S2P S2N C2H C2L IB2 VDDA VSSA stage_cal
XS3 S2P S2N T6 T10 VREFP VREFN VCM VCMI
+ PH1 PH1B PH1E PH1EB PH2 PH2B S3P S3N C3H C3L IB3 VDDA VSSA stage_be wload=1
XS4 S3P S3N T6 T10 VREFP VREFN VCM VCMI
+ PH2 PH2B PH2E PH2EB PH1 PH1B S4P S4N C4H C4L IB4 VDDA VSSA stage_be wload=1
XS5 S4P S4N T6 T10 VREFP VREFN VCM VCMI
+ PH1 PH1B PH1E PH1EB PH2 PH2B S5P S5N C5H C5L IB5 VDDA VSSA stage_be wload=1
XS6 S5P S5N T6 T10 VREFP VREFN VCM VCMI
+ PH2 PH2B PH2E PH2EB PH1 PH1B S6P S6N C6H C6L IB6 VDDA VSSA stage_be wload=6

* top-level wire estimates
* The six stages and the flash sit in a row about 1.2 mm long, with the clock
* generator, bias and ladder at the flash end. Each net that reaches every
* stage runs the whole row on metal2 or metal3 beside its neighbours, about
* 0.14 fF/um (17.5 aF/um^2 area, 38 aF/um fringe and 50 aF/um sidewall a side
* in the kit's extraction rules), so 170 fF. FS and FSB reach only the flash.
CWPH1 PH1 VSSA 170f
CWPH1B PH1B VSSA 170f
CWPH1E PH1E VSSA 170f
CWPH1EB PH1EB VSSA 170f
CWPH2 PH2 VSSA 170f
CWPH2B PH2B VSSA 170f
CWPH2E PH2E VSSA 170f
CWPH2EB PH2EB VSSA 170f
CWFS FS VSSA 30f
CWFSB FSB VSSA 30f
CWREFP VREFP VSSA 170f
CWREFN VREFN VSSA 170f
CWT6 T6 VSSA 170f
CWT10 T10 VSSA 170f
CWVCM VCM VSSA 170f
CWVCMI VCMI VSSA 170f

* flash strobes on FS, ahead of stage six's release
XFL S6P S6N T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VCM FS PH1 PH1B PH2 PH2B PH2E DITH
+ F1 F2 F3 F4 F5 F6 F7 VDDA VSSA flash
.ends scrim_pipe
