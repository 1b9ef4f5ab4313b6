* hs_testmode_fine: the high-side offset-mode deck at reltol 1e-6

.include ../benches/hs_testmode.sp
.option reltol=1e-6
