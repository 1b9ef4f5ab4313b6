* errnull decoder modes through the level shifters into the channel model

.include header.spice
.include cells.spice

* model offset of this run, written beside the deck as model_vos and model_vos_mv
.include model_offset.spice

* Integrate with Gear, whatever the header sets, since the kit's MOS stop the supply ramp with trapezoidal.
* Tie every node to ground through 1 TOhm: without it the drawn shifters, whose inner nodes carry only their
* own 2 fF, stop the last normal-mode load with 'timestep too small'.
.option method=gear reltol=1e-4 rshunt=1e12

* supplies ramp up together, reference current and VREF with them
VDD vdd 0 pwl(0 0 10u {vdd})
VDDD vddd 0 pwl(0 0 10u {vdd_core})
IBIAS 0 ib pwl(0 0 10u 10u)
VREFS vrefs 0 pwl(0 0 10u 1.2)
RVREF vrefs vref 100

* tester clock at 1 MHz, rising edges at each half microsecond
Vtck tck_drive 0 pulse(0 {vdd_core} 0.5u 5n 5n 0.495u 1u)

* tester TDI, TLD and RST_N from the vector table, RST_N low from time 0
Atester [tdi_bit tld_bit rst_bit] tester_vectors
.model tester_vectors d_source input_file="errnull_decoder_tester.vec"
Atester_drive [tdi_bit tld_bit rst_bit] [tdi_drive tld_drive rst_drive] tester_driver
.model tester_driver dac_bridge out_low=0 out_high={vdd_core} t_rise=5n t_fall=5n

* tester pins through 1 kOhm into 1 pF pads and the on-die pull-downs
RTCK tck_drive tck 1k
RTDI tdi_drive tdi 1k
RTLD tld_drive tld 1k
RRST rst_drive rst_n 1k
CPADTCK tck 0 1p
CPADTDI tdi 0 1p
CPADTLD tld 0 1p
CPADRST rst_n 0 1p
Xpull_tck tck 0 errnull_pulldown
Xpull_tdi tdi 0 errnull_pulldown
Xpull_tld tld 0 errnull_pulldown
Xpull_rst rst_n 0 errnull_pulldown

* decoder RTL in Icarus; one vector each way keeps the port order
* A single input threshold keeps TCK from passing through unknown, which Verilog takes as a second rising edge.
Ainputs [tck tdi tld rst_n] [tck_bit tdi_in_bit tld_in_bit rst_in_bit] pad_input
.model pad_input adc_bridge in_low={0.5*vdd_core} in_high={0.5*vdd_core}
Adecoder [tck_bit tdi_in_bit tld_in_bit rst_in_bit] [offset_bit short_bit atest_bit bias_bit] decoder_rtl
.model decoder_rtl d_cosim simulation="ivlng" sim_args=["errnull_decoder_cosim.vvp"]
Aoutputs [offset_bit short_bit atest_bit bias_bit] [tm_offset_cell tm_short_cell tm_atest_cell tm_bias_cell] core_output
.model core_output dac_bridge out_low=0 out_high={vdd_core} t_rise=0.2n t_fall=0.2n

* Drive each shifter through 2 kOhm, about a unit cell's output resistance, since the bridge is stiff.
RTM1 tm_offset_cell tm_offset 2k
RTM2 tm_short_cell tm_short 2k
RTM3 tm_atest_cell tm_atest 2k
RTM4 tm_bias_cell tm_bias 2k

* controls to VDD levels
Xshift_off vdd 0 tm_offset off off_b errnull_lvlshift
Xshift_short vdd 0 tm_short short short_b errnull_lvlshift
Xshift_atest vdd 0 tm_atest atst atst_b errnull_lvlshift
Xshift_bias vdd 0 tm_bias bias bias_b errnull_lvlshift

* mux gates, which the model leaves out
CGOFF off 0 50f
CGSHORT short 0 50f
CGATST atst 0 50f
CGBIAS bias 0 50f

* channel model, loaded by the ADC
Nchannel vdd 0 sense_p sense_n vref ib out atest off short atst bias channel_model
.model channel_model errnull_channel_model vos={model_vos}
ROUTLOAD out 0 100k
COUTLOAD out 0 10p

