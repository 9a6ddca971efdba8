* loop-gain harness for one MDAC copy

* The summing nodes and CMC float while a stage amplifies. Each gets its DC through a
* 1 TH choke from a bench source that stands for the charge the switched circuit leaves
* there, and the chokes are open at every analysed frequency. The summing-node sources
* hold the differential output near TARGET with a loop gain of about 50, which keeps the
* operating point solvable in one Newton pass. CMC follows the SC CMFB's own DC law,
* CMREF plus the output common mode's distance from VCM.
.subckt loop_ties SUMP SUMN CMC CMREF OUTP OUTN VCM VCMI TARGET
ESUMP sump_dc 0 vol='v(VCMI)+(v(OUTP)-v(OUTN)-v(TARGET))/40'
ESUMN sumn_dc 0 vol='v(VCMI)-(v(OUTP)-v(OUTN)-v(TARGET))/40'
LSUMP sump_dc SUMP 1e12
LSUMN sumn_dc SUMN 1e12
ECMC cmc_dc 0 vol='v(CMREF)+(v(OUTP)+v(OUTN))/2-v(VCM)'
LCMC cmc_dc CMC 1e12
.ends

* CMC tie alone, for a loading stage in its sampling phase
.subckt loop_cmc_tie CMC CMREF OUTP OUTN VCM
ECMC cmc_dc 0 vol='v(CMREF)+(v(OUTP)+v(OUTN))/2-v(VCM)'
LCMC cmc_dc CMC 1e12
.ends

* Operating point hints by corner
* At ss_cold the OTA tails sit near 1.23 V and the bias block's PB near 0.85 V, 0.2 to
* 0.3 V from the typical hints in ota and bias, which sent every operating point into
* gmin stepping. The supply names the corner (1.7 V is ss_cold), and the typical
* values also serve ff_hot. A hint only moves Newton's starting point.
.param hint_ss={vdd < 1.75}
.param hint_tail={hint_ss ? 1.23 : 1.05}
.param hint_fold={hint_ss ? 0.26 : 0.29}
.param hint_cmref={hint_ss ? 0.77 : 0.73}
.param hint_top={vdd - 0.25}
.param hint_bias_pb={hint_ss ? 0.85 : 1.13}
.param hint_bias_tail={hint_ss ? 1.28 : 1.13}
.param hint_bias_nb={hint_ss ? 0.75 : 0.71}
.param hint_bias_na={hint_ss ? 0.78 : 0.72}
