* drift: input offset of errnull_amp from -40 C to 125 C

.include ../spice/errnull_amp.spice
.include loads.spice

.param vcm=0.109 vout=1.2
.option reltol=1e-6 vntol=1e-9
* tie every node to ground through 1 TOhm: without it one seed's operating point at tt
* converges only by ngspice's transient fallback, which leaves the servo far from its state
.option rshunt=1e12

* supply and reference current
VDD vdd 0 {vdd}
IBIAS 0 ib 10u

* inputs at the network's source impedance, network and ADC on OUT
VIN cm 0 {vcm}
RIN cm inp 9.1k
Xamp vdd 0 inp inn out ib imon errnull_amp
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
