* testmode: offset mode loaded through the serial port

.include ../spice/errnull_channel.spice
.include loads.spice

.param vref=1.2 vforce=0.109 vforce_high=0.3
* trtol 7 and every node tied to ground through 1 TOhm: with trtol 20 alone the runs at
* sf and at ss with bcs passives, both at -40 C, stop at a TCK edge with 'timestep too small'
.option reltol=1e-5 vntol=1e-9 trtol=7 rshunt=1e12 klu

* supplies ramp up together, reference current and VREF with them
VDD vdd 0 pwl(0 0 10u {vdd})
VDDD vddd 0 pwl(0 0 10u {vdd_core})
IBIAS 0 ib pwl(0 0 10u 10u)
VREFS vrefs 0 pwl(0 0 10u {vref})
RVREF vrefs vref 100

* tester logic drivers, 1 kOhm and 5 ns edges into 1 pF pads; reset released at 15 us
* offset frame 10010101 at 1 MHz from 20 us
Vtck tck_drive 0 pwl(0u 0 20.5u 0 20.505u {vdd_core} 21u {vdd_core} 21.005u 0 21.5u 0 21.505u {vdd_core} 22u
+ {vdd_core} 22.005u 0 22.5u 0 22.505u {vdd_core} 23u {vdd_core} 23.005u 0 23.5u 0 23.505u {vdd_core} 24u
+ {vdd_core} 24.005u 0 24.5u 0 24.505u {vdd_core} 25u {vdd_core} 25.005u 0 25.5u 0 25.505u {vdd_core} 26u
+ {vdd_core} 26.005u 0 26.5u 0 26.505u {vdd_core} 27u {vdd_core} 27.005u 0 27.5u 0 27.505u {vdd_core} 28u
+ {vdd_core} 28.005u 0 28.5u 0 28.505u {vdd_core} 29u {vdd_core} 29.005u 0)
Vtdi tdi_drive 0 pwl(0u 0 20u 0 20.005u {vdd_core} 21u {vdd_core} 21.005u 0 23u 0 23.005u {vdd_core} 24u
+ {vdd_core} 24.005u 0 25u 0 25.005u {vdd_core} 26u {vdd_core} 26.005u 0 27u 0 27.005u {vdd_core} 28u {vdd_core}
+ 28.005u 0)
Vtld tld_drive 0 pwl(0u 0 28u 0 28.005u {vdd_core} 29u {vdd_core} 29.005u 0)
Vrst rst_drive 0 pwl(0 0 15u 0 15.005u {vdd_core})
RTCK tck_drive tck 1k
RTDI tdi_drive tdi 1k
RTLD tld_drive tld 1k
RRST rst_drive rst_n 1k
CPADTCK tck 0 1p
CPADTDI tdi 0 1p
CPADTLD tld 0 1p
CPADRST rst_n 0 1p

* force SENSE_P at VREF/11 through 50 Ohm and the bond, at 0.3 V from 48 us for the
* common-mode screen
VFORCE force 0 pwl(0 0 10u {vforce} 47u {vforce} 48u {vforce_high})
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

Xdut vdd 0 vddd sense_p sense_n vref ib out atest tck tdi tld rst_n errnull_channel
Xadc out 0 errnull_adc

* save what the measures read
.save v(meter_a) v(meter_n) v(xdut.inn) v(xdut.inp) v(out)

.control
tran 10n 60u 0 100n

* offset mode: pad reading against the amplifier's own pins, same instance and time
let pad = v(meter_a) - v(meter_n)
let amp = v(xdut.inn) - v(xdut.inp)
meas tran pad_reading avg pad from=40u to=47u
meas tran amp_reading avg amp from=40u to=47u
meas tran out_offset_mode avg v(out) from=40u to=47u
let pad_vos_uv = pad_reading*1e6
let amp_vos_uv = amp_reading*1e6
let pad_error_uv = abs(pad_reading - amp_reading)*1e6

* offset mode at 0.3 V: the reading's shift is the common-mode screen, the same shift at the
* amplifier's pins checks the pads
meas tran pad_reading_high avg pad from=55u to=60u
meas tran amp_reading_high avg amp from=55u to=60u
meas tran force_low avg v(meter_n) from=40u to=47u
meas tran force_high avg v(meter_n) from=55u to=60u
let cm_shift_uv = abs(pad_reading_high - pad_reading)*1e6
let cm_shift_amp_uv = abs(amp_reading_high - amp_reading)*1e6
let cm_step_v = force_high - force_low
let cm_apparent_db = 20*log10(cm_step_v/(cm_shift_uv*1e-6 + 1e-12))

print pad_vos_uv amp_vos_uv pad_error_uv cm_shift_uv cm_shift_amp_uv cm_step_v cm_apparent_db
.endc
.end
