.subckt bias_fixture bias_en cas_en en1 en2 en4 vdd18 vddpa sense force ngate nsense qgate qsense
* pa_bias's blocks with the vcas follower's loop and both reference loops
* brought out at port pairs, loaded as pa_top loads them, RF ports terminated.
* A bench closes a loop by giving both of its ports one node.
xref bias_en cas_en vdd18 vddpa vbias cg2 cg4 fgate pgate cen cenb benb ngate nsense qgate qsense 0 pa_bias_ref
xfollow fgate pgate cen cenb sense force vddpa 0 pa_vcas_follower
xgen pgate benb vcomp vddpa 0 pa_comp_bias
xin rfinp rfinn gp gn vbias 0 pa_match_in
xcomp gp gn vcomp 0 pa_gate_comp
xcore outp outn gp gn en1 en2 en4 cg2 cg4 force vdd18 vddpa 0 pa_core
xout outp outn rfoutp rfoutn force vddpa 0 pa_match_out
Rsp rfinp 0 50
Rsn rfinn 0 50
Rlp rfoutp 0 50
Rln rfoutn 0 50
.ends bias_fixture
