* hs_rail_first: the rail live before VDD, errnull_hs_channel powered up from the rail side

.include ../spice/errnull_hs_channel.spice
.include ../benches/loads.spice

.param vref=1.2 rshunt=10m vrail={vdd}
.option rshunt=1e12 method=gear

* rail live from t = 0 at VDD's final level, above VDD + 0.3 V while VDD is low
VRAIL rail 0 pwl(0 0 1u {vrail})

* VDD regulator off until 50 us, then ramping from 0 V; it sources and never sinks, off-chip at 27 C
VREG reg 0 pwl(0 0 50u 0 150u {vdd})
DREG reg vdd regulator temp=27
.model regulator d(is=1e-12 n=0.1 rs=1)
* rest of the chip on VDD
CDEC vdd 0 1n
RCHIP vdd 0 100k

* core supply, reference current and VREF follow the regulator
VDDD vddd 0 pwl(0 0 50u 0 150u {vdd_core})
IBIAS 0 ib pwl(0 0 50u 0 150u 10u)
VREFS vrefs 0 pwl(0 0 50u 0 150u {vref})
RVREF vrefs vref 100

* tester pins low, reset held
RTCK tck 0 1k
RTDI tdi 0 1k
RTLD tld 0 1k
RRST rst_n 0 1k

* shunt at zero current, sense pins through ammeters
RSHUNT rail load {rshunt}
RLOAD load 0 1k
VAMP_P rail trace_p 0
RTRACEP trace_p sense_p 0.5
VAMP_N load trace_n 0
RTRACEN trace_n sense_n 0.5

Xdut vdd 0 vddd sense_p sense_n vref ib out atest tck tdi tld rst_n errnull_hs_channel
Xadc out 0 errnull_adc
CATEST atest 0 2p

.save v(vdd) v(out) v(rail) i(VAMP_P) i(VAMP_N) i(VREG)

.control
tran 20n 200u 0 200n

* VDD before the regulator starts, pulled up from the rail
meas tran vdd_reached max v(vdd) from=1u to=50u
meas tran vdd_held avg v(vdd) from=40u to=50u

* pin currents while VDD is low and after power-up
meas tran sense_p_peak max i(VAMP_P) from=0 to=150u
meas tran sense_n_peak max i(VAMP_N) from=0 to=150u
meas tran sense_p_low avg i(VAMP_P) from=40u to=50u
meas tran sense_n_low avg i(VAMP_N) from=40u to=50u
meas tran sense_p_on avg i(VAMP_P) from=180u to=200u
meas tran sense_n_on avg i(VAMP_N) from=180u to=200u
meas tran out_on avg v(out) from=180u to=200u
let sense_p_peak_ua = sense_p_peak*1e6
let sense_n_peak_ua = sense_n_peak*1e6
let sense_p_low_ua = sense_p_low*1e6
let sense_n_low_ua = sense_n_low*1e6
let sense_p_on_ua = sense_p_on*1e6
let sense_n_on_ua = sense_n_on*1e6
print vdd_reached vdd_held sense_p_peak_ua sense_n_peak_ua sense_p_low_ua sense_n_low_ua sense_p_on_ua sense_n_on_ua out_on
.endc
.end
