* bench loads: ADC input and production tester

* ADC input, 20 pF in parallel with 100 kOhm
.subckt errnull_adc IN VSS
CADC IN VSS 20p
RADC IN VSS 100k
.ends errnull_adc

* tester in offset mode: SENSE_P forced at vforce (VREF/11 unless set) through 50 Ohm and
* 0.5 Ohm of bond, SENSE_N and ATEST read by meters of rmeter (1 GOhm unless set) with 50 pF of cable
.subckt errnull_tester SENSE_P SENSE_N ATEST VSS
.param vforce=0.109 rmeter=1G
VFORCE force VSS {vforce}
RFORCE force bondp 50
RBONDP bondp SENSE_P 0.5
CPADP SENSE_P VSS 1p
RBONDN SENSE_N meter_n 0.5
CPADN SENSE_N VSS 1p
RMETERN meter_n VSS {rmeter}
CMETERN meter_n VSS 50p
RBONDA ATEST meter_a 0.5
CPADA ATEST VSS 1p
RMETERA meter_a VSS {rmeter}
CMETERA meter_a VSS 50p
.ends errnull_tester
