* hs_mux: offset-mode pad reading of the high-side channel against the amplifier's own offset, at DC

.include ../build/errnull_hs_core.spice
.include ../build/errnull_hs_output.spice
.include ../build/errnull_hs_bias.spice
.include ../build/errnull_network.spice
.include ../spice/errnull_hs_amp.spice
.include loads.spice

.param vref=1.2 vforce={vdd - (vdd + 0.3)/11}
.option reltol=1e-6 vntol=1e-9 rshunt=1e12

* supply, reference current and VREF with its output resistance
VDD vdd 0 {vdd}
IBIAS 0 ib 10u
VREFS vrefs 0 {vref}
RVREF vrefs vref 100

* offset mode (code 01) at the shifters' levels, each control through 5 kOhm
ROFF vdd off 5k
ROFF_B 0 off_b 5k
RSHORT vdd short 5k
RSHORT_B 0 short_b 5k
RATST vdd atst 5k
RATST_B 0 atst_b 5k
RBIAS 0 bias 5k
RBIAS_B vdd bias_b 5k

* channel around the drawn mux
Xamp vdd 0 inp inn out ib imon errnull_hs_amp
Xnetwork sense_p sense_n vref out netp netn 0 errnull_network
Xmux vdd 0 netp netn sense_p sense_n out atest imon inp inn off off_b short short_b atst atst_b bias bias_b
+ errnull_hs_mux

* ADC on OUT, tester with 10 GOhm meters forcing SENSE_P at the normal common mode
Xadc out 0 errnull_adc
Xtester sense_p sense_n atest 0 errnull_tester vforce={vforce} rmeter=10G

.control
op

* tester reading against the amplifier's own pins, same operating point
let pad_vos_uv = (v(xtester.meter_a) - v(xtester.meter_n))*1e6
let amp_vos_uv = (v(inn) - v(inp))*1e6
let out_v = v(out)
print pad_vos_uv amp_vos_uv out_v
print pad_vos_uv amp_vos_uv > mux_readings.txt
.endc
.end
