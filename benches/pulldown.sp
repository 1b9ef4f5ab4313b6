* pulldown: open tester pins held low by their pull-downs while the supplies ramp up

.include ../build/errnull_decoder.spice

* supplies ramp up together, as in the channel benches
VDD vdd 0 pwl(0 0 10u {vdd})
VDDD vddd 0 pwl(0 0 10u {vdd_core})

* open pins, each with its pull-down and its pad: 1 pF to VSS, 0.5 pF to VDD
XPULL_TCK tck 0 errnull_pulldown
XPULL_TDI tdi 0 errnull_pulldown
XPULL_TLD tld 0 errnull_pulldown
XPULL_RST rst_n 0 errnull_pulldown
CPAD_TCK tck 0 1p
CPAD_TDI tdi 0 1p
CPAD_TLD tld 0 1p
CPAD_RST rst_n 0 1p
CVDD_TCK tck vdd 0.5p
CVDD_TDI tdi vdd 0.5p
CVDD_TLD tld vdd 0.5p
CVDD_RST rst_n vdd 0.5p

* the decoder that the pins drive, on the core supply
Xdecoder rst_n tck tdi tld tm_atest tm_bias tm_offset tm_short vddd 0 errnull_decoder

* highest of the four pins
BHIGH high 0 v=max(max(v(tck), v(tdi)), max(v(tld), v(rst_n)))

.save v(tck) v(tdi) v(tld) v(rst_n) v(high)

.control
tran 20n 30u
meas tran tck_v max v(tck)
meas tran tdi_v max v(tdi)
meas tran tld_v max v(tld)
meas tran rst_n_v max v(rst_n)
meas tran open_pin_v max v(high)
print tck_v tdi_v tld_v rst_n_v open_pin_v
.endc
.end
