troika_pa device stress through a sequenced wake-up and power-down at full drive

.include ../ip/pa_top.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param f0 = 2.45e9
.param pavs_dbm = 8
.param vsrc = {sqrt(8 * 100 * 1e-3 * pwr(10, pavs_dbm / 10))}

* SUPPLIES
Vvddpa vddpa 0 {vdd}
Vvdd18 vdd18 0 {vdd_logic}

* RF SOURCE AND LOAD
Vsrcp srcp 0 sin(0 {vsrc / 2} {f0})
Vsrcn srcn 0 sin(0 {-vsrc / 2} {f0})
Rsrcp srcp rfinp 50
Rsrcn srcn rfinn 50
Rloadp rfoutp 0 50
Rloadn rfoutn 0 50

* SEQUENCER STIMULUS
* High mode throughout. pd falls at 100 ns and rises again at 850 ns, so the
* run holds the whole wake-up and the power-down order at full drive.
Vclk clk_src 0 pulse(0 {vdd_logic} 12.5n 100p 100p 12.4n 25n)
Vrst rst 0 pwl(0 0 50n 0 50.1n {vdd_logic})
Vpd pd 0 pwl(0 {vdd_logic} 100n {vdd_logic} 100.1n 0 850n 0 850.1n {vdd_logic})
Vmode0 mode0 0 {vdd_logic}
Vmode1 mode1 0 {vdd_logic}

* SEQUENCER INPUT BUFFERS
xclkbuf clk_src 0 0 vdd18 vdd18 clk sky130_fd_sc_hd__buf_2
xrstbuf rst 0 0 vdd18 vdd18 rst_b sky130_fd_sc_hd__buf_2
xpdbuf pd 0 0 vdd18 vdd18 pd_b sky130_fd_sc_hd__buf_2
xmode0buf mode0 0 0 vdd18 vdd18 mode0_b sky130_fd_sc_hd__buf_2
xmode1buf mode1 0 0 vdd18 vdd18 mode1_b sky130_fd_sc_hd__buf_2

* SEQUENCER
* d_cosim maps the first node of a list to the most significant bit.
aadc [mode1_b mode0_b pd_b rst_b clk] [mode1_d mode0_d pd_d rst_d clk_d] to_logic
.model to_logic adc_bridge in_low={vdd_logic / 2} in_high={vdd_logic / 2} rise_delay=10p fall_delay=10p
aseq [mode1_d mode0_d pd_d rst_d clk_d] [ready_d en4_d en2_d en1_d cas_en_d bias_en_d] pa_seq
.model pa_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pa_seq_cosim.vvp"] delay=300p
adac [bias_en_d cas_en_d en1_d en2_d en4_d ready_d] [bias_en_q cas_en_q en1_q en2_q en4_q ready] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd_logic} out_undef={vdd_logic / 2} t_rise=100p t_fall=100p

* LOGIC TO THE MACRO
xbufb bias_en_q 0 0 vdd18 vdd18 bias_en sky130_fd_sc_hd__buf_2
xbufc cas_en_q 0 0 vdd18 vdd18 cas_en sky130_fd_sc_hd__buf_2
xbuf1 en1_q 0 0 vdd18 vdd18 en1 sky130_fd_sc_hd__buf_2
xbuf2 en2_q 0 0 vdd18 vdd18 en2 sky130_fd_sc_hd__buf_2
xbuf4 en4_q 0 0 vdd18 vdd18 en4 sky130_fd_sc_hd__buf_2

xdut rfinp rfinn rfoutp rfoutn bias_en cas_en en1 en2 en4 vdd18 vddpa 0 pa_top

.control
* Only the nodes of the thin devices and the MIMs are kept, because the post
* script rates those alone and the whole node set makes a file of hundreds of MB.
* xu4a.midp is the schematic's name for a cascode source node and xu4a_midp the
* flat name that Magic's extraction gives the same net, so both are saved.
save v(rfinn) v(rfinp) v(rfoutn) v(rfoutp) v(vddpa) v(xdut.gn) v(xdut.gp) v(xdut.outn) v(xdut.outp)
+ v(xdut.vbias) v(xdut.vcas) v(xdut.xbias.pgate) v(xdut.xbias.ngate) v(xdut.xbias.xref.rmid) v(xdut.xbias.xref.rmid2)
+ v(xdut.xbias.xref.agate) v(xdut.xbias.xref.adrn) v(xdut.xbias.xref.asrc) v(xdut.xbias.xref.tgate)
+ v(xdut.xbias.xref.tmid) v(xdut.xbias.xref.hmid) v(xdut.xbias.xref.odrn) v(xdut.xbias.xref.smid)
+ v(xdut.xbias.xref.qdrn) v(xdut.xbias.qgate) v(xdut.xbias.xref.fcas)
+ v(xdut.xcore.cg1) v(xdut.cg2) v(xdut.cg4) v(xdut.xin.an) v(xdut.xin.ap) v(xdut.xout.mn) v(xdut.xout.mp)
+ v(xdut.xbias.xfollow.cz) v(xdut.vcomp) v(xdut.xbias.xcomp.stack)
+ v(xdut.xcore.xu1.midn) v(xdut.xcore.xu1.midp) v(xdut.xcore.xu2a.midn) v(xdut.xcore.xu2a.midp)
+ v(xdut.xcore.xu2b.midn) v(xdut.xcore.xu2b.midp) v(xdut.xcore.xu4a.midn) v(xdut.xcore.xu4a.midp)
+ v(xdut.xcore.xu4b.midn) v(xdut.xcore.xu4b.midp) v(xdut.xcore.xu4c.midn) v(xdut.xcore.xu4c.midp)
+ v(xdut.xcore.xu4d.midn) v(xdut.xcore.xu4d.midp)
+ v(xdut.xcore.xu4a_midp) v(xdut.xcore.xu4a_midn) v(xdut.xcore.xu2a_midp) v(xdut.xcore.xu2a_midn) v(xdut.xcore.xu4b_midp) v(xdut.xcore.xu4b_midn) v(xdut.xcore.xu1_midp) v(xdut.xcore.xu1_midn) v(xdut.xcore.xu4c_midp) v(xdut.xcore.xu4c_midn) v(xdut.xcore.xu2b_midp) v(xdut.xcore.xu2b_midn) v(xdut.xcore.xu4d_midp) v(xdut.xcore.xu4d_midn)
tran 25p 1000n 0 25p
write stress_wake.raw
.endc
.end
