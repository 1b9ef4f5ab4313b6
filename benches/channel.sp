* channel: errnull_channel amplifies a low-side shunt by 10

.include ../spice/errnull_channel.spice
.include loads.spice

.param vref=1.2 rshunt=10m
* tie every node to ground through 1 TOhm: without it the operating point at ss_cold
* converges only by ngspice's transient fallback
.option rshunt=1e12 klu

* supplies ramp up together, reference current and VREF with them
VDD vdd 0 pwl(0 0 10u {vdd})
VDDD vddd 0 pwl(0 0 10u {vdd_core})
IBIAS 0 ib pwl(0 0 10u 10u)
VREFS vrefs 0 pwl(0 0 10u {vref})
RVREF vrefs vref 100

* tester holds the access pins low, reset released at 30 us
VTCK tck_drive 0 0
RTCK tck_drive tck 1k
VTDI tdi_drive 0 0
RTDI tdi_drive tdi 1k
VTLD tld_drive 0 0
RTLD tld_drive tld 1k
VRST rst_drive 0 pwl(0 0 30u 0 30.005u {vdd_core})
RRST rst_drive rst_n 1k
CPADTCK tck 0 1p
CPADTDI tdi 0 1p
CPADTLD tld 0 1p
CPADRST rst_n 0 1p

* shunt current -10 A to +10 A in five steps, 1 us edges, 20 us each
ISHUNT 0 shunt pwl(0 -10 59u -10 60u -5 79u -5 80u 0 99u 0 100u 5 119u 5 120u 10)
RSHUNT shunt 0 {rshunt}
RTRACEP shunt sense_p 0.5
RTRACEN 0 sense_n 0.5

Xdut vdd 0 vddd sense_p sense_n vref ib out atest tck tdi tld rst_n errnull_channel
Xadc out 0 errnull_adc
CATEST atest 0 2p

* save what the measures read
.save v(shunt) v(out) v(vrefs)

.control
set wr_singlescale
set wr_vecnames
tran 10n 140u 0 100n
let vsense = v(shunt)
let out = v(out)
let vref = v(vrefs)
wrdata channel.dat out vsense vref
.endc
.end
