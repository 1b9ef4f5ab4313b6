* hs_pins: sense-pin and VREF currents of errnull_hs_channel in normal mode

.include ../spice/errnull_hs_channel.spice
.include ../benches/loads.spice

.param vref=1.2
.option rshunt=1e12

* supplies ramp up together, reference current and VREF with them
VDD vdd 0 pwl(0 0 10u {vdd})
VDDD vddd 0 pwl(0 0 10u {vdd_core})
IBIAS 0 ib pwl(0 0 10u 10u)
VREFS vrefs 0 pwl(0 0 10u {vref})
RVREF vrefs vref 100

* tester pins low, reset held: normal mode
RTCK tck 0 1k
RTDI tdi 0 1k
RTLD tld 0 1k
RRST rst_n 0 1k

* four states, 30 us each from 10 us: rail at VDD - 0.3 V, then at VDD, shunt at -100 mV then +100 mV
VRAIL rail 0 pwl(0 0 10u {vdd - 0.3} 69u {vdd - 0.3} 70u {vdd})
VSHUNT rail load pwl(0 0 10u -0.1 39u -0.1 40u 0.1 69u 0.1 70u -0.1 99u -0.1 100u 0.1)

* sense pins through ammeters
VAMP_P rail sense_p 0
VAMP_N load sense_n 0

Xdut vdd 0 vddd sense_p sense_n vref ib out atest tck tdi tld rst_n errnull_hs_channel
Xadc out 0 errnull_adc
CATEST atest 0 2p

.save v(out) i(VAMP_P) i(VAMP_N) i(VREFS)

.control
tran 20n 130u 0 200n

* each state's 10 us before its edge; currents into the pins, and into VREF from the pin
meas tran p1 avg i(VAMP_P) from=28u to=38u
meas tran p2 avg i(VAMP_P) from=58u to=68u
meas tran p3 avg i(VAMP_P) from=88u to=98u
meas tran p4 avg i(VAMP_P) from=118u to=128u
meas tran n1 avg i(VAMP_N) from=28u to=38u
meas tran n2 avg i(VAMP_N) from=58u to=68u
meas tran n3 avg i(VAMP_N) from=88u to=98u
meas tran n4 avg i(VAMP_N) from=118u to=128u
meas tran r1 avg i(VREFS) from=28u to=38u
meas tran r2 avg i(VREFS) from=58u to=68u
meas tran r3 avg i(VREFS) from=88u to=98u
meas tran r4 avg i(VREFS) from=118u to=128u
* OUT in each state, VREF + 10 times the shunt voltage when the channel works
meas tran out1 avg v(out) from=28u to=38u
meas tran out2 avg v(out) from=58u to=68u
meas tran out3 avg v(out) from=88u to=98u
meas tran out4 avg v(out) from=118u to=128u
let sp = vector(4)
let sp[0] = p1
let sp[1] = p2
let sp[2] = p3
let sp[3] = p4
let sn = vector(4)
let sn[0] = n1
let sn[1] = n2
let sn[2] = n3
let sn[3] = n4
let sr = vector(4)
let sr[0] = r1
let sr[1] = r2
let sr[2] = r3
let sr[3] = r4
let sense_p_min_ua = 1e6*vecmin(sp)
let sense_p_max_ua = 1e6*vecmax(sp)
let sense_n_min_ua = 1e6*vecmin(sn)
let sense_n_max_ua = 1e6*vecmax(sn)
let vref_sink_min_ua = 1e6*vecmin(sr)
let vref_sink_max_ua = 1e6*vecmax(sr)
print sense_p_min_ua sense_p_max_ua sense_n_min_ua sense_n_max_ua vref_sink_min_ua vref_sink_max_ua
.endc
.end
