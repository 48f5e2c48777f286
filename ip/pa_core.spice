.subckt pa_core outp outn gp gn en1 en2 en4 cg2 cg4 vcas vdd18 vddpa vss

* ENABLE DRIVERS
xen1 en1 vdd18 vddpa vcas cg1 vss pa_enable
xen2 en2 vdd18 vddpa vcas cg2 vss pa_enable
xen4 en4 vdd18 vddpa vcas cg4 vss pa_enable

* UNIT ROW, 4 2 4 1 4 2 4
xu4a outp outn gp gn cg4 vss pa_unit
xu2a outp outn gp gn cg2 vss pa_unit
xu4b outp outn gp gn cg4 vss pa_unit
xu1 outp outn gp gn cg1 vss pa_unit
xu4c outp outn gp gn cg4 vss pa_unit
xu2b outp outn gp gn cg2 vss pa_unit
xu4d outp outn gp gn cg4 vss pa_unit
.ends pa_core
