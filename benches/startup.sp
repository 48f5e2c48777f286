* troika_pa bias start-up, vcas charge and all-cell switch-on
.include ../ip/pa_top.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
* The slow-ramp case has a VDDPA source of its own, so both cases share one run.
Vvddpa vddpa 0 {vdd}
Vvdd18 vdd18 0 {vdd_logic}
Vvddpa_slow vddpa_slow 0 pwl(0 0 100n 0 10.1u {vdd})

* SEQUENCER TIMING, ALL CELLS AT ONCE
Vbias_a bias_a 0 pwl(0 0 200n 0 200.1n {vdd_logic})
Vcas_a cas_a 0 pwl(0 0 500n 0 500.1n {vdd_logic})
Vcell_a cell_a 0 pwl(0 0 650n 0 650.1n {vdd_logic})
xbufba bias_a 0 0 vdd18 vdd18 bias_en sky130_fd_sc_hd__buf_2
xbufca cas_a 0 0 vdd18 vdd18 cas_en sky130_fd_sc_hd__buf_2
xbufea cell_a 0 0 vdd18 vdd18 cell_en sky130_fd_sc_hd__buf_2

* SLOW VDDPA RAMP, THEN BIAS AND VCAS, CELLS OFF
Vbias_b bias_b 0 pwl(0 0 11u 0 11.0001u {vdd_logic})
Vcas_b cas_b 0 pwl(0 0 11.3u 0 11.3001u {vdd_logic})
Vlow low_src 0 0
xbufbb bias_b 0 0 vdd18 vdd18 bias_en_slow sky130_fd_sc_hd__buf_2
xbufcb cas_b 0 0 vdd18 vdd18 cas_en_slow sky130_fd_sc_hd__buf_2
xbuflb low_src 0 0 vdd18 vdd18 off sky130_fd_sc_hd__buf_2

* DEVICES UNDER TEST, RF PORTS TERMINATED
Rsp srcp rfinp 50
Rsn srcn rfinn 50
Vsp srcp 0 0
Vsn srcn 0 0
xdut rfinp rfinn rfoutp rfoutn bias_en cas_en cell_en cell_en cell_en vdd18 vddpa 0 pa_top
Rlp rfoutp 0 50
Rln rfoutn 0 50

Rsp_slow rfinp_slow 0 50
Rsn_slow rfinn_slow 0 50
xslow rfinp_slow rfinn_slow rfoutp_slow rfoutn_slow bias_en_slow cas_en_slow off off off vdd18 vddpa_slow 0 pa_top
Rlp_slow rfoutp_slow 0 50
Rln_slow rfoutn_slow 0 50

.control
save v(bias_en) v(cas_en) v(cell_en) v(xdut.vcas) v(bias_en_slow) v(cas_en_slow) v(xslow.vcas)
save @m.xdut.xbias.xref.xmn2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xslow.xbias.xref.xmn2.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xbias.xref.xmc1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xslow.xbias.xref.xmc1.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xbias.xref.xmc2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xslow.xbias.xref.xmc2.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 0.2n 12.5u 0 2n

* Reference current is the drain current of XMN2, the branch through the
* resistor, and the replica current that of its cascodes XMC1 and XMC2.
let iref = @m.xdut.xbias.xref.xmn2.msky130_fd_pr__nfet_g5v0d10v5[id]
let iref_slow = @m.xslow.xbias.xref.xmn2.msky130_fd_pr__nfet_g5v0d10v5[id]
let ireplica = @m.xdut.xbias.xref.xmc1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xbias.xref.xmc2.msky130_fd_pr__nfet_g5v0d10v5[id]
let ireplica_slow = @m.xslow.xbias.xref.xmc1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xslow.xbias.xref.xmc2.msky130_fd_pr__nfet_g5v0d10v5[id]
settype current ireplica ireplica_slow
let vcas = v(xdut.vcas)
let vcas_slow = v(xslow.vcas)
write startup.raw bias_en cas_en cell_en vcas iref ireplica bias_en_slow cas_en_slow vcas_slow iref_slow ireplica_slow
.endc
.end
