* errnull_channel_model: a gain-of-10 step with a single-pole amplifier, and large steps that slew

.model single errnull_channel_model a0=1e5 fp1=30 fpa=1e6 fza=1e6 fpb=1e7 fzb=1e7 fp2=1e9 q2=0.5 tz=0
+ slew_up=1e12 slew_down=1e12
.model slewing errnull_channel_model a0=1e5 fp1=100 fpa=1e6 fza=1e6 fpb=1e7 fzb=1e7 fp2=1e9 q2=0.5 tz=0
+ slew_up=1e6 slew_down=2e6
VDD vdd 0 3.3
VREF vref 0 1.2
IBIAS 0 ib 10u

* linear: 100 mV step at 2 us, 1 ns edge
VSP1 sp1 0 pwl(0 -0.05 2u -0.05 2.001u 0.05)
Nlinear vdd 0 sp1 0 vref ib out1 atest1 0 0 0 0 single

* slewing: OUT from 0.2 V to 2.8 V at 2 us and back at 12 us
VSP2 sp2 0 pwl(0 -0.1 2u -0.1 2.001u 0.16 12u 0.16 12.001u -0.1)
Nslew vdd 0 sp2 0 vref ib out2 atest2 0 0 0 0 slewing

.control
pre_osdi errnull_channel.osdi
set wr_singlescale
set wr_vecnames
tran 2n 22u 0 5n
let single = v(out1)
let slewing = v(out2)
wrdata step.dat single slewing
.endc
.end
