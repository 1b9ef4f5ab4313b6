* hs_supply: quiescent current of errnull_hs_channel in normal mode

.include ../spice/errnull_hs_channel.spice
.include loads.spice

.param vref=1.2

* supplies ramp up together, reference current and VREF with them
VDD vdd 0 pwl(0 0 10u {vdd})
VDDD vddd 0 pwl(0 0 10u {vdd_core})
IBIAS 0 ib pwl(0 0 10u 10u)
VREFS vrefs 0 pwl(0 0 10u {vref})
RVREF vrefs vref 100

* tester holds the access pins low, reset released at 20 us
VTCK tck_drive 0 0
RTCK tck_drive tck 1k
VTDI tdi_drive 0 0
RTDI tdi_drive tdi 1k
VTLD tld_drive 0 0
RTLD tld_drive tld 1k
VRST rst_drive 0 pwl(0 0 20u 0 20.005u {vdd_core})
RRST rst_drive rst_n 1k
CPADTCK tck 0 1p
CPADTDI tdi 0 1p
CPADTLD tld 0 1p
CPADRST rst_n 0 1p

* rail ramps with VDD to the middle of its range, shunt at zero current
VRAIL rail 0 pwl(0 0 10u {vdd - 0.15})
RSHUNT rail load 10m
RTRACEP rail sense_p 0.5
RTRACEN load sense_n 0.5

Xdut vdd 0 vddd sense_p sense_n vref ib out atest tck tdi tld rst_n errnull_hs_channel
Xadc out 0 errnull_adc
CATEST atest 0 2p

* save what the measures read
.save i(VDD) i(VDDD) i(VRAIL) v(out)

.control
tran 10n 60u 0 100n
meas tran ivdd avg i(VDD) from=40u to=60u
meas tran ivddd avg i(VDDD) from=40u to=60u
meas tran irail avg i(VRAIL) from=40u to=60u
meas tran vout avg v(out) from=40u to=60u
let iq_ua = -(ivdd + ivddd)*1e6
let vdd_ua = -ivdd*1e6
let vddd_ua = -ivddd*1e6
* the sense pins feed the network from the rail, a current of the rail's own
let rail_ua = -irail*1e6
print iq_ua vdd_ua vddd_ua rail_ua vout
.endc
.end
