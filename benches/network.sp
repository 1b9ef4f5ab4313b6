* network: gain-of-10 network alone, OUT solved for an ideal amplifier

* shunt drive: both pins at the common mode, SENSE_P above it by the shunt voltage
VCM cm 0 0
VDIFF drive_p cm 0
RSP drive_p sense_p 10m
RSN cm sense_n 10m

* reference through its source resistance
VREFS vrefs 0 1.2
RVREF vrefs vref 100

* OUT forced at two levels, then solved from NETN against NETP
VOUT out 0 1.2
Xdut sense_p sense_n vref out netp netn 0 errnull_network

.control
set wr_vecnames
set wr_singlescale

* differential drive at zero common mode
dc VOUT 1.0 1.4 0.4 VDIFF -0.1 0.1 0.2
let vsense = v(drive_p) - v(cm)
let vcm = v(cm)
wrdata network_gain.dat vsense vcm v(out) v(netp) v(netn) v(vrefs)

* zero signal at both ends of the common-mode range
dc VOUT 1.0 1.4 0.4 VCM 0 0.3 0.3
let vsense = v(drive_p) - v(cm)
let vcm = v(cm)
wrdata network_zero.dat vsense vcm v(out) v(netp) v(netn) v(vrefs)
.endc
.end
