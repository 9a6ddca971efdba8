* references, ladder and bias for block testbenches

.subckt bench_references REFP REFN VCM VCMI IB1 IB2 IB3 IB4 IB5 IB6
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VDDA VSSA
+ vrefp=1.2 vrefn=0.6 vcm=0.9 iref=10u

* references through 20 ohm
VREFP refp_source 0 {vrefp}
RREFP refp_source REFP 20
VREFN refn_source 0 {vrefn}
RREFN refn_source REFN 20
VVCM vcm_source 0 {vcm}
RVCM vcm_source VCM 20

* reference current with 1 Mohm across the source
IIREF VDDA iref_source {iref}
RIREF VDDA iref_source 1meg
VIREF iref_source IREF 0

XLADDER REFP REFN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VSSA ladder
XBIAS IREF REFN IB1 IB2 IB3 IB4 IB5 IB6 VCMI VDDA VSSA bias
.ends
