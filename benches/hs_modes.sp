* hs_modes: CMRR and bias modes of errnull_hs_channel loaded through the serial port

.include ../spice/errnull_hs_channel.spice
.include loads.spice

* rail levels near VDD
.param vref=1.2 rail_low={vdd - 0.3} rail_high={vdd}
* the figures here are millivolts and microamps, so reltol 3e-5 serves. A logic edge stops the run with
* 'timestep too small' at reltol 1e-4, at 3e-5 with trtol 7 at fs_cold (low side) and ss_bcs_cold (high
* side), and with trtol 5 in one high-side sample at ss_cold, so trtol is 3. Every node is tied to ground
* through 1 TOhm, as in the offset-mode deck.
.option reltol=3e-5 trtol=3 rshunt=1e12 klu

* supplies ramp up together, reference current and VREF with them
VDD vdd 0 pwl(0 0 10u {vdd})
VDDD vddd 0 pwl(0 0 10u {vdd_core})
IBIAS 0 ib pwl(0 0 10u 10u)
VREFS vrefs 0 pwl(0 0 10u {vref})
RVREF vrefs vref 100

* tester logic drivers, 1 kOhm and 5 ns edges into 1 pF pads; reset released at 15 us
* frames at 1 MHz: CMRR 10010110 from 20 us, bias 10010111 from 54 us, the three sources typed
* out by python3 scripts/frame_pwl.py 20:cmrr 54:bias
Vtck tck_drive 0 pwl(0u 0 20.5u 0 20.505u {vdd_core} 21u {vdd_core} 21.005u 0 21.5u 0 21.505u {vdd_core}
+ 22u {vdd_core} 22.005u 0 22.5u 0 22.505u {vdd_core} 23u {vdd_core} 23.005u 0 23.5u 0 23.505u {vdd_core}
+ 24u {vdd_core} 24.005u 0 24.5u 0 24.505u {vdd_core} 25u {vdd_core} 25.005u 0 25.5u 0 25.505u {vdd_core}
+ 26u {vdd_core} 26.005u 0 26.5u 0 26.505u {vdd_core} 27u {vdd_core} 27.005u 0 27.5u 0 27.505u {vdd_core}
+ 28u {vdd_core} 28.005u 0 28.5u 0 28.505u {vdd_core} 29u {vdd_core} 29.005u 0 54.5u 0 54.505u {vdd_core}
+ 55u {vdd_core} 55.005u 0 55.5u 0 55.505u {vdd_core} 56u {vdd_core} 56.005u 0 56.5u 0 56.505u {vdd_core}
+ 57u {vdd_core} 57.005u 0 57.5u 0 57.505u {vdd_core} 58u {vdd_core} 58.005u 0 58.5u 0 58.505u {vdd_core}
+ 59u {vdd_core} 59.005u 0 59.5u 0 59.505u {vdd_core} 60u {vdd_core} 60.005u 0 60.5u 0 60.505u {vdd_core}
+ 61u {vdd_core} 61.005u 0 61.5u 0 61.505u {vdd_core} 62u {vdd_core} 62.005u 0 62.5u 0 62.505u {vdd_core}
+ 63u {vdd_core} 63.005u 0)
Vtdi tdi_drive 0 pwl(0u 0 20u 0 20.005u {vdd_core} 21u {vdd_core} 21.005u 0 23u 0 23.005u {vdd_core}
+ 24u {vdd_core} 24.005u 0 25u 0 25.005u {vdd_core} 27u {vdd_core} 27.005u 0 54u 0 54.005u {vdd_core}
+ 55u {vdd_core} 55.005u 0 57u 0 57.005u {vdd_core} 58u {vdd_core} 58.005u 0 59u 0 59.005u {vdd_core}
+ 62u {vdd_core} 62.005u 0)
Vtld tld_drive 0 pwl(0u 0 28u 0 28.005u {vdd_core} 29u {vdd_core} 29.005u 0 62u 0 62.005u {vdd_core}
+ 63u {vdd_core} 63.005u 0)
Vrst rst_drive 0 pwl(0 0 15u 0 15.005u {vdd_core})
RTCK tck_drive tck 1k
RTDI tdi_drive tdi 1k
RTLD tld_drive tld 1k
RRST rst_drive rst_n 1k
CPADTCK tck 0 1p
CPADTDI tdi 0 1p
CPADTLD tld 0 1p
CPADRST rst_n 0 1p

* force SENSE_P through 50 Ohm and the bond, ramped with VDD and never above it: at VDD - 0.3 V,
* then at VDD from 42 us
VFORCE force 0 pwl(0 0 10u {rail_low} 41u {rail_low} 42u {rail_high})
RFORCE force bond_p 50
RBONDP bond_p sense_p 0.5
CPADP sense_p 0 1p

* 10 GOhm meters with 50 pF of cable on SENSE_N and ATEST, as in the offset-mode deck
RBONDN sense_n meter_n 0.5
CPADN sense_n 0 1p
RMETERN meter_n 0 10G
CMETERN meter_n 0 50p
RBONDA atest meter_a 0.5
CPADA atest 0 1p
RMETERA meter_a 0 10G
CMETERA meter_a 0 50p

* CMRR mode: a relay puts SENSE_N on the force too at 30 us, so no network current crosses the short
VRELAYN relay_n 0 pwl(0 0 30u 0 30.01u 1)
SRELAYN meter_n force_n relay_n 0 tester_relay
RFORCEN force_n force 50

* bias mode: a relay puts ATEST on a 1.0 V force at 64 us, VAMMETER reads the monitor current
VRELAY relay 0 pwl(0 0 64u 0 64.01u 1)
SRELAY meter_a hold_a relay 0 tester_relay
.model tester_relay sw(vt=0.5 vh=0.1 ron=1 roff=1e12)
VAMMETER hold_a hold_b 0
VHOLD hold_b 0 1.0

Xdut vdd 0 vddd sense_p sense_n vref ib out atest tck tdi tld rst_n errnull_hs_channel
Xadc out 0 errnull_adc

* save what the measures read
.save v(meter_a) v(vref) i(VAMMETER)

.control
tran 10n 76u 0 100n

* CMRR mode: ATEST shows OUT, which sits at VREF with both sense pins on the rail, so the
* difference is the channel's whole error at zero shunt voltage, read at each end of the rail
meas tran atest_rail_low avg v(meter_a) from=36u to=41u
meas tran vref_rail_low avg v(vref) from=36u to=41u
meas tran atest_rail_high avg v(meter_a) from=48u to=53u
meas tran vref_rail_high avg v(vref) from=48u to=53u
let error_low = abs(atest_rail_low - vref_rail_low)
let error_high = abs(atest_rail_high - vref_rail_high)
let cmrr_mode_error_rail_low_mv = error_low*1e3
let cmrr_mode_error_rail_high_mv = error_high*1e3
* the larger of the two
let cmrr_mode_error_mv = (error_low + error_high + abs(error_low - error_high))/2*1e3

* bias mode: the monitor current into the tester's 1.0 V
meas tran imon avg i(VAMMETER) from=71u to=76u
let imon_ua = imon*1e6

print cmrr_mode_error_mv cmrr_mode_error_rail_low_mv cmrr_mode_error_rail_high_mv imon_ua
.endc
.end
