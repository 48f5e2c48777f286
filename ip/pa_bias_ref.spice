.subckt pa_bias_ref bias_en cas_en vdd18 vddpa vbias cg2 cg4 fgate pgate cen cenb benb ngate nsense qgate qsense vss
* Each reference's loop closes through a pair of ports, ngate to nsense and
* qgate to qsense, which pa_bias joins, so that a bench can open it there.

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

* THRESHOLD REFERENCE
* Iref is the Vgs of XMN1 over XR1. The input device's flattest AM-AM sits
* near one current density at every corner, and Vth over a poly resistor
* holds Iref at 25.7 to 31.1 uA over the four corners, where a constant-gm
* loop spread it 2.8 to 1. It still follows the resistor's own corner.
XMN1 ngate nsrc vss vss sky130_fd_pr__nfet_g5v0d10v5 W=20 L=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ wide, so Vgs stays near Vth
XMN2 pgate nsense nsrc vss sky130_fd_pr__nfet_g5v0d10v5 W=16 L=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XR1 nsrc vss vss sky130_fd_pr__res_high_po w=0.35 l=30 $ Iref 29 uA at tt
XMP1 ngate pgate vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 pgate pgate vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCP pgate vddpa sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ damps the kick from the mirror drains at cas_en
XCN ngate vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ slows ngate, the XMN1 loop's high-impedance node

* reference off
XMN3 ngate benb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 pgate ben vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* START-UP
* sense stays high until the reference draws current, and XMS1 then turns off.
* Only XMS4 conducts once started, well under 1 uA.
XMS1 pgate sense start vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 start ben vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 sense nsense vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4 sense vss vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* TRANSISTOR REFERENCE
* The replica's current is set by nfet_01v8 ratios alone, so it follows the
* input device and not the resistor corner. XMA1 and XMA2 run near weak
* inversion at 4 to 1 in current and 1 to 2 in width, so asrc sits a few Ut
* above vss. XMA3 carries that drop in triode, under the gate of the diode
* stack XMA4 and XMA5. The current is then a multiple of the nfet's specific
* current. Every nfet_01v8 in the loop is made of 2/2 um fingers so that the
* ratios hold at every corner.
* Every branch of the loop, with its mirror, cascodes, follower and kick, is
* twelve times the width its current alone needs, at the same densities. The
* replica's own sigma over 30 samples is then 0.8 to 1.3% at the locked
* corners, where six times gave 1.1 to 1.9%.
XMA1 agate agate vss vss sky130_fd_pr__nfet_01v8 W=1152 L=2 nf=576 ad=167.04 as=167.62 pd=1319.04 ps=1323.62 $ fed 4 times the XMA2 current, so agate is quick
XMA2 adrn agate asrc vss sky130_fd_pr__nfet_01v8 W=2304 L=2 nf=1152 ad=334.08 as=334.66 pd=2638.08 ps=2642.66 $ twice XMA1's width at a quarter of its current
XMA3 asrc tgate vss vss sky130_fd_pr__nfet_01v8 W=96 L=2 nf=48 ad=13.92 as=14.5 pd=109.92 ps=114.5
XMA4 tgate tgate tmid vss sky130_fd_pr__nfet_01v8 W=96 L=2 nf=48 ad=13.92 as=14.5 pd=109.92 ps=114.5 $ with XMA5, half of XMA3
XMA5 tmid tgate vss vss sky130_fd_pr__nfet_01v8 W=96 L=2 nf=48 ad=13.92 as=14.5 pd=109.92 ps=114.5

* cascodes and mirror
* The nfet_01v8 drains must stay under 1.95 V, so XMK2 cascodes XMA2 from
* kgate, one 5 V Vgs above agate, at XMK1's current density. The mirror works
* under the cascodes XMQ6 to XMQ8, whose common gate qcas sits one native Vgs
* under qgate, so all three mirror drains sit at one level that follows VDDPA
* and the ratios hold at every supply. XMQ3 against XMQ1 trims the level and
* the temperature slope together, and XMP4 against XMO3 the level alone.
XMK1 kgate kgate agate vss sky130_fd_pr__nfet_g5v0d10v5 W=1536 L=1 nf=384 ad=222.72 as=223.88 pd=1647.36 ps=1655.94 $ wide, so kgate rises little over agate in the start-up surge
XMK2 qdrn kgate adrn vss sky130_fd_pr__nfet_g5v0d10v5 W=384 L=1 nf=96 ad=55.68 as=56.84 pd=411.84 ps=420.42 $ a quarter of XMK1 at a quarter of its current
XMQ1 q1src qsense vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 W=312 L=8 nf=156 ad=45.24 as=45.82 pd=357.24 ps=361.82 $ long for matching, 2 um fingers for headroom at 3.0 V
XMQ2 q2src qsense vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 W=1248 L=8 nf=624 ad=180.96 as=181.54 pd=1428.96 ps=1433.54 $ 4 XMQ1
XMQ3 q3src qsense vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 W=264 L=8 nf=132 ad=38.28 as=38.86 pd=302.28 ps=306.86 $ 11 of 13 fingers sets the level at ss
XMQ6 qdrn qcas q1src vddpa sky130_fd_pr__pfet_g5v0d10v5 W=312 L=1 nf=156 ad=45.24 as=45.82 pd=357.24 ps=361.82 $ a 2/1 um finger for each mirror finger
XMQ7 kgate qcas q2src vddpa sky130_fd_pr__pfet_g5v0d10v5 W=1248 L=1 nf=624 ad=180.96 as=181.54 pd=1428.96 ps=1433.54
XMQ8 tgate qcas q3src vddpa sky130_fd_pr__pfet_g5v0d10v5 W=264 L=1 nf=132 ad=38.28 as=38.86 pd=302.28 ps=306.86

