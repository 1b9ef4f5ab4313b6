* noise_curve: input-referred noise density of errnull_channel against frequency

.include ../spice/errnull_channel.spice
.include loads.spice

* supplies, reference current and VREF
VDD vdd 0 {vdd}
VDDD vddd 0 {vdd_core}
IBIAS 0 ib 10u
VREFS vrefs 0 1.2
RVREF vrefs vref 100

* access pins held low, reset asserted: normal mode
RTCK tck 0 1k
RTDI tdi 0 1k
RTLD tld 0 1k
RRST rst_n 0 1k

* channel referred to the shunt voltage
VSENSE shunt sense_src dc 0 ac 1
RSHUNT sense_src 0 10m
RTRACEP shunt sense_p 0.5
RTRACEN 0 sense_n 0.5
Xdut vdd 0 vddd sense_p sense_n vref ib out atest tck tdi tld rst_n errnull_channel
Xadc out 0 errnull_adc
CATEST atest 0 2p

.control
noise v(out) VSENSE lin 1 1k 1k 1
setplot noise1
let en_1k_nv = inoise_spectrum*1e9
print en_1k_nv

* density against frequency for the datasheet's curve
noise v(out) VSENSE dec 10 1 10meg
* a swept noise run ends on its integrated plot, one after the densities
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum
.endc
.end
