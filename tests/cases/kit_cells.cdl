* A schematic netlist in the kit's CDL form, for tests/test_kitcells.py

.SUBCKT BUFx1_T A VDD VSS Y
MM3 Y AN VSS VSS nmos_rvt w=162.00n l=20n nfin=6
MM1 AN A VDD VDD pmos_rvt w=54.0n l=20n nfin=2
.ENDS
