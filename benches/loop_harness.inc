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

* Operating point hints by corner and temperature
* Each hint is its process's node voltage at 27 C plus a linear temperature term, from
* sparse-solver operating points of the loops bench at -40, 27 and 85 C, where the
* three processes fit one slope to within 5 mV. The supply names the process (1.7 V is
* ss, 1.9 V ff), so the crossed corners start from another process's values. .param
* cannot read the circuit temperature, so each bench sets hint_temp from it with
* alterparam and reloads the circuit before its first analysis. A hint only moves
* Newton's starting point.
.param hint_temp=27
.param hint_ss={vdd < 1.75}
.param hint_ff={vdd > 1.85}
.param hint_dt={hint_temp - 27}
.param hint_tail={(hint_ss ? 1.13 : hint_ff ? 0.97 : 1.05) - 1.41e-3 * hint_dt}
.param hint_fold={(hint_ss ? 0.30 : hint_ff ? 0.28 : 0.29) + 0.70e-3 * hint_dt}
.param hint_cmref={(hint_ss ? 0.744 : hint_ff ? 0.722 : 0.734) - 0.43e-3 * hint_dt}
.param hint_top={vdd - 0.27 - 0.51e-3 * hint_dt}
.param hint_bias_pb={(hint_ss ? 0.949 : hint_ff ? 1.300 : 1.125) + 1.51e-3 * hint_dt}
.param hint_bias_tail={(hint_ss ? 1.184 : hint_ff ? 1.073 : 1.129) - 1.40e-3 * hint_dt}
.param hint_bias_nb={(hint_ss ? 0.721 : hint_ff ? 0.692 : 0.707) - 0.43e-3 * hint_dt}
.param hint_bias_na={(hint_ss ? 0.739 : hint_ff ? 0.695 : 0.717) - 0.52e-3 * hint_dt}
