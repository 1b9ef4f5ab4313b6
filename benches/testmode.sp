* testmode: offset, CMRR and bias modes loaded through the serial port

.include ../spice/errnull_channel.spice
.include loads.spice

.param vref=1.2 vforce=0.109
* trtol 7 and every node tied to ground through 1 TOhm: with trtol 20 alone the runs at
* sf and at ss with bcs passives, both at -40 C, stop at a TCK edge with 'timestep too small'
.option reltol=1e-5 vntol=1e-9 trtol=7 rshunt=1e12

* supplies ramp up together, reference current and VREF with them
VDD vdd 0 pwl(0 0 10u {vdd})
VDDD vddd 0 pwl(0 0 10u {vdd_core})
IBIAS 0 ib pwl(0 0 10u 10u)
VREFS vrefs 0 pwl(0 0 10u {vref})
RVREF vrefs vref 100

* tester logic drivers, 1 kOhm and 5 ns edges into 1 pF pads; reset released at 15 us
* frames at 1 MHz: offset 10010101 from 20 us, CMRR 10010110 from 48 us, bias 10010111 from 70 us
Vtck tck_drive 0 pwl(0u 0 20.5u 0 20.505u {vdd_core} 21u {vdd_core} 21.005u 0 21.5u 0 21.505u {vdd_core} 22u
+ {vdd_core} 22.005u 0 22.5u 0 22.505u {vdd_core} 23u {vdd_core} 23.005u 0 23.5u 0 23.505u {vdd_core} 24u
+ {vdd_core} 24.005u 0 24.5u 0 24.505u {vdd_core} 25u {vdd_core} 25.005u 0 25.5u 0 25.505u {vdd_core} 26u
+ {vdd_core} 26.005u 0 26.5u 0 26.505u {vdd_core} 27u {vdd_core} 27.005u 0 27.5u 0 27.505u {vdd_core} 28u
+ {vdd_core} 28.005u 0 28.5u 0 28.505u {vdd_core} 29u {vdd_core} 29.005u 0 48.5u 0 48.505u {vdd_core} 49u
+ {vdd_core} 49.005u 0 49.5u 0 49.505u {vdd_core} 50u {vdd_core} 50.005u 0 50.5u 0 50.505u {vdd_core} 51u
+ {vdd_core} 51.005u 0 51.5u 0 51.505u {vdd_core} 52u {vdd_core} 52.005u 0 52.5u 0 52.505u {vdd_core} 53u
+ {vdd_core} 53.005u 0 53.5u 0 53.505u {vdd_core} 54u {vdd_core} 54.005u 0 54.5u 0 54.505u {vdd_core} 55u
+ {vdd_core} 55.005u 0 55.5u 0 55.505u {vdd_core} 56u {vdd_core} 56.005u 0 56.5u 0 56.505u {vdd_core} 57u
+ {vdd_core} 57.005u 0 70.5u 0 70.505u {vdd_core} 71u {vdd_core} 71.005u 0 71.5u 0 71.505u {vdd_core} 72u
+ {vdd_core} 72.005u 0 72.5u 0 72.505u {vdd_core} 73u {vdd_core} 73.005u 0 73.5u 0 73.505u {vdd_core} 74u
+ {vdd_core} 74.005u 0 74.5u 0 74.505u {vdd_core} 75u {vdd_core} 75.005u 0 75.5u 0 75.505u {vdd_core} 76u
+ {vdd_core} 76.005u 0 76.5u 0 76.505u {vdd_core} 77u {vdd_core} 77.005u 0 77.5u 0 77.505u {vdd_core} 78u
+ {vdd_core} 78.005u 0 78.5u 0 78.505u {vdd_core} 79u {vdd_core} 79.005u 0)
Vtdi tdi_drive 0 pwl(0u 0 20u 0 20.005u {vdd_core} 21u {vdd_core} 21.005u 0 23u 0 23.005u {vdd_core} 24u
+ {vdd_core} 24.005u 0 25u 0 25.005u {vdd_core} 26u {vdd_core} 26.005u 0 27u 0 27.005u {vdd_core} 28u {vdd_core}
+ 28.005u 0 48u 0 48.005u {vdd_core} 49u {vdd_core} 49.005u 0 51u 0 51.005u {vdd_core} 52u {vdd_core} 52.005u 0
+ 53u 0 53.005u {vdd_core} 55u {vdd_core} 55.005u 0 70u 0 70.005u {vdd_core} 71u {vdd_core} 71.005u 0 73u 0
+ 73.005u {vdd_core} 74u {vdd_core} 74.005u 0 75u 0 75.005u {vdd_core} 78u {vdd_core} 78.005u 0)
Vtld tld_drive 0 pwl(0u 0 28u 0 28.005u {vdd_core} 29u {vdd_core} 29.005u 0 56u 0 56.005u {vdd_core} 57u
+ {vdd_core} 57.005u 0 78u 0 78.005u {vdd_core} 79u {vdd_core} 79.005u 0)
Vrst rst_drive 0 pwl(0 0 15u 0 15.005u {vdd_core})
RTCK tck_drive tck 1k
RTDI tdi_drive tdi 1k
RTLD tld_drive tld 1k
RRST rst_drive rst_n 1k
CPADTCK tck 0 1p
CPADTDI tdi 0 1p
CPADTLD tld 0 1p
CPADRST rst_n 0 1p

