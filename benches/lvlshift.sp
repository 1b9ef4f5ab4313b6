* lvlshift: output levels of one errnull_lvlshift in both input states

.include ../build/errnull_mux.spice

.param in_high=0

* supplies
VDD vdd 0 {vdd}
VDDD vddd 0 {vdd_core}

* decoder output: a kit inverter on the core supply, its input from a 1 kOhm source
VLOGIC logic_drive 0 {(1 - in_high)*vdd_core}
RLOGIC logic_drive logic 1k
Xdriver tm logic vddd 0 sg13g2_inv_1

Xdut vdd 0 tm en en_b errnull_lvlshift

* load: the mux gates of one control pair (OFF and OFF_B), the other pairs in normal mode
VNETP netp 0 0.109
VNETN netn 0 0.109
VSENSEP sensep 0 0.109
VSENSEN sensen 0 0.109
VOUT out 0 1.2
VIMON imon 0 1.1
RATEST atest 0 1G
RINP inp 0 1G
RINN inn 0 1G
Xmux vdd 0 netp netn sensep sensen out atest imon inp inn en en_b 0 vdd 0 vdd 0 vdd errnull_mux

.control
* IN low: EN low and EN_B at VDD
alterparam in_high = 0
reset
op
let en_low = abs(v(en))
let en_b_high = abs(v(vdd) - v(en_b))
let in_low = v(tm)

* IN high: EN at VDD and EN_B low
alterparam in_high = 1
reset
op
let en_high = abs(v(vdd) - v(en))
let en_b_low = abs(v(en_b))
let in_high = v(tm)
let en_low = op1.en_low
let en_b_high = op1.en_b_high
let in_low = op1.in_low

* worst of the four distances from the rails
compose gaps values en_low en_b_high en_high en_b_low
let rail_gap_v = maximum(gaps)
print in_low in_high en_low en_b_high en_high en_b_low rail_gap_v
.endc
.end
