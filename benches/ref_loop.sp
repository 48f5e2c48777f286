* troika_pa reference loop gains, transistor reference and threshold reference
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include bias_fixture.spice

* SUPPLIES
Vvddpa vddpa 0 {vdd}
Vvdd18 vdd18 0 {vdd_logic}

* LOGIC, HELD FROM T=0
Vhigh high_src 0 {vdd_logic}
xbufh high_src 0 0 vdd18 vdd18 on sky130_fd_sc_hd__buf_2

* ONE FIXTURE A LOOP
* Each fixture opens both loops and probes one. The other probe is a plain
* 0 V source, so that loop stays closed.
xtransistor on on on on on vdd18 vddpa vcas_transistor vcas_transistor nforce_transistor nsense_transistor qforce_transistor qsense_transistor bias_fixture
xthreshold on on on on on vdd18 vddpa vcas_threshold vcas_threshold nforce_threshold nsense_threshold qforce_threshold qsense_threshold bias_fixture
Vshut_transistor nsense_transistor nforce_transistor 0
Vshut_threshold qsense_threshold qforce_threshold 0

* PROBES
* The voltage is injected with sense on the plus side and the current into
* sense, which is the orientation pa/loop.py assumes.
Vprobe_transistor qsense_transistor qforce_transistor dc 0 ac 1
Iprobe_transistor 0 qsense_transistor dc 0 ac 0
Vprobe_threshold nsense_threshold nforce_threshold dc 0 ac 1
Iprobe_threshold 0 nsense_threshold dc 0 ac 0

.control
save v(qsense_transistor) v(qforce_transistor) i(vprobe_transistor) v(nsense_threshold) v(nforce_threshold) i(vprobe_threshold)
save @m.xtransistor.xref.xmc1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xtransistor.xref.xmc2.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xtransistor.xref.xmn2.msky130_fd_pr__nfet_g5v0d10v5[id]

* OPERATING POINT
op
let iref_ua = @m.xtransistor.xref.xmn2.msky130_fd_pr__nfet_g5v0d10v5[id] * 1e6
* With every cell on, the replica current is the sum of both cascodes.
let iref_replica_ua = (@m.xtransistor.xref.xmc1.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xtransistor.xref.xmc2.msky130_fd_pr__nfet_g5v0d10v5[id]) * 1e6
echo "iref_ua = $&iref_ua"
echo "iref_replica_ua = $&iref_replica_ua"

* VOLTAGE INJECTION, THEN CURRENT INJECTION
ac dec 40 1k 20g
alter vprobe_transistor acmag=0
alter vprobe_threshold acmag=0
alter iprobe_transistor acmag=1
alter iprobe_threshold acmag=1
ac dec 40 1k 20g

let vs_transistor = ac1.v(qsense_transistor)
let vf_transistor = ac1.v(qforce_transistor)
let ip_transistor = i(vprobe_transistor)
let vs_threshold = ac1.v(nsense_threshold)
let vf_threshold = ac1.v(nforce_threshold)
let ip_threshold = i(vprobe_threshold)
write ref_loop.raw vs_transistor vf_transistor ip_transistor vs_threshold vf_threshold ip_threshold
.endc
.end
