* hs_channel_vdd_first: errnull_hs_channel with VDD up 20 us before VDDD

.include ../spice/errnull_hs_channel.spice
.include ../benches/loads.spice

.param vref=1.2 rshunt=10m
* tie every node to ground through 1 TOhm: without it the operating point at ss_cold
* converges only by ngspice's transient fallback
.option rshunt=1e12

* VDD, rail, reference current and VREF ramp first, VDDD from 20 us to 30 us
VDD vdd 0 pwl(0 0 10u {vdd})
VDDD vddd 0 pwl(0 0 20u 0 30u {vdd_core})
IBIAS 0 ib pwl(0 0 10u 10u)
VREFS vrefs 0 pwl(0 0 10u {vref})
RVREF vrefs vref 100

* tester holds the access pins low, reset released at 40 us
VTCK tck_drive 0 0
RTCK tck_drive tck 1k
VTDI tdi_drive 0 0
RTDI tdi_drive tdi 1k
VTLD tld_drive 0 0
RTLD tld_drive tld 1k
VRST rst_drive 0 pwl(0 0 40u 0 40.005u {vdd_core})
RRST rst_drive rst_n 1k
CPADTCK tck 0 1p
CPADTDI tdi 0 1p
CPADTLD tld 0 1p
CPADRST rst_n 0 1p

* rail ramps with VDD at VDD - 0.3 V, moves to VDD during the edge from +10 A back to -10 A
* at 139 us, so no plateau of the shunt voltage holds a rail change
VRAIL rail 0 pwl(0 0 10u {vdd - 0.3} 139u {vdd - 0.3} 140u {vdd})

* load current -10 A to +10 A in five steps at each rail level, 1 us edges, 20 us each
ILOAD load 0 pwl(0 -10 59u -10 60u -5 79u -5 80u 0 99u 0 100u 5 119u 5 120u 10
+ 139u 10 140u -10 159u -10 160u -5 179u -5 180u 0 199u 0 200u 5 219u 5 220u 10)
RSHUNT rail load {rshunt}
RTRACEP rail sense_p 0.5
RTRACEN load sense_n 0.5

Xdut vdd 0 vddd sense_p sense_n vref ib out atest tck tdi tld rst_n errnull_hs_channel
Xadc out 0 errnull_adc
CATEST atest 0 2p

* save what the measures read
.save v(rail) v(load) v(out) v(vrefs) v(vdd) v(xdut.off) v(xdut.short) v(xdut.atst) v(xdut.bias)
+ v(xdut.off_b) v(xdut.short_b) v(xdut.atst_b) v(xdut.bias_b)

.control
set wr_singlescale
set wr_vecnames
tran 10n 240u 0 100n
let vsense = v(rail) - v(load)
let out = v(out)
let vref = v(vrefs)
wrdata channel.dat out vsense vref
* mode controls after VDD is up: every EN low and every EN_B at VDD selects normal mode
meas tran off_high max v(xdut.off) from=10u to=240u
meas tran short_high max v(xdut.short) from=10u to=240u
meas tran atst_high max v(xdut.atst) from=10u to=240u
meas tran bias_high max v(xdut.bias) from=10u to=240u
meas tran off_b_low min v(xdut.off_b) from=10u to=240u
meas tran short_b_low min v(xdut.short_b) from=10u to=240u
meas tran atst_b_low min v(xdut.atst_b) from=10u to=240u
meas tran bias_b_low min v(xdut.bias_b) from=10u to=240u
meas tran vdd_settled avg v(vdd) from=10u to=240u
let en_max_v = off_high
let en_max_v = short_high gt en_max_v ? short_high : en_max_v
let en_max_v = atst_high gt en_max_v ? atst_high : en_max_v
let en_max_v = bias_high gt en_max_v ? bias_high : en_max_v
let en_b_min_v = off_b_low
let en_b_min_v = short_b_low lt en_b_min_v ? short_b_low : en_b_min_v
let en_b_min_v = atst_b_low lt en_b_min_v ? atst_b_low : en_b_min_v
let en_b_min_v = bias_b_low lt en_b_min_v ? bias_b_low : en_b_min_v
let en_b_drop_v = vdd_settled - en_b_min_v
print en_max_v en_b_drop_v
.endc
.end
