* hs_headroom: saturation margins of errnull_hs_amp at one input level

.include ../spice/errnull_hs_amp.spice
.include ../benches/loads.spice

* inputs at VDD - 0.3 V unless set, OUT at 1.2 V
.param vout=1.2
.param vcm={vdd - 0.3}

* supply and reference current
VDD vdd 0 {vdd}
IBIAS 0 ib 10u

* inputs at the network's source impedance, network and ADC on OUT
VIN cm 0 {vcm}
RIN cm inp 9.1k
Xamp vdd 0 inp inn out ib imon errnull_hs_amp
Xload out 0 errnull_adc
RNET out net 110k
VNET net 0 {vcm}

* servo holds OUT at 1.2 V
VSHIFT out shift {vout - vcm}
LSERVO shift inn 1G
CSERVO inn 0 1

.control
* VDS - VDSsat of each core and output device, in volts
op
let input = v(inp)
let margin_m1a = abs(@n.xamp.xcore.xm1a.nsg13_hv_nmos[vds]) - abs(@n.xamp.xcore.xm1a.nsg13_hv_nmos[vdss])
let margin_m2a = abs(@n.xamp.xcore.xm2a.nsg13_hv_nmos[vds]) - abs(@n.xamp.xcore.xm2a.nsg13_hv_nmos[vdss])
let margin_m3a = abs(@n.xamp.xcore.xm3a.nsg13_hv_pmos[vds]) - abs(@n.xamp.xcore.xm3a.nsg13_hv_pmos[vdss])
let margin_m4a = abs(@n.xamp.xcore.xm4a.nsg13_hv_pmos[vds]) - abs(@n.xamp.xcore.xm4a.nsg13_hv_pmos[vdss])
let margin_mc = abs(@n.xamp.xcore.xmc.nsg13_hv_pmos[vds]) - abs(@n.xamp.xcore.xmc.nsg13_hv_pmos[vdss])
let margin_mig = abs(@n.xamp.xcore.xmig.nsg13_hv_nmos[vds]) - abs(@n.xamp.xcore.xmig.nsg13_hv_nmos[vdss])
let margin_mib = abs(@n.xamp.xcore.xmib.nsg13_hv_nmos[vds]) - abs(@n.xamp.xcore.xmib.nsg13_hv_nmos[vdss])
let margin_m9a = abs(@n.xamp.xcore.xm9a.nsg13_hv_nmos[vds]) - abs(@n.xamp.xcore.xm9a.nsg13_hv_nmos[vdss])
let margin_m9ca = abs(@n.xamp.xcore.xm9ca.nsg13_hv_nmos[vds]) - abs(@n.xamp.xcore.xm9ca.nsg13_hv_nmos[vdss])
let margin_m5 = abs(@n.xamp.xcore.xm5.nsg13_hv_nmos[vds]) - abs(@n.xamp.xcore.xm5.nsg13_hv_nmos[vdss])
let margin_m6 = abs(@n.xamp.xcore.xm6.nsg13_hv_nmos[vds]) - abs(@n.xamp.xcore.xm6.nsg13_hv_nmos[vdss])
let margin_m7 = abs(@n.xamp.xcore.xm7.nsg13_hv_pmos[vds]) - abs(@n.xamp.xcore.xm7.nsg13_hv_pmos[vdss])
let margin_m8 = abs(@n.xamp.xcore.xm8.nsg13_hv_pmos[vds]) - abs(@n.xamp.xcore.xm8.nsg13_hv_pmos[vdss])
let margin_m10a = abs(@n.xamp.xcore.xm10a.nsg13_hv_nmos[vds]) - abs(@n.xamp.xcore.xm10a.nsg13_hv_nmos[vdss])
let margin_m11 = abs(@n.xamp.xoutput.xm11.nsg13_hv_pmos[vds]) - abs(@n.xamp.xoutput.xm11.nsg13_hv_pmos[vdss])
let margin_m12a = abs(@n.xamp.xoutput.xm12a.nsg13_hv_nmos[vds]) - abs(@n.xamp.xoutput.xm12a.nsg13_hv_nmos[vdss])
print input margin_m1a margin_m2a margin_m3a margin_m4a margin_mc margin_mig margin_mib margin_m9a margin_m9ca margin_m5 margin_m6 margin_m7 margin_m8 margin_m10a margin_m11 margin_m12a
.endc
.end