* SENSE_P force through 50 Ohm: 50 mV in normal mode, 0.109 V then 0.3 V in offset mode,
* 0 then 0.2 V in CMRR mode, 0 in bias mode, 50 mV in normal mode again
VFORCEP force_p 0 pwl(0 0 10u 0.05 41u 0.05 41.01u 0.109 66u 0.109 66.01u 0.3 81u 0.3 81.01u 0
+ 106u 0 106.01u 0.2 121u 0.2 121.01u 0 145u 0 145.01u 0.05)
RFORCEP force_p sense_p 50
CPADP sense_p 0 1p

* SENSE_N force through a relay and 50 Ohm, open in offset mode, with SENSE_P in CMRR mode
VFORCEN force_n 0 pwl(0 0 106u 0 106.01u 0.2 121u 0.2 121.01u 0)
VRELAYN relay_n 0 pwl(0 1 41u 1 41.01u 0 81u 0 81.01u 1)
SRELAYN sense_n force_n_relay relay_n 0 tester_relay
RFORCEN force_n_relay force_n 50
CPADN sense_n 0 1p

* 1 GOhm meter with 50 pF of cable on SENSE_N and ATEST
RMETERN sense_n 0 1G
CMETERN sense_n 0 50p
RBONDA atest meter_a 0.5
CPADA atest 0 1p
RMETERA meter_a 0 1G
CMETERA meter_a 0 50p

* ATEST held at 1.0 V through a relay in normal and bias mode, VAMMETER reads the current
VRELAYA relay_a 0 pwl(0 1 41u 1 41.01u 0 121u 0 121.01u 1)
SRELAYA meter_a hold_a relay_a 0 tester_relay
.model tester_relay sw(vt=0.5 vh=0.1 ron=1 roff=1e12)
VAMMETER hold_a hold_b 0
VHOLD hold_b 0 1.0

.save v(out) v(vref) v(sense_p) v(sense_n) v(meter_a) v(off) v(short) v(atst) v(bias) i(VAMMETER) v(vdd)

.control
tran 10n 172u 0 50n
echo "MODES run done"

* normal mode before any test mode, ATEST held at 1.0 V
meas tran normal_out avg v(out) from=35u to=40u
meas tran normal_vref avg v(vref) from=35u to=40u
meas tran normal_sense_p avg v(sense_p) from=35u to=40u
meas tran normal_sense_n avg v(sense_n) from=35u to=40u
meas tran normal_current avg i(VAMMETER) from=35u to=40u
let normal_out_error_mv = (normal_out - normal_vref - 10*(normal_sense_p - normal_sense_n))*1e3
let normal_current_na = normal_current*1e9

* offset mode at 0.109 V and 0.3 V on SENSE_P
meas tran offset_atest_low avg v(meter_a) from=60u to=65u
meas tran offset_sense_low avg v(sense_n) from=60u to=65u
meas tran offset_out_low avg v(out) from=60u to=65u
meas tran offset_force_low avg v(sense_p) from=60u to=65u
meas tran offset_out_high avg v(out) from=76u to=80u
meas tran offset_force_high avg v(sense_p) from=76u to=80u
let offset_reading_mv = (offset_atest_low - offset_sense_low)*1e3
let offset_reading_error_mv = offset_reading_mv - model_vos_mv
let offset_atest_out_mv = (offset_atest_low - offset_out_low)*1e3
let offset_follow_gain = (offset_out_high - offset_out_low)/(offset_force_high - offset_force_low)

* CMRR mode with both sense pins at 0 and at 0.2 V
meas tran cmrr_atest_low avg v(meter_a) from=100u to=105u
meas tran cmrr_vref_low avg v(vref) from=100u to=105u
meas tran cmrr_atest_high avg v(meter_a) from=116u to=120u
meas tran cmrr_vref_high avg v(vref) from=116u to=120u
let cmrr_error_low_mv = (cmrr_atest_low - cmrr_vref_low)*1e3
let cmrr_error_high_mv = (cmrr_atest_high - cmrr_vref_high)*1e3

* bias mode, the current into the tester's 1.0 V
meas tran bias_current avg i(VAMMETER) from=140u to=145u
let bias_current_ua = bias_current*1e6

