.subckt pa_bias_ref bias_en cas_en vdd18 vddpa vbias fgate pgate cen cenb vss

* BIAS_EN LEVEL SHIFTER
XMBP0 bias_enb bias_en vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN0 bias_enb bias_en vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 V device, VDD18 at 1.95 V is the full nfet_01v8 rating
XMBN1 benb bias_en vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ beats XMBP2 at VDD18 1.6 V
XMBN2 ben bias_enb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBP1 ben benb vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBP2 benb ben vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice XMBP1 so a ramp favours off

* Without VDD18 both latch inputs are low. XMBK lifts benb and XMBX pulls ben
* down, so the latch falls to off, also from the on state.
XMBK benb vss vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBX ben benb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CAS_EN LEVEL SHIFTER
XMCP0 cas_enb cas_en vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN0 cas_enb cas_en vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 V device, VDD18 at 1.95 V is the full nfet_01v8 rating
XMCN1 cenb cas_en vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCN2 cen cas_enb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCP1 cen cenb vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP2 cenb cen vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCK cenb vss vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCX cen cenb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* CONSTANT-GM REFERENCE
XMN1 ngate ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 pgate ngate nsrc vss sky130_fd_pr__nfet_g5v0d10v5 W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ K = 4
XR1 nsrc vss vss sky130_fd_pr__res_high_po w=0.35 l=4.15 $ Iref 29 uA at tt
XMP1 ngate pgate vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 pgate pgate vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCP pgate vddpa sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ damps the kick from the mirror drains at cas_en

* reference off
XMN3 ngate benb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 pgate ben vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* START-UP
* sense stays high until the reference draws current, and XMS1 then turns off.
* Only XMS4 conducts once started, well under 1 uA.
XMS1 pgate sense start vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 start ben vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 sense ngate vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4 sense vss vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VBIAS REPLICA
* The replica's drain sits at vbias, well above the unit's midp, and DIBL at
* L = 0.15 um adds current, so it is drawn narrower than the 7.2 um that the
* sizing script gives for 5 Iref at the unit's 20 uA/um.
XMP4 vbias pgate vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 W=20 L=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ 5 Iref
XMR1 vbias vbias vss vss sky130_fd_pr__nfet_01v8 W=6.6 L=0.15 nf=1 ad=1.914 as=1.914 pd=13.78 ps=13.78 $ 6.6 um puts the unit at 1.0 mA a side
XMN4 vbias benb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VCAS REPLICA STACK
* Follower copy and cascode replica over a knee resistor. The resistor drop is
* a multiple of the reference overdrive and stands for the input device's
* drain at quiescent, so vcas sits near 1.5 V.
XMP5 stack pgate vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 2 Iref
XMP6 fgate cenb stack vddpa sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2 fgate fgate rcas vss sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ copy of XMF1
XMR3 rcas rcas knee vss sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 1/20 of the unit cascode at 1/20 of its current
XR2 knee vss vss sky130_fd_pr__res_high_po w=0.35 l=11.3 $ about 0.53 V at 2 Iref, vcas near 1.5 V
XMN5 fgate cenb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica stack off
* While cas_en is low the mirror currents are dumped to vss. Left open, their
* drains would rise to VDDPA and kick pgate through the triode Cgd when cas_en
* rises.
XMD1 stack cen vss vddpa sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pa_bias_ref

.subckt pa_vcas_follower fgate pgate cen cenb sense force vddpa vss
* The follower senses and drives vcas through separate ports, which pa_bias
* joins, so that the loop bench can open the loop between them.

* VCAS FOLLOWER
* Flipped follower. XMF1 runs at the replica's current, so vcas sits on rcas,
* and its drain drives the PMOS XMF2 that sources the cg charge.
XMP7 fsrc pgate vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 2 Iref, as XMR2
XMP8 fdrv cenb fsrc vddpa sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMF1 fdrv fgate sense vss sky130_fd_pr__nfet_g5v0d10v5 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMF2 force fdrv vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 W=60 L=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32 $ several mA at 1 V overdrive
XMP9 fdrv cen vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP10 tail_in pgate vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Iref
XMP11 tail cenb tail_in vddpa sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT1 tail tail vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2 force tail vss vss sky130_fd_pr__nfet_g5v0d10v5 W=32 L=1 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ 16 Iref, XMF2 idles near 0.4 mA
* The drive node's pole near 55 MHz sits below the crossover that a bare
* capacitor at vcas gives, so XCV is given a series resistor. Its zero near
* the crossover restores the phase that the light loads lack, as the enable
* switches in series with the cg bypasses do for the full load.
XRZ force cz vss sky130_fd_pr__res_high_po w=5.73 l=2.7 $ about 230 ohm, zero near 100 MHz
XCV cz vss sky130_fd_pr__cap_mim_m3_1 w=60 l=60 $ 7.2 pF, lifts the 1x-cell margin to 60 deg and holds the droop
XMN6 tail cenb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vcas off
XMD2 fsrc cen vss vddpa sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD3 tail_in cen vss vddpa sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN7 force cenb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends pa_vcas_follower

.subckt pa_bias bias_en cas_en vdd18 vddpa vbias vcas vss
xref bias_en cas_en vdd18 vddpa vbias fgate pgate cen cenb vss pa_bias_ref
xfollow fgate pgate cen cenb vcas vcas vddpa vss pa_vcas_follower
.ends pa_bias
