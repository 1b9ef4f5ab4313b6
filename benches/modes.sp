* modes: CMRR and bias modes loaded through the serial port

.include ../spice/errnull_channel.spice
.include loads.spice

.param vref=1.2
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
* frames at 1 MHz: CMRR 10010110 from 20 us, bias 10010111 from 42 us, the three sources typed
* out by python3 scripts/frame_pwl.py 20:cmrr 42:bias
Vtck tck_drive 0 pwl(0u 0 20.5u 0 20.505u {vdd_core} 21u {vdd_core} 21.005u 0 21.5u 0 21.505u {vdd_core}
+ 22u {vdd_core} 22.005u 0 22.5u 0 22.505u {vdd_core} 23u {vdd_core} 23.005u 0 23.5u 0 23.505u {vdd_core}
+ 24u {vdd_core} 24.005u 0 24.5u 0 24.505u {vdd_core} 25u {vdd_core} 25.005u 0 25.5u 0 25.505u {vdd_core}
+ 26u {vdd_core} 26.005u 0 26.5u 0 26.505u {vdd_core} 27u {vdd_core} 27.005u 0 27.5u 0 27.505u {vdd_core}
+ 28u {vdd_core} 28.005u 0 28.5u 0 28.505u {vdd_core} 29u {vdd_core} 29.005u 0 42.5u 0 42.505u {vdd_core}
+ 43u {vdd_core} 43.005u 0 43.5u 0 43.505u {vdd_core} 44u {vdd_core} 44.005u 0 44.5u 0 44.505u {vdd_core}
+ 45u {vdd_core} 45.005u 0 45.5u 0 45.505u {vdd_core} 46u {vdd_core} 46.005u 0 46.5u 0 46.505u {vdd_core}
+ 47u {vdd_core} 47.005u 0 47.5u 0 47.505u {vdd_core} 48u {vdd_core} 48.005u 0 48.5u 0 48.505u {vdd_core}
+ 49u {vdd_core} 49.005u 0 49.5u 0 49.505u {vdd_core} 50u {vdd_core} 50.005u 0 50.5u 0 50.505u {vdd_core}
+ 51u {vdd_core} 51.005u 0)
Vtdi tdi_drive 0 pwl(0u 0 20u 0 20.005u {vdd_core} 21u {vdd_core} 21.005u 0 23u 0 23.005u {vdd_core}
+ 24u {vdd_core} 24.005u 0 25u 0 25.005u {vdd_core} 27u {vdd_core} 27.005u 0 42u 0 42.005u {vdd_core}
+ 43u {vdd_core} 43.005u 0 45u 0 45.005u {vdd_core} 46u {vdd_core} 46.005u 0 47u 0 47.005u {vdd_core}
+ 50u {vdd_core} 50.005u 0)
Vtld tld_drive 0 pwl(0u 0 28u 0 28.005u {vdd_core} 29u {vdd_core} 29.005u 0 50u 0 50.005u {vdd_core}
+ 51u {vdd_core} 51.005u 0)
Vrst rst_drive 0 pwl(0 0 15u 0 15.005u {vdd_core})
RTCK tck_drive tck 1k
RTDI tdi_drive tdi 1k
RTLD tld_drive tld 1k
RRST rst_drive rst_n 1k
CPADTCK tck 0 1p
CPADTDI tdi 0 1p
CPADTLD tld 0 1p
CPADRST rst_n 0 1p

* force SENSE_P at the operating common mode of 0 V through 50 Ohm and the bond
VFORCE force 0 0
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

* CMRR mode: a relay puts SENSE_N on the force too at 30 us, so no network current crosses the short
VRELAYN relay_n 0 pwl(0 0 30u 0 30.01u 1)
SRELAYN meter_n force_n relay_n 0 tester_relay
RFORCEN force_n force 50

* bias mode: a relay puts ATEST on a 1.0 V force at 52 us, VAMMETER reads the monitor current
VRELAY relay 0 pwl(0 0 52u 0 52.01u 1)
SRELAY meter_a hold_a relay 0 tester_relay
.model tester_relay sw(vt=0.5 vh=0.1 ron=1 roff=1e12)
VAMMETER hold_a hold_b 0
VHOLD hold_b 0 1.0

Xdut vdd 0 vddd sense_p sense_n vref ib out atest tck tdi tld rst_n errnull_channel
Xadc out 0 errnull_adc

* save what the measures read
.save v(meter_a) v(vref) i(VAMMETER)

.control
tran 10n 64u 0 100n

* CMRR mode: ATEST shows OUT, which sits at VREF with both sense pins at 0 V, so the
* difference is the channel's whole error at zero shunt voltage
meas tran atest_cmrr_mode avg v(meter_a) from=36u to=41u
meas tran vref_cmrr_mode avg v(vref) from=36u to=41u
let cmrr_mode_error_mv = abs(atest_cmrr_mode - vref_cmrr_mode)*1e3

* bias mode: the monitor current into the tester's 1.0 V
meas tran imon avg i(VAMMETER) from=59u to=64u
let imon_ua = imon*1e6

print cmrr_mode_error_mv imon_ua
.endc
.end
