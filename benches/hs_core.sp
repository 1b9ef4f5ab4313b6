* hs_core: input offset of errnull_hs_amp on the drawn errnull_hs_core

.include ../build/errnull_hs_output.spice
.include ../build/errnull_hs_bias.spice
.include ../spice/errnull_hs_amp.spice
.include loads.spice

* inputs at the normal common mode, VDD - 0.3 V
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
op
let vos_uv = (v(inn) - v(inp))*1e6
let vout = v(out)
print vos_uv vout
.endc
.end
