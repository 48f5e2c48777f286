troika_pa wake-up and mode steps with pa_seq co-simulated

.include ../ip/pa_top.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param f0 = 2.45e9
.param pavs_dbm = -20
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
* After the wake-up in high mode the bus steps 11 10 01 11 01 10 11. Every
* first bit changes 2.5 ns before a clock edge. In 10 to 01 bit 1 drops 30 ns
* after bit 0 rises, and in 01 to 10 bit 1 rises 30 ns after bit 0 drops, so
* the synchronised bus holds 11 and then 00 for two samples. A mode is held
* 375 ns when cells turn off (425 ns through 11) and 475 ns when they turn on
* (525 ns through 00). cg falls over tens of ns at ss_hot, and with 275 ns the
* 4x cells were still turning off at the start of medium mode's settled window.
Vclk clk_src 0 pulse(0 {vdd_logic} 12.5n 100p 100p 12.4n 25n)
Vrst rst 0 pwl(0 0 50n 0 50.1n {vdd_logic})
Vpd pd 0 pwl(0 {vdd_logic} 300n {vdd_logic} 300.1n 0)
Vmode0 mode0 0 pwl(0 {vdd_logic} 1185n {vdd_logic} 1185.1n 0 1560n 0 1560.1n {vdd_logic}
+ 2835n {vdd_logic} 2835.1n 0 3360n 0 3360.1n {vdd_logic})
Vmode1 mode1 0 pwl(0 {vdd_logic} 1590n {vdd_logic} 1590.1n 0 1985n 0 1985.1n {vdd_logic}
+ 2460n {vdd_logic} 2460.1n 0 2865n 0 2865.1n {vdd_logic})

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
save v(srcp) v(srcn) v(rfoutp) v(rfoutn) v(pd) v(mode0) v(mode1) v(en4)
tran 25p 3835n 0 25p
write wake.raw
.endc
.end
