* troika_pa vcas follower loop gain with one cell, every cell and no cell on
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include bias_fixture.spice

* SUPPLIES
Vvddpa vddpa 0 {vdd}
Vvdd18 vdd18 0 {vdd_logic}

* LOGIC, HELD FROM T=0
Vhigh high_src 0 {vdd_logic}
Vlow low_src 0 0
xbufh high_src 0 0 vdd18 vdd18 on sky130_fd_sc_hd__buf_2
xbufl low_src 0 0 vdd18 vdd18 off sky130_fd_sc_hd__buf_2

* LOAD CASES
* The follower's loop is opened between sense and force, the references' stay closed.
xone on on on off off vdd18 vddpa sense_one force_one ngate_one ngate_one qgate_one qgate_one bias_fixture
xall on on on on on vdd18 vddpa sense_all force_all ngate_all ngate_all qgate_all qgate_all bias_fixture
xnone on on off off off vdd18 vddpa sense_none force_none ngate_none ngate_none qgate_none qgate_none bias_fixture

* PROBES
* The voltage is injected with sense on the plus side and the current into
* sense, which is the orientation pa/loop.py assumes.
Vprobe_one sense_one force_one dc 0 ac 1
Iprobe_one 0 sense_one dc 0 ac 0
Vprobe_all sense_all force_all dc 0 ac 1
Iprobe_all 0 sense_all dc 0 ac 0
Vprobe_none sense_none force_none dc 0 ac 1
Iprobe_none 0 sense_none dc 0 ac 0

.control
save v(sense_one) v(force_one) i(vprobe_one) v(sense_all) v(force_all) i(vprobe_all)
save v(sense_none) v(force_none) i(vprobe_none)

* OPERATING POINT
op
let vcas_one = v(force_one)
let vcas_all = v(force_all)
let vcas_none = v(force_none)
echo "vcas_one_v = $&vcas_one"
echo "vcas_all_v = $&vcas_all"
echo "vcas_none_v = $&vcas_none"

* VOLTAGE INJECTION, THEN CURRENT INJECTION
ac dec 40 1k 20g
alter vprobe_one acmag=0
alter vprobe_all acmag=0
alter vprobe_none acmag=0
alter iprobe_one acmag=1
alter iprobe_all acmag=1
alter iprobe_none acmag=1
ac dec 40 1k 20g

let vs_one = ac1.v(sense_one)
let vf_one = ac1.v(force_one)
let ip_one = i(vprobe_one)
let vs_all = ac1.v(sense_all)
let vf_all = ac1.v(force_all)
let ip_all = i(vprobe_all)
let vs_none = ac1.v(sense_none)
let vf_none = ac1.v(force_none)
let ip_none = i(vprobe_none)
write loop.raw vs_one vf_one ip_one vs_all vf_all ip_all vs_none vf_none ip_none
.endc
.end
