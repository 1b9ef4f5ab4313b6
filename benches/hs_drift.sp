* hs_drift: input offset of errnull_hs_amp from -40 C to 125 C

.include ../spice/errnull_hs_amp.spice
.include loads.spice

* inputs at VDD minus drop, VDD - 0.3 V with the rail at VDD - 0.15 V
.param drop=0.3 vout=1.2
.param vcm={vdd - drop}
.option reltol=1e-6 vntol=1e-9

* supply and reference current
VDD vdd 0 {vdd}
IBIAS 0 ib 10u

* inputs at the network's source impedance, network and ADC on OUT
VIN cm 0 {vcm}
RIN cm inp 9.1k
Xamp vdd 0 inp inn out ib imon errnull_hs_amp
Xload out 0 errnull_adc
RNET out net 110k
VNET net 0 {vcm}

* servo holds OUT at 1.2 V
VSHIFT out shift {vout - vcm}
LSERVO shift inn 1G
CSERVO inn 0 1

.control
set wr_singlescale
set wr_vecnames
dc temp -40 125 33
let vos = v(inn) - v(inp)
wrdata drift.dat vos
.endc
.end
