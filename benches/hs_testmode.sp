* hs_testmode: offset, CMRR and bias modes of errnull_hs_channel loaded through the serial port

.include ../spice/errnull_hs_channel.spice
.include loads.spice

* force levels near VDD
.param vref=1.2 vforce={vdd - (vdd + 0.3)/11} vforce_low={vdd - 0.5} vforce_high={vdd - 0.15}
.param rail_low={vdd - 0.3} rail_high={vdd}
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
* frames at 1 MHz: offset 10010101 from 20 us, CMRR 10010110 from 75 us, bias 10010111 from 109 us
Vtck tck_drive 0 pwl(0u 0 20.5u 0 20.505u {vdd_core} 21u {vdd_core} 21.005u 0 21.5u 0 21.505u {vdd_core} 22u
+ {vdd_core} 22.005u 0 22.5u 0 22.505u {vdd_core} 23u {vdd_core} 23.005u 0 23.5u 0 23.505u {vdd_core} 24u
+ {vdd_core} 24.005u 0 24.5u 0 24.505u {vdd_core} 25u {vdd_core} 25.005u 0 25.5u 0 25.505u {vdd_core} 26u
+ {vdd_core} 26.005u 0 26.5u 0 26.505u {vdd_core} 27u {vdd_core} 27.005u 0 27.5u 0 27.505u {vdd_core} 28u
+ {vdd_core} 28.005u 0 28.5u 0 28.505u {vdd_core} 29u {vdd_core} 29.005u 0 75.5u 0 75.505u {vdd_core} 76u
+ {vdd_core} 76.005u 0 76.5u 0 76.505u {vdd_core} 77u {vdd_core} 77.005u 0 77.5u 0 77.505u {vdd_core} 78u
+ {vdd_core} 78.005u 0 78.5u 0 78.505u {vdd_core} 79u {vdd_core} 79.005u 0 79.5u 0 79.505u {vdd_core} 80u
+ {vdd_core} 80.005u 0 80.5u 0 80.505u {vdd_core} 81u {vdd_core} 81.005u 0 81.5u 0 81.505u {vdd_core} 82u
+ {vdd_core} 82.005u 0 82.5u 0 82.505u {vdd_core} 83u {vdd_core} 83.005u 0 83.5u 0 83.505u {vdd_core} 84u
+ {vdd_core} 84.005u 0 109.5u 0 109.505u {vdd_core} 110u {vdd_core} 110.005u 0 110.5u 0 110.505u {vdd_core} 111u
+ {vdd_core} 111.005u 0 111.5u 0 111.505u {vdd_core} 112u {vdd_core} 112.005u 0 112.5u 0 112.505u {vdd_core} 113u
+ {vdd_core} 113.005u 0 113.5u 0 113.505u {vdd_core} 114u {vdd_core} 114.005u 0 114.5u 0 114.505u {vdd_core} 115u
+ {vdd_core} 115.005u 0 115.5u 0 115.505u {vdd_core} 116u {vdd_core} 116.005u 0 116.5u 0 116.505u {vdd_core} 117u
+ {vdd_core} 117.005u 0 117.5u 0 117.505u {vdd_core} 118u {vdd_core} 118.005u 0)
Vtdi tdi_drive 0 pwl(0u 0 20u 0 20.005u {vdd_core} 21u {vdd_core} 21.005u 0 23u 0 23.005u {vdd_core} 24u
+ {vdd_core} 24.005u 0 25u 0 25.005u {vdd_core} 26u {vdd_core} 26.005u 0 27u 0 27.005u {vdd_core} 28u {vdd_core}
+ 28.005u 0 75u 0 75.005u {vdd_core} 76u {vdd_core} 76.005u 0 78u 0 78.005u {vdd_core} 79u {vdd_core} 79.005u 0
+ 80u 0 80.005u {vdd_core} 82u {vdd_core} 82.005u 0 109u 0 109.005u {vdd_core} 110u {vdd_core} 110.005u 0 112u 0
+ 112.005u {vdd_core} 113u {vdd_core} 113.005u 0 114u 0 114.005u {vdd_core} 117u {vdd_core} 117.005u 0)
Vtld tld_drive 0 pwl(0u 0 28u 0 28.005u {vdd_core} 29u {vdd_core} 29.005u 0 83u 0 83.005u {vdd_core} 84u
+ {vdd_core} 84.005u 0 117u 0 117.005u {vdd_core} 118u {vdd_core} 118.005u 0)
Vrst rst_drive 0 pwl(0 0 15u 0 15.005u {vdd_core})
RTCK tck_drive tck 1k
RTDI tdi_drive tdi 1k
RTLD tld_drive tld 1k
RRST rst_drive rst_n 1k
CPADTCK tck 0 1p
CPADTDI tdi 0 1p
CPADTLD tld 0 1p
CPADRST rst_n 0 1p

