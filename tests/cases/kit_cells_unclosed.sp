* A kit extract whose cell has no .ends, for tests/test_kitcells.py

.subckt BUFx1_T VSS VDD A Y
M0 VSS A Y VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2
