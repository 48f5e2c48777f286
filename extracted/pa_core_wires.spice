* The extraction of the drawn core carries the bus capacitance itself.
.subckt pa_core_wires outp outn gp gn vss
.ends pa_core_wires