* force SENSE_P through 50 Ohm and the bond, ramped with VDD and never above it: at the offset
* reading's level, at VDD - 0.5 V from 48 us and VDD - 0.15 V from 61 us for the common-mode
* screen, then at VDD - 0.3 V from 84 us and VDD from 97 us for CMRR mode
VFORCE force 0 pwl(0 0 10u {vforce} 47u {vforce} 48u {vforce_low} 60u {vforce_low} 61u {vforce_high}
+ 83u {vforce_high} 84u {rail_low} 96u {rail_low} 97u {rail_high})
RFORCE force bond_p 50
RBONDP bond_p sense_p 0.5
CPADP sense_p 0 1p

* 10 GOhm meters with 50 pF of cable on SENSE_N and ATEST: near 3 V a 1 GOhm meter draws
* 3 nA through the short and the 10 kOhm ATEST path, tens of uV on the reading
RBONDN sense_n meter_n 0.5
CPADN sense_n 0 1p
RMETERN meter_n 0 10G
CMETERN meter_n 0 50p
RBONDA atest meter_a 0.5
CPADA atest 0 1p
RMETERA meter_a 0 10G
CMETERA meter_a 0 50p

* CMRR mode: a relay puts SENSE_N on the force too at 85 us, so no network current crosses the short
VRELAYN relay_n 0 pwl(0 0 85u 0 85.01u 1)
SRELAYN meter_n force_n relay_n 0 tester_relay
RFORCEN force_n force 50

* bias mode: a relay puts ATEST on a 1.0 V force at 119 us, VAMMETER reads the monitor current
VRELAY relay 0 pwl(0 0 119u 0 119.01u 1)
SRELAY meter_a hold_a relay 0 tester_relay
.model tester_relay sw(vt=0.5 vh=0.1 ron=1 roff=1e12)
VAMMETER hold_a hold_b 0
VHOLD hold_b 0 1.0

Xdut vdd 0 vddd sense_p sense_n vref ib out atest tck tdi tld rst_n errnull_hs_channel
Xadc out 0 errnull_adc

* save what the measures read
.save v(meter_a) v(meter_n) v(xdut.inn) v(xdut.inp) v(out) v(vref) i(VAMMETER)

.control
tran 10n 131u 0 100n

* offset mode: pad reading against the amplifier's own pins, same instance and time
let pad = v(meter_a) - v(meter_n)
let amp = v(xdut.inn) - v(xdut.inp)
meas tran pad_reading avg pad from=40u to=47u
meas tran amp_reading avg amp from=40u to=47u
meas tran out_offset_mode avg v(out) from=40u to=47u
let pad_vos_uv = pad_reading*1e6
let amp_vos_uv = amp_reading*1e6
let pad_error_uv = abs(pad_reading - amp_reading)*1e6

* offset mode at VDD - 0.5 V and VDD - 0.15 V: the reading's shift is the common-mode screen,
* the same shift at the amplifier's pins checks the pads
meas tran pad_reading_low avg pad from=55u to=60u
meas tran amp_reading_low avg amp from=55u to=60u
meas tran pad_reading_high avg pad from=68u to=73u
meas tran amp_reading_high avg amp from=68u to=73u
meas tran force_low avg v(meter_n) from=55u to=60u
meas tran force_high avg v(meter_n) from=68u to=73u
let cm_shift_uv = abs(pad_reading_high - pad_reading_low)*1e6
let cm_shift_amp_uv = abs(amp_reading_high - amp_reading_low)*1e6
let cm_step_v = force_high - force_low
let cm_apparent_db = 20*log10(cm_step_v/(cm_shift_uv*1e-6 + 1e-12))

* CMRR mode: ATEST shows OUT, which sits at VREF with both sense pins on the rail, so the
* difference is the channel's whole error at zero shunt voltage, read at each end of the rail
meas tran atest_rail_low avg v(meter_a) from=91u to=96u
meas tran vref_rail_low avg v(vref) from=91u to=96u
meas tran atest_rail_high avg v(meter_a) from=103u to=108u
meas tran vref_rail_high avg v(vref) from=103u to=108u
let error_low = abs(atest_rail_low - vref_rail_low)
let error_high = abs(atest_rail_high - vref_rail_high)
let cmrr_mode_error_rail_low_mv = error_low*1e3
let cmrr_mode_error_rail_high_mv = error_high*1e3
* the larger of the two
let cmrr_mode_error_mv = (error_low + error_high + abs(error_low - error_high))/2*1e3

* bias mode: the monitor current into the tester's 1.0 V
meas tran imon avg i(VAMMETER) from=126u to=131u
let imon_ua = imon*1e6

print pad_vos_uv amp_vos_uv pad_error_uv cm_shift_uv cm_shift_amp_uv cm_step_v cm_apparent_db
print cmrr_mode_error_mv cmrr_mode_error_rail_low_mv cmrr_mode_error_rail_high_mv imon_ua
.endc
.end
