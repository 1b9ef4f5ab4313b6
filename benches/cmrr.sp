* cmrr: amplifier CMRR at 100 Hz over the input common-mode range

.include ../spice/errnull_amp.spice
.include loads.spice

.param vcm=0.109 vout=1.2 dm=1 cm=0

* tie every node to ground through 1 TOhm: without it one seed's operating point at ss_cold
* fails on the joined extraction
.option rshunt=1e12

* supply and reference current
VDD vdd 0 {vdd}
IBIAS 0 ib 10u

* differential or common-mode drive on both inputs
VIN cm 0 dc {vcm} ac {dm + cm}
RIN cm inp 9.1k
Xamp vdd 0 inp inn out ib imon errnull_amp
Xload out 0 errnull_adc
RNET out net 110k
VNET net 0 {vcm}

* servo holds OUT at 1.2 V, the 1 F takes INN's common mode from VAC
VSHIFT out shift {vout - vcm}
LSERVO shift inn 1G
CSERVO inn ac_n 1
VAC ac_n 0 dc 0 ac {cm}

.control
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f cmrr.dat

* each input common mode: differential run, common-mode run, their ratio
foreach level 0 0.15 0.3
  alterparam vcm = $level
  alterparam dm = 1
  alterparam cm = 0
  reset
  ac lin 1 100 100
  let differential = v(out)/(v(inp) - v(inn))
  set differential_plot = $curplot
  alterparam dm = 0
  alterparam cm = 1
  reset
  ac lin 1 100 100
  let ratio = {$differential_plot}.differential/v(out)
  wrdata cmrr.dat ratio
end
.endc
.end
