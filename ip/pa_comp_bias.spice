.subckt pa_comp_bias pgate benb vcomp vddpa vss

* VCOMP GENERATOR
* A thin pfet diode on a thin nfet diode, both below threshold, sits about
* 0.1 V under Vtn + |Vtp| and tracks it over process and temperature. That
* keeps the compensation pfets' inversion edge just under the quiescent gate,
* near the vcomp where their capacitance rise with drive peaks and is least
* sensitive to vcomp (1.42 V at tt, 1.68 V at ss_cold, 1.29 V at ss_hot, tone
* bench operating point).
XMP1 vcomp pgate vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Iref/2 settles vcomp within T_BIAS
XMD1 stack stack vcomp vcomp sky130_fd_pr__pfet_01v8 W=480 L=0.5 nf=96 ad=69.6 as=71.05 pd=507.84 ps=518.42 $ 0.03 uA/um, at the length of the compensation pfets
XMD2 stack stack vss vss sky130_fd_pr__nfet_01v8 W=48 L=0.15 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ 0.3 uA/um

* VCOMP OFF
XMN1 vcomp benb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pa_comp_bias
