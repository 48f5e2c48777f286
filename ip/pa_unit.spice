.subckt pa_unit outp outn gp gn cg vss

* INPUT PAIR
XM1P midp gp vss vss sky130_fd_pr__nfet_01v8 W=54 L=0.15 nf=9 ad=8.7 as=8.7 pd=62.9 ps=62.9 $ 54 um from the gm/ID sizing at 20 uA/um (11.6 mS, fT 45 GHz); the reference runs it at 16.2 uA/um, vbias 0.79 V at tt (core and idle benches)
XM1N midn gn vss vss sky130_fd_pr__nfet_01v8 W=54 L=0.15 nf=9 ad=8.7 as=8.7 pd=62.9 ps=62.9

* CASCODES
XM2P outp cg midp vss sky130_fd_pr__nfet_g5v0d10v5 W=400 L=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18 $ above the gm/ID sizing's 348 um, so the input device keeps 0.41 V of Vds at the OP1dB step at tt (tone bench)
XM2N outn cg midn vss sky130_fd_pr__nfet_g5v0d10v5 W=400 L=0.5 nf=40 ad=58 as=60.9 pd=411.6 ps=432.18

* CASCODE GATE BYPASS
XC1 cg vss sky130_fd_pr__cap_mim_m3_1 W=32 L=32 $ 2 pF, holds cg against the second harmonic
.ends pa_unit