* normal mode again with ATEST held at 1.0 V
meas tran normal2_current avg i(VAMMETER) from=165u to=170u
meas tran normal2_out avg v(out) from=165u to=170u
meas tran normal2_vref avg v(vref) from=165u to=170u
meas tran normal2_sense_p avg v(sense_p) from=165u to=170u
meas tran normal2_sense_n avg v(sense_n) from=165u to=170u
let normal2_current_na = normal2_current*1e9
let normal2_out_error_mv = (normal2_out - normal2_vref - 10*(normal2_sense_p - normal2_sense_n))*1e3

* Read each shifter output as a share of VDD in each window
meas tran vdd_level avg v(vdd) from=35u to=40u
meas tran normal_off avg v(off) from=35u to=40u
meas tran normal_short avg v(short) from=35u to=40u
meas tran normal_atst avg v(atst) from=35u to=40u
meas tran normal_bias avg v(bias) from=35u to=40u
meas tran offset_off avg v(off) from=60u to=80u
meas tran offset_short avg v(short) from=60u to=80u
meas tran offset_atst avg v(atst) from=60u to=80u
meas tran offset_bias avg v(bias) from=60u to=80u
meas tran cmrr_off avg v(off) from=100u to=120u
meas tran cmrr_short avg v(short) from=100u to=120u
meas tran cmrr_atst avg v(atst) from=100u to=120u
meas tran cmrr_bias avg v(bias) from=100u to=120u
meas tran bias_off avg v(off) from=140u to=145u
meas tran bias_short avg v(short) from=140u to=145u
meas tran bias_atst avg v(atst) from=140u to=145u
meas tran bias_bias avg v(bias) from=140u to=145u
meas tran normal2_off avg v(off) from=165u to=170u
meas tran normal2_short avg v(short) from=165u to=170u
meas tran normal2_atst avg v(atst) from=165u to=170u
meas tran normal2_bias avg v(bias) from=165u to=170u

* checks as name, value, least and most
echo "CHECK normal_out_error_mv $&normal_out_error_mv -20 20"
echo "CHECK normal_atest_current_na $&normal_current_na -100 100"
* The reading must return the model's own offset within a quarter of its size, so that a
* swapped sign or a factor of 2 fails.
echo "CHECK offset_reading_error_mv $&offset_reading_error_mv -0.2 0.2"
echo "CHECK offset_atest_out_mv $&offset_atest_out_mv -1 1"
echo "CHECK offset_follow_gain $&offset_follow_gain 0.99 1.01"
echo "CHECK cmrr_error_low_mv $&cmrr_error_low_mv -25 25"
echo "CHECK cmrr_error_high_mv $&cmrr_error_high_mv -25 25"
echo "CHECK bias_current_ua $&bias_current_ua 9 11"
echo "CHECK normal2_atest_current_na $&normal2_current_na -100 100"
echo "CHECK normal2_out_error_mv $&normal2_out_error_mv -20 20"
echo "LEVEL vdd $&vdd_level"
echo "LEVEL normal OFF $&normal_off 0"
echo "LEVEL normal SHORT $&normal_short 0"
echo "LEVEL normal ATST $&normal_atst 0"
echo "LEVEL normal BIAS $&normal_bias 0"
echo "LEVEL offset OFF $&offset_off 1"
echo "LEVEL offset SHORT $&offset_short 1"
echo "LEVEL offset ATST $&offset_atst 1"
echo "LEVEL offset BIAS $&offset_bias 0"
echo "LEVEL cmrr OFF $&cmrr_off 0"
echo "LEVEL cmrr SHORT $&cmrr_short 1"
echo "LEVEL cmrr ATST $&cmrr_atst 1"
echo "LEVEL cmrr BIAS $&cmrr_bias 0"
echo "LEVEL bias OFF $&bias_off 0"
echo "LEVEL bias SHORT $&bias_short 0"
echo "LEVEL bias ATST $&bias_atst 0"
echo "LEVEL bias BIAS $&bias_bias 1"
echo "LEVEL normal2 OFF $&normal2_off 0"
echo "LEVEL normal2 SHORT $&normal2_short 0"
echo "LEVEL normal2 ATST $&normal2_atst 0"
echo "LEVEL normal2 BIAS $&normal2_bias 0"
echo "MODES checks done"
.endc
.end
