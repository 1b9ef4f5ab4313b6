* errnull_channel_model in its four modes, one instance each

* The known answers below take these values, not the model's defaults, which are a fitted set
.model channel errnull_channel_model vos=1m iq=200u rbias=90k runit=10k ratest=10k ratio_p=10 ratio_n=10
.model drive errnull_channel_model isource=100u iboost=200u boost_drop=1.3 isink=1m runit=10k ratio_p=10 ratio_n=10
VDD vdd 0 3.3
VDD1 vdd1 0 3.3
VREF vref 0 1.2
IBIAS1 0 ib1 10u
IBIAS 0 ib 30u

* normal: 50 mV across the sense pins, a supply and bias pin of its own
VSP1 sp1 0 0.05
Nnormal vdd1 0 sp1 0 vref ib1 out1 atest1 0 0 0 0 channel
RADC1 out1 0 100k

* offset: SENSE_P forced through 50 Ohm, SENSE_N and ATEST read by 1 GOhm
VFORCE2 force2 0 0.109
RFORCE2 force2 sp2 50
RMETERN2 sn2 0 1G
RMETERA2 atest2 0 1G
Noffset vdd 0 sp2 sn2 vref ib out2 atest2 vdd vdd vdd 0 channel
RADC2 out2 0 100k

* CMRR: both sense pins forced at 0.2 V
VCM3 cm3 0 0.2
RFORCEP3 cm3 sp3 50
RFORCEN3 cm3 sn3 50
RMETERA3 atest3 0 1G
Ncmrr vdd 0 sp3 sn3 vref ib out3 atest3 0 vdd vdd 0 channel
RADC3 out3 0 100k

* bias: ATEST held at 1.0 V
VHOLD4 atest4 0 1.0
Nbias vdd 0 0 0 vref ib out4 atest4 0 0 0 vdd channel
RADC4 out4 0 100k

* output stage: OUT held while the amplifier drives it to a rail
VSP5 sp5 0 0.2
VHOLD5 out5 0 1.0
Nboosted vdd 0 sp5 0 vref ib out5 atest5 0 0 0 0 drive
VHOLD6 out6 0 2.5
Nunboosted vdd 0 sp5 0 vref ib out6 atest6 0 0 0 0 drive
VSP7 sp7 0 -0.2
VHOLD7 out7 0 1.0
Nsinking vdd 0 sp7 0 vref ib out7 atest7 0 0 0 0 drive

.control
pre_osdi errnull_channel.osdi
op
let normal_out = v(out1)
let offset_reading = v(atest2) - v(sn2)
let offset_out = v(out2)
let cmrr_atest = v(atest3)
let bias_current = i(vhold4)
let supply_current = -i(vdd1)
let ibias_voltage = v(ib1)
let source_low = i(vhold5)
let source_high = i(vhold6)
let sink = -i(vhold7)
print normal_out offset_reading offset_out cmrr_atest bias_current supply_current ibias_voltage
+ source_low source_high sink > modes.txt
.endc
.end