* follower and cascode gate
* A native follower drives the mirror gates from qdrn, and its current passes
* the native diode XMH4, which sets qcas. XCD sits across the follower. Below
* the follower's bandwidth qgate carries its far plate, so qdrn integrates
* quickly and the loop recovers from a disturbance sooner. Above it qgate is
* held by the mirror gates and XCD sets the crossover as a capacitor to vss.
XMH1 vddpa qdrn qgate vss sky130_fd_pr__nfet_05v0_nvt W=192 L=1 nf=24 ad=27.84 as=30.16 pd=198.96 ps=215.54
XMH4 qgate qgate qcas vss sky130_fd_pr__nfet_05v0_nvt W=192 L=1 nf=24 ad=27.84 as=30.16 pd=198.96 ps=215.54 $ as XMH1
XMH2 qcas kgate hmid vss sky130_fd_pr__nfet_g5v0d10v5 W=96 L=1 nf=24 ad=13.92 as=15.08 pd=102.96 ps=111.54
XMH3 hmid tgate vss vss sky130_fd_pr__nfet_01v8 W=96 L=2 nf=48 ad=13.92 as=14.5 pd=109.92 ps=114.5 $ twice the XMA4 current
XCD qdrn qgate sky130_fd_pr__cap_mim_m3_1 w=59.98 l=59.98 $ 7.2 pF, phase margin 64 to 76 degrees at the locked corners

* reference off
XMA6 agate benb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMA7 tgate benb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ4 qgate ben vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQ5 qdrn ben vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up
* tsense stays high until XMS8 sees the pair conduct, and only XMS9 conducts
* once started. Meanwhile XMS5 and XMS12 take qgate and qcas down, and XMS11
* draws a bounded current from qdrn so that the follower cannot lift qgate
* back to its clamp. XMS11 is narrow so that qdrn ends the kick near its
* working level. Pulled to vss, qdrn has to recharge XCD after the release
* while the follower is off and qgate keeps falling, and the mirror then
* overshoots to several times its final current.
* The sense device's drain smid must stay ground-referenced, so XMS7 is a
* native device on agate and smid stays under agate. XMS8 is small because the
* model pumps a floating drain with channel charge as agate rises, by 1.6 V
* with 16 fingers of 2/2 um.
XMS5 qgate tsense tstart vss sky130_fd_pr__nfet_g5v0d10v5 W=18 L=1 nf=18 ad=2.61 as=2.9 pd=23.22 ps=25.8 $ with 12 um the replica took up to 218 ns to settle
XMS11 qdrn tsense tstart vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=1 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74 $ 4 um settled soonest of 3 to 6 um
XMS12 qcas tsense tstart vss sky130_fd_pr__nfet_g5v0d10v5 W=18 L=1 nf=18 ad=2.61 as=2.9 pd=23.22 ps=25.8 $ as XMS5
XMS6 tstart ben vss vss sky130_fd_pr__nfet_g5v0d10v5 W=18 L=0.5 nf=18 ad=2.61 as=2.9 pd=23.22 ps=25.8 $ as XMS5
XMS7 tsense agate smid vss sky130_fd_pr__nfet_05v0_nvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 um, so tsense falls soon after XMS8 conducts
XMS8 smid agate vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ low threshold so the kick ends early, 4 um2 of gate so the pump stays small
XMS9 tsense vss vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VBIAS REPLICA
* XMO1 copies the diode stack into XMO3, so the large replica mirror never
* loads the reference. XMP4's finger count against XMO3's sets the scale.
* The always-on replica is two of the unit's 6 um fingers beside 6 um of
* nfet_01v8_lvt, under a cascode whose gate is rcas, the vcas copy of the
* replica stack, so the replica's drain sits near the unit's midp and vbias
* is defined from bias_en on, while vcas is still 0 V.
* The lvt part sets the process slope. Its threshold falls further than the
* unit's from ss to ff, so at ff the replica reaches its current at a lower
* vbias. At 85 C and 3.0 V the units draw 0.97 times their ss current at ff,
* where an all-nfet_01v8 replica gave 1.17 times (core bench), so the fast
* corners run at the lower density their OP1dB needs and ss keeps its own.
XMO1 odrn tgate vss vss sky130_fd_pr__nfet_01v8 W=64 L=2 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86 $ twice the XMA4 current
XMO2 ogate kgate odrn vss sky130_fd_pr__nfet_g5v0d10v5 W=32 L=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XMO3 ogate ogate vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 W=64 L=4 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ L=4 for matching
XMO4 ogate ben vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4 vbias ogate vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 W=176 L=4 nf=44 ad=25.52 as=26.68 pd=188.76 ps=197.34 $ 44 fingers against XMO3's 16; with half the replica the gain dipped 1.4 dB through a mode step
XMC1 vbias rcas rmid vss sky130_fd_pr__nfet_g5v0d10v5 W=100 L=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ the unit's cascode density
XMR1 rmid vbias vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ two of the unit's 6 um fingers
XMR4 rmid vbias vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ half of XMR1, for the process slope

