* Drain and gate buses run the length of the unit row, about 300 um of wide
* metal each. The schematic of pa_core is its LVS netlist and carries no
* estimate, so pa_top adds these until the extracted core replaces them.
.subckt pa_core_wires outp outn gp gn vss
Cwop outp vss 120f
Cwon outn vss 120f
Cwgp gp vss 100f
Cwgn gn vss 100f
.ends pa_core_wires
