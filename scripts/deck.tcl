# Converter deck parts

namespace eval ::scrim::deck {}

# supplies, references, bias current and clock through their pin impedances
proc ::scrim::deck::sources {supply vdd} {
    return "* supplies, references and bias
VVDDA vdda_src 0 $supply
RVDDA vdda_src vdda 0.5
RVSSA vssa 0 0.5
VREFP refp_src 0 1.2
RREFP refp_src vrefp 20
VREFN refn_src 0 0.6
RREFN refn_src vrefn 20
VVCM vcm_src 0 0.9
RVCM vcm_src vcm 20
IIREF vdda iref 10u
RIREF vdda iref 1meg

* clock
VCLK clk_src 0 pulse(0 $vdd 0 1n 1n 49n 100n)
RCLK clk_src clk 50"
}