* MODE SCALE
* The mode sets the units' density through the cells' own cascode gates, so
* the bias ramps with cg and never ahead of it. XMC2 and its pair add the
* replica's width again as cg2 rises, and XMW2 adds 4 fingers of current once
* cg4 passes vbias by a native threshold. Low mode runs 44 mirror fingers into
* 18 um of replica, medium 44 into 36 um and high 48 into 36 um, so 1.83,
* 0.92 and 1 times high mode's density.
XMC2 vbias cg2 rmid2 vss sky130_fd_pr__nfet_g5v0d10v5 W=100 L=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48 $ as XMC1
XMR1B rmid2 vbias vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 $ as XMR1
XMR4B rmid2 vbias vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ as XMR4
XMP8 ihigh ogate vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 W=16 L=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ 4 fingers, high mode's 48 against medium's 44
XMW2 ihigh cg4 vbias vss sky130_fd_pr__nfet_05v0_nvt W=10 L=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMN4 vbias benb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VCAS REPLICA STACKS
* Follower copy and cascode replica over a knee resistor. The knee drop
* stands for the input device's drain at quiescent and puts vcas at 1.57 to
* 1.69 V over the corners.
* There are two equal stacks. The one that bias_en enables gives rcas to the
* vbias replica before cas_en. The follower's gate fgate has a stack of its
* own that waits for cas_en, because a follower gate already up with bias_en
* closes the follower loop against its off clamp and lifts vcas with the bias.
* XMR2 and XMF1 are native devices because a 5 V nfet with its source at vcas
* needs 1.3 V of Vgs with body effect, which leaves XMP5 no headroom at 3.0 V.
* L = 2 um holds XMF1's leakage in power-down under 0.5 uA at ff_hot.
XMP5 stack pgate vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 2 Iref
XMP6 rgate benb stack vddpa sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2 rgate rgate rcas vss sky130_fd_pr__nfet_05v0_nvt W=32 L=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ half of XMF1, at half its current
XMR3 rcas rcas knee vss sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ 1/20 of the unit cascode
XR2 knee vss vss sky130_fd_pr__res_high_po w=0.35 l=11 $ rcas 1.69 V at tt
XMN5 rgate benb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* follower stack
XMP5F fstack pgate vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ as XMP5
XMP6F fgate cenb fstack vddpa sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMR2F fgate fgate fcas vss sky130_fd_pr__nfet_05v0_nvt W=32 L=2 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 $ as XMR2
XMR3F fcas fcas fknee vss sky130_fd_pr__nfet_g5v0d10v5 W=20 L=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ as XMR3
XR2F fknee vss vss sky130_fd_pr__res_high_po w=0.35 l=11 $ vcas 1.69 V at tt
XCF fcas vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ stands in for XMC1's gate on rcas; vcas loop 64.1 degrees at ff_hot, 54.1 without (loop bench)
XMN5F fgate cenb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica stacks off
* While a stack is off its mirror current is dumped to vss. Left open, the
* drain would rise to VDDPA and kick pgate through the triode Cgd.
XMD1 stack ben vss vddpa sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD1F fstack cen vss vddpa sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pa_bias_ref
