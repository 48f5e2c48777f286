.subckt pa_vcas_follower fgate pgate cen cenb sense force vddpa vss
* The follower senses and drives vcas through separate ports, which pa_bias
* joins, so that the loop bench can open the loop between them.

* VCAS FOLLOWER
* Flipped follower. XMF1 runs at the replica's density, so vcas sits on rcas,
* and its drain drives the PMOS XMF2 that sources the cg charge. The sense
* branch runs at 4 Iref, which keeps the drive node's pole clear of the
* crossover with every cell on.
XMP7 fsrc pgate vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 4 Iref, twice XMR2
XMP8 fdrv cenb fsrc vddpa sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF1 fdrv fgate sense vss sky130_fd_pr__nfet_05v0_nvt W=64 L=2 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9 $ native, twice XMR2 at twice its current
XMF2 force fdrv vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 W=180 L=0.5 nf=18 ad=26.1 as=29 pd=185.22 ps=205.8 $ several mA within the Vsg that vcas leaves at 3.0 V
XMP9 fdrv cen vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP10 tail_in pgate vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Iref
XMP11 tail cenb tail_in vddpa sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT1 tail tail vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2 force tail vss vss sky130_fd_pr__nfet_g5v0d10v5 W=32 L=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 16 Iref, XMF2 idles near 0.4 mA
* The drive node's pole sits below the crossover that a bare capacitor at
* vcas gives, so XCV is given a series resistor. Its zero restores the phase
* that the light loads lack, as the enable switches in series with the cg
* bypasses do for the full load.
XRZ force cz vss sky130_fd_pr__res_high_po w=5.73 l=2.7 $ about 230 ohm
XCV cz vss sky130_fd_pr__cap_mim_m3_1 w=140 l=140 $ 39 pF sets the crossover, 69.9 degrees with every cell on at tt (loop bench)
XMN6 tail cenb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VCAS OFF
XMD2 fsrc cen vss vddpa sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD3 tail_in cen vss vddpa sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN7 force cenb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends pa_vcas_follower
