* troika_pa high-mode stepped-drive tone at 2.45 GHz
.include ../ip/pa_top.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param f0 = 2.45e9
.param periods = 10
.param step = {periods / f0}
.param steps = 15
.param first_dbm = -20
.param step_db = 2

* SUPPLIES
Vvddpa vddpa 0 {vdd}
Vvdd18 vdd18 0 {vdd_logic}

* LOGIC, HELD FROM T=0
Vhigh high_src 0 {vdd_logic}
xbufh high_src 0 0 vdd18 vdd18 on sky130_fd_sc_hd__buf_2

* STEPPED SOURCE
* Each step holds whole periods, so the amplitude changes at a zero crossing.
Bsp srcp 0 V = 0.5 * sqrt(0.8 * pow(10, (first_dbm + step_db * min(floor(time / step), steps - 1)) / 10)) * sin(2 * pi * f0 * time)
Bsn srcn 0 V = -0.5 * sqrt(0.8 * pow(10, (first_dbm + step_db * min(floor(time / step), steps - 1)) / 10)) * sin(2 * pi * f0 * time)
Rsp srcp rfinp 50
Rsn srcn rfinn 50

* DEVICE AND LOAD
xdut rfinp rfinn rfoutp rfoutn on on on on on vdd18 vddpa 0 pa_top
Rlp rfoutp 0 50
Rln rfoutn 0 50

.control
* xu4a.midp is the schematic's name for a cascode source node and xu4a_midp the
* flat name that Magic's extraction gives the same net, so both are saved.
save v(srcp) v(srcn) v(rfinp) v(rfinn) v(rfoutp) v(rfoutn) v(vddpa) v(vdd18) i(vvddpa) i(vvdd18) v(xdut.gp) v(xdut.gn)
+ v(xdut.xcore.xu4a.midp) v(xdut.xcore.xu4a.midn) v(xdut.xcore.xu2a.midp) v(xdut.xcore.xu2a.midn)
+ v(xdut.xcore.xu4b.midp) v(xdut.xcore.xu4b.midn) v(xdut.xcore.xu1.midp) v(xdut.xcore.xu1.midn)
+ v(xdut.xcore.xu4c.midp) v(xdut.xcore.xu4c.midn) v(xdut.xcore.xu2b.midp) v(xdut.xcore.xu2b.midn)
+ v(xdut.xcore.xu4d.midp) v(xdut.xcore.xu4d.midn)
+ v(xdut.xcore.xu4a_midp) v(xdut.xcore.xu4a_midn) v(xdut.xcore.xu2a_midp) v(xdut.xcore.xu2a_midn) v(xdut.xcore.xu4b_midp) v(xdut.xcore.xu4b_midn) v(xdut.xcore.xu1_midp) v(xdut.xcore.xu1_midn) v(xdut.xcore.xu4c_midp) v(xdut.xcore.xu4c_midn) v(xdut.xcore.xu2b_midp) v(xdut.xcore.xu2b_midn) v(xdut.xcore.xu4d_midp) v(xdut.xcore.xu4d_midn)
tran 25p 61.2245n 0 25p
write tone.raw
.endc
.end
