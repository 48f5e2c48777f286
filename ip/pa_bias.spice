.subckt pa_bias bias_en cas_en vdd18 vddpa vbias cg2 cg4 vcas vcomp vss
xref bias_en cas_en vdd18 vddpa vbias cg2 cg4 fgate pgate cen cenb benb ngate ngate qgate qgate vss pa_bias_ref
xfollow fgate pgate cen cenb vcas vcas vddpa vss pa_vcas_follower
xcomp pgate benb vcomp vddpa vss pa_comp_bias
.ends pa_bias
