.include pa_bias.spice
.subckt pa_top rfinp rfinn rfoutp rfoutn bias_en cas_en en1 en2 en4 vdd18 vddpa vss
xbias bias_en cas_en vdd18 vddpa vbias cg2 cg4 vcas vcomp vss pa_bias
xin rfinp rfinn gp gn vbias vss pa_match_in
xcomp gp gn vcomp vss pa_gate_comp
xcore outp outn gp gn en1 en2 en4 cg2 cg4 vcas vdd18 vddpa vss pa_core
xout outp outn rfoutp rfoutn vcas vddpa vss pa_match_out
.ends pa_top
