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
