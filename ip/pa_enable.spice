.subckt pa_enable en vdd18 vddpa vcas cg vss

* INPUT INVERTER
XMP0 enb en vdd18 vdd18 sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 V device, never sees VDDPA
XMN0 enb en vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 V device, VDD18 at 1.95 V is the full nfet_01v8 rating

* LEVEL SHIFTER
XMN1 outb en vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ beats XMP2 at VDD18 1.6 V
XMN2 out enb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1 out outb vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 outb out vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice XMP1 so a ramp favours off

* With VDD18 absent both inputs are low. XMK then lifts outb and XMX pulls out
* down, so the latch always falls to off, also from the on state after a
* VDD18 brown-out. XMK carries a few tens of nA while the cell is on.
XMK outb vss vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMX out outb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SWITCH DRIVERS
XMP3 onb out vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3 onb out vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP4 on onb vddpa vddpa sky130_fd_pr__pfet_g5v0d10v5 W=0.42 L=18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cg follows this 60 to 95 ns ramp, so seven units draw under 1 mA from vcas
XMN4 on onb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CASCODE GATE SWITCHES
XMS1 vcas on cg vss sky130_fd_pr__nfet_g5v0d10v5 W=40 L=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ source follower while on ramps, so cg current scales with its load
XMS2 cg onb vss vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ narrow, so cg falls over about 15 ns and the replica loop keeps up
.ends pa_enable
