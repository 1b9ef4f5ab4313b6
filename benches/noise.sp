* noise: input-referred noise of errnull_channel and errnull_amp

.include ../spice/errnull_channel.spice
.include loads.spice

.param vcm=0.109 vout=1.2

* supplies, reference current and VREF
VDD vdd 0 {vdd}
VDDD vddd 0 {vdd_core}
IBIAS 0 ib 10u
VREFS vrefs 0 1.2
RVREF vrefs vref 100

* access pins held low, reset asserted: normal mode
RTCK tck 0 1k
RTDI tdi 0 1k
RTLD tld 0 1k
RRST rst_n 0 1k

* channel referred to the shunt voltage
VSENSE shunt sense_src dc 0 ac 1
RSHUNT sense_src 0 10m
RTRACEP shunt sense_p 0.5
RTRACEN 0 sense_n 0.5
Xdut vdd 0 vddd sense_p sense_n vref ib out atest tck tdi tld rst_n errnull_channel
Xadc out 0 errnull_adc
CATEST atest 0 2p

* amplifier alone, servo at 1.2 V out
IBIAS2 0 ib2 10u
VIN2 cm2 0 dc {vcm} ac 1
RIN2 cm2 inp2 9.1k noisy=0
Xamp2 vdd 0 inp2 inn2 out2 ib2 imon2 errnull_amp
Xadc2 out2 0 errnull_adc
RNET2 out2 net2 110k
VNET2 net2 0 {vcm}
VSHIFT2 out2 shift2 {vout - vcm}
LSERVO2 shift2 inn2 1G
CSERVO2 inn2 0 1

* offset mode with the controls static: SENSE_P forced through 50 Ohm and the bond, SENSE_N
* and ATEST read by 1 GOhm meters with 50 pF
IBIAS3 0 ib3 10u
Xamp3 vdd 0 inp3 inn3 out3 ib3 imon3 errnull_amp
Xnetwork3 sense_p3 sense_n3 vref3 out3 netp3 netn3 0 errnull_network
Xmux3 vdd 0 netp3 netn3 sense_p3 sense_n3 out3 atest3 imon3 inp3 inn3
+ vdd 0 vdd 0 vdd 0 0 vdd errnull_mux
Xadc3 out3 0 errnull_adc
VREFS3 vrefs3 0 1.2
RVREF3 vrefs3 vref3 100
VFORCE3 force3 0 dc {vcm} ac 1
RFORCE3 force3 bond_p3 50
RBONDP3 bond_p3 sense_p3 0.5
CPADP3 sense_p3 0 1p
RBONDN3 sense_n3 meter_n3 0.5
CPADN3 sense_n3 0 1p
RMETERN3 meter_n3 0 1G
CMETERN3 meter_n3 0 50p
RBONDA3 atest3 meter_a3 0.5
CPADA3 atest3 0 1p
RMETERA3 meter_a3 0 1G
CMETERA3 meter_a3 0 50p

* one rppd unit of the network at rest and with 10 uA, to show its thermal and flicker noise
IRPPD1 0 rppd1 dc 0 ac 1
XRPPD1 rppd1 0 0 rppd w=2u l=77.1u b=0 m=1
IRPPD2 0 rppd2 dc 10u ac 1
XRPPD2 rppd2 0 0 rppd w=2u l=77.1u b=0 m=1

.control
noise v(out) VSENSE lin 1 1k 1k 1
setplot noise1
let en_1k_nv = inoise_spectrum*1e9
print en_1k_nv

* device by device, for the post script
print all > noise_contrib.txt
noise v(out2) VIN2 lin 1 1k 1k
let amp_en_1k_nv = inoise_spectrum*1e9
print amp_en_1k_nv
noise v(rppd1) IRPPD1 lin 1 1k 1k
let rppd_rest_1k_nv = onoise_spectrum*1e9
print rppd_rest_1k_nv
noise v(rppd2) IRPPD2 lin 1 1k 1k
let rppd_10ua_1k_nv = onoise_spectrum*1e9
print rppd_10ua_1k_nv

* offset-mode reading, V(ATEST) - V(SENSE_N) at the meters, for the tester's averaging time
noise v(meter_a3, meter_n3) VFORCE3 dec 20 0.1 100meg
setplot previous
set wr_singlescale
set wr_vecnames
wrdata noise_offset.dat onoise_spectrum
.endc
.end
