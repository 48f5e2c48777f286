* pa_core alone: high-mode quiescent current and 2.45 GHz transconductance of each half
.include ../ip/pa_bias_ref.spice
.include ../ip/pa_vcas_follower.spice
.include ../ip/pa_comp_bias.spice
.include ../ip/pa_bias.spice

* SUPPLIES
Vvddpa vddpa 0 {vdd}
Vvdd18 vdd18 0 {vdd_logic}

* BIAS FROM THE MACRO'S OWN REFERENCE
xbias vdd18 vdd18 vdd18 vddpa vbias cg2 cg4 vcas vcomp 0 pa_bias
XCV vbias 0 sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* GATE FEEDS, AS IN PA_MATCH_IN, WITH A DIFFERENTIAL DRIVE
Vdp drivep vbias dc 0 ac 0.5
Vdn driven vbias dc 0 ac 0.5 180
XRBP gp drivep 0 sky130_fd_pr__res_high_po w=5.73 l=2.07
XRBN gn driven 0 sky130_fd_pr__res_high_po w=5.73 l=2.07

* DRAINS HELD AT VDDPA THROUGH AMMETERS, ALL CELLS ON
Vip vddpa outp 0
Vin vddpa outn 0
xcore outp outn gp gn vdd18 vdd18 vdd18 cg2 cg4 vcas vdd18 vddpa 0 pa_core

.control
op
let ip = i(vip) * 1e3
let in = i(vin) * 1e3
let imb = 200 * abs(ip - in) / (ip + in)
echo "iq_p_ma = $&ip"
echo "iq_n_ma = $&in"
echo "iq_imbalance_pct = $&imb"
ac lin 1 2.45e9 2.45e9
let gmp = mag(i(vip)) * 1e3
let gmn = mag(i(vin)) * 1e3
let gimb = abs(db(i(vip)) - db(i(vin)))
echo "gm_p_ms = $&gmp"
echo "gm_n_ms = $&gmn"
echo "gm_imbalance_db = $&gimb"
.endc
.end
