* errnull_hs_amp, three-stage amplifier for inputs near VDD

.subckt errnull_hs_amp VDD VSS INP INN OUT IBIAS IMON
Xcore VDD VSS INP INN B D VBT1 VBT2 VBC VBI errnull_hs_core
Xoutput VDD VSS B D OUT VBO errnull_hs_output
Xbias VDD VSS IBIAS VBT1 VBT2 VBC VBI VBO IMON errnull_hs_bias

* bias lines between blocks
Cw1 VBT1 VSS 20f
Cw2 B VSS 15f
Cw3 D VSS 15f
.ends errnull_hs_amp