* force SENSE_P at VREF/11 through 50 Ohm and the bond
VFORCE force 0 pwl(0 0 10u {vforce})
RFORCE force bond_p 50
RBONDP bond_p sense_p 0.5
CPADP sense_p 0 1p

* 1 GOhm meters with 50 pF of cable on SENSE_N and ATEST
RBONDN sense_n meter_n 0.5
CPADN sense_n 0 1p
RMETERN meter_n 0 1G
CMETERN meter_n 0 50p
RBONDA atest meter_a 0.5
CPADA atest 0 1p
RMETERA meter_a 0 1G
CMETERA meter_a 0 50p

* CMRR mode: a relay puts SENSE_N on the force too at 58 us, so no network current crosses the short
VRELAYN relay_n 0 pwl(0 0 58u 0 58.01u 1)
SRELAYN meter_n force_n relay_n 0 tester_relay
RFORCEN force_n force 50

* bias mode: a relay puts ATEST on a 1.0 V force at 80 us, VAMMETER reads the monitor current
VRELAY relay 0 pwl(0 0 80u 0 80.01u 1)
SRELAY meter_a hold_a relay 0 tester_relay
.model tester_relay sw(vt=0.5 vh=0.1 ron=1 roff=1e12)
VAMMETER hold_a hold_b 0
VHOLD hold_b 0 1.0

Xdut vdd 0 vddd sense_p sense_n vref ib out atest tck tdi tld rst_n errnull_channel
Xadc out 0 errnull_adc

* save what the measures read
.save v(meter_a) v(meter_n) v(xdut.inn) v(xdut.inp) v(out) v(vref) i(VAMMETER)

.control
tran 10n 92u 0 100n

* offset mode: pad reading against the amplifier's own pins, same instance and time
let pad = v(meter_a) - v(meter_n)
let amp = v(xdut.inn) - v(xdut.inp)
meas tran pad_reading avg pad from=40u to=47u
meas tran amp_reading avg amp from=40u to=47u
meas tran out_offset_mode avg v(out) from=40u to=47u
let pad_vos_uv = pad_reading*1e6
let amp_vos_uv = amp_reading*1e6
let pad_error_uv = abs(pad_reading - amp_reading)*1e6

* CMRR mode: ATEST shows OUT, which sits at VREF with the sense pins shorted
meas tran atest_cmrr_mode avg v(meter_a) from=64u to=69u
meas tran vref_cmrr_mode avg v(vref) from=64u to=69u
let cmrr_mode_error_mv = abs(atest_cmrr_mode - vref_cmrr_mode)*1e3

* bias mode: the monitor current into the tester's 1.0 V
meas tran imon avg i(VAMMETER) from=87u to=92u
let imon_ua = imon*1e6

print pad_vos_uv amp_vos_uv pad_error_uv cmrr_mode_error_mv imon_ua
.endc
.end
