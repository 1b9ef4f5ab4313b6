* openloop: loop gain, phase margins and headroom of errnull_amp

.include ../spice/errnull_amp.spice
.include loads.spice

.param vcm=0.109 vout=1.2
* tie every node to ground through 1 TOhm: without it the operating point at ss_cold
* converges only by ngspice's transient fallback
.option rshunt=1e12 klu

* supply and reference current
VDD vdd 0 {vdd}
IBIAS1 0 ib1 10u
IBIAS2 0 ib2 10u
IBIAS3 0 ib3 10u
IBIAS4 0 ib4 10u

* normal loop: unity gain, OUT held at 1.2 V by a level shift, voltage injection at INN, then
* current injection at INN in a copy, for the loop gain by double injection
VIN1 cm1 0 {vcm}
RIN1 cm1 inp1 9.1k
Xamp1 vdd 0 inp1 inn1 out1 ib1 imon1 errnull_amp
Xload1 out1 0 errnull_adc
RNET1 out1 net1 110k
VNET1 net1 0 {vcm}
VSHIFT1 out1 shift1 {vout - vcm}
VINJ1 inn1 shift1 dc 0 ac 1

IBIAS6 0 ib6 10u
VIN6 cm6 0 {vcm}
RIN6 cm6 inp6 9.1k
Xamp6 vdd 0 inp6 inn6 out6 ib6 imon6 errnull_amp
Xload6 out6 0 errnull_adc
RNET6 out6 net6 110k
VNET6 net6 0 {vcm}
VSHIFT6 out6 shift6 {vout - vcm}
VSENSE6 shift6 inn6 dc 0
IINJ6 0 inn6 dc 0 ac 1

* offset-mode loop: mux in offset mode, network and tester on the pads, broken at the amplifier's
* output because the network also feeds OUT back to INP through the tester's force. OUT is a
* low-impedance node, so a voltage and a current injection in two copies give the true loop gain.
Xamp2 vdd 0 inp2 inn2 drive2 ib2 imon2 errnull_amp
VINJ2 out2 drive2 dc 0 ac 1
Xnetwork2 sensep2 sensen2 vref2 out2 netp2 netn2 0 errnull_network
Xmux2 vdd 0 netp2 netn2 sensep2 sensen2 out2 atest2 imon2 inp2 inn2
+ vdd 0 vdd 0 vdd 0 0 vdd errnull_mux
Xload2 out2 0 errnull_adc
VREF2 vrefs2 0 1.2
RVREF2 vrefs2 vref2 100
Xtester2 sensep2 sensen2 atest2 0 errnull_tester

IBIAS5 0 ib5 10u
Xamp5 vdd 0 inp5 inn5 drive5 ib5 imon5 errnull_amp
VSENSE5 drive5 out5 dc 0
IINJ5 0 out5 dc 0 ac 1
Xnetwork5 sensep5 sensen5 vref5 out5 netp5 netn5 0 errnull_network
Xmux5 vdd 0 netp5 netn5 sensep5 sensen5 out5 atest5 imon5 inp5 inn5
+ vdd 0 vdd 0 vdd 0 0 vdd errnull_mux
Xload5 out5 0 errnull_adc
VREF5 vrefs5 0 1.2
RVREF5 vrefs5 vref5 100
Xtester5 sensep5 sensen5 atest5 0 errnull_tester

* clamp loop: main loop opened by the servo, current injection at G, then at A
VIN3 cm3 0 {vcm}
RIN3 cm3 inp3 9.1k
Xamp3 vdd 0 inp3 inn3 out3 ib3 imon3 errnull_amp
Xload3 out3 0 errnull_adc
VSHIFT3 out3 shift3 {vout - vcm}
LSERVO3 shift3 inn3 1G
CSERVO3 inn3 0 1
IINJ3 0 xamp3.xcore.g dc 0 ac 1

VIN4 cm4 0 {vcm}
RIN4 cm4 inp4 9.1k
Xamp4 vdd 0 inp4 inn4 out4 ib4 imon4 errnull_amp
Xload4 out4 0 errnull_adc
VSHIFT4 out4 shift4 {vout - vcm}
LSERVO4 shift4 inn4 1G
CSERVO4 inn4 0 1
IINJ4 0 xamp4.xcore.a dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames

* operating point and headroom
op
* node voltages: the drawn core renumbers its devices, so headroom is read off nets
let vsd_pair = v(xamp1.xcore.s1) - v(xamp1.xcore.a)
let node_g = v(xamp1.xcore.g)
let vout_normal = v(out1)
let vout_offset_mode = v(out2)
let vin_offset_mode = v(inp2)
let node_a = v(xamp1.xcore.a)
let node_b = v(xamp1.b)
print vsd_pair node_g vout_normal vout_offset_mode vin_offset_mode node_a node_b

* loop gains: voltage and current return ratios at each break
ac dec 40 0.01 100meg
let voltage = -v(shift1)/v(inn1)
let current = -i(vsense6)/(i(vsense6) + 1)
wrdata openloop.dat voltage current
let voltage = -v(drive2)/v(out2)
let current = -i(vsense5)/(i(vsense5) + 1)
wrdata openloop_offset.dat voltage current
let loop = -(v(xamp3.xcore.a)/v(xamp3.xcore.g))*(v(xamp4.xcore.g)/v(xamp4.xcore.a))
wrdata clamp.dat loop
.endc
.end
