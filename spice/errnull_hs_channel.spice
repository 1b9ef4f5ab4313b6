* errnull_hs_channel, high-side current-sense channel

.include errnull_hs_amp.spice
.include ../build/errnull_decoder.spice

.subckt errnull_hs_channel VDD VSS VDDD SENSE_P SENSE_N VREF IBIAS OUT ATEST TCK TDI TLD RST_N
Xamp VDD VSS INP INN OUT IBIAS IMON errnull_hs_amp
Xnetwork SENSE_P SENSE_N VREF OUT NETP NETN VSS errnull_network
Xmux VDD VSS NETP NETN SENSE_P SENSE_N OUT ATEST IMON INP INN
+ OFF OFF_B SHORT SHORT_B ATST ATST_B BIAS BIAS_B errnull_hs_mux

* tester pins
Xpull_tck TCK VSS errnull_pulldown
Xpull_tdi TDI VSS errnull_pulldown
Xpull_tld TLD VSS errnull_pulldown
Xpull_rst RST_N VSS errnull_pulldown

* mode register on the core supply
Xdecoder RST_N TCK TDI TLD TM_ATEST TM_BIAS TM_OFFSET TM_SHORT VDDD VSS errnull_decoder

* controls to VDD levels
Xshift_off VDD VSS TM_OFFSET OFF OFF_B errnull_lvlshift
Xshift_short VDD VSS TM_SHORT SHORT SHORT_B errnull_lvlshift
Xshift_atest VDD VSS TM_ATEST ATST ATST_B errnull_lvlshift
Xshift_bias VDD VSS TM_BIAS BIAS BIAS_B errnull_lvlshift

* estimated wire loads
Cw1 INP VSS 20f
Cw2 INN VSS 20f
Cw3 NETP VSS 10f
Cw4 NETN VSS 10f
Cw5 OUT VSS 50f
Cw6 IMON VSS 10f
.ends errnull_hs_channel
