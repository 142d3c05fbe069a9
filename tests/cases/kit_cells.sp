* A two-cell extract in the kit's form, for tests/test_kitcells.py

.subckt PM_BUFx1_T%Y vss 3 1
c1 1 vss 0.5f $X=0.1 $Y=0.2
r1 3 1 12.5 $w=8.1e-08 $l=2.5e-09 $layer=M1
+ $X=0.17 $Y=0.2 $X2=0.17 $Y2=0.2
.ends

.subckt BUFx1_T VSS VDD A Y
*
M0 VSS A N_M0_s VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=2 $X=0.071 $Y=0.027
M1 N_M1_d N_M0_s VDD VDD pmos_rvt L=2e-08 W=8.1e-08 nfin=3 $X=0.125 $Y=0.162
x_PM_BUFx1_T%Y vss Y
+ N_M1_d PM_BUFx1_T%Y
cc_1 A Y 2.5f $X=0.1 $Y=0.2
.ends

.subckt INVx1_T A Y VDD VSS
M0 Y A VSS VSS nmos_rvt L=2e-08 W=5.4e-08 nfin=1
.ends
