Channel model
=============

``model/errnull_channel.va`` is a Verilog-A model of the whole channel, module ``errnull_channel_model``. It
reproduces the amplifier's open-loop response, its slew and swing, the gain network, the test mux and the supply
and bias pins. Its parameters come from block simulations of the transistors at one corner, so you use the
parameter set of the corner that you want to model. The model is continuous in time: it uses ``ddt``, ``tanh``
and ``exp`` only, because OpenVAF compiles event functions such as ``cross`` and ``transition`` but gives wrong
results with them.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - VDD, VSS
     - analog supply and ground
   * - SENSE_P, SENSE_N
     - shunt sense pins
   * - VREF
     - 1.2 V reference, the output's zero
   * - IBIAS
     - 10 µA reference current input
   * - OUT
     - output to the ADC
   * - ATEST
     - test pad, through 10 kΩ
   * - OFF, SHORT, ATST, BIAS
     - mux controls at VDD level, high above VDD/2

The controls take the levels that the level shifters give them. In normal mode all four are low. Offset mode
sets OFF, SHORT and ATST high, CMRR mode SHORT and ATST, and bias mode BIAS alone.

Equations
---------

The first stage is a transconductance into an integrating node. With the input difference
vd = V(INP) − V(INN) + vos, its current is

    i1 = Iup tanh(gm1 vd / Iup) for vd > 0, and Idown tanh(gm1 vd / Idown) otherwise,

with C1 = 1 pF, gm1 = 2π a0 fp1 C1, Iup = slew_up C1 and Idown = slew_down C1. The node obeys
C1 dV1/dt + (V1 − vout_ref)/R1 = i1 with R1 = a0/gm1, so small signals see the DC gain a0 and the dominant pole
fp1, and large ones slew at slew_up and slew_down. A smooth clamp holds V1 between vout_low and
VDD − vout_drop, so the stage does not wind up at a rail.

Two pole-zero doublets and a pole pair with a zero follow the first stage, each with unity gain at DC. The
amplifier's open-loop gain is therefore

    A(s) = a0 / (1 + s/ωp1) · (1 + s/ωza)/(1 + s/ωpa) · (1 + s/ωzb)/(1 + s/ωpb) · (1 + s tz) / (1 + s/(ω2 q2) + s²/ω2²)

with ω = 2πf for each frequency parameter. At the three corners the fit places the first doublet between 0.6 and
1.4 MHz, about the corner of the filter that takes node A to M5 at DC only. The second doublet, the pair and the zero shape the response above
the unity-gain frequency. A negative tz is a right-half-plane zero.

The output stage drives OUT from the last node through ro, with its current limited smoothly by a tanh. It
sources at most isource plus iboost, and only isource while OUT is within boost_drop of VDD, where the follower
M13 cannot turn on. It sinks at most isink.

The network is R1 = runit from each sense pin to its tap and R2 = ratio_p runit to VREF or ratio_n runit to OUT.
Each mux switch is a conductance of 1/ron, weighted by its control through ½(1 + tanh((V − VDD/2)/50 mV)). ATEST
reaches OUT, or the 10 µA monitor current from VDD, through ratest. IBIAS is the resistance rbias to VSS, and the
supply draws the constant iq, as the class-A output stage does.

Parameters
----------

The model bench (``python3 scripts/model_bench.py``, bench ``model``) simulates the blocks at a corner, fits
the parameters and writes them to ``model_params.json`` in its run folder. ``make model-params`` runs it at tt,
ss_cold and ff_hot and writes each fitted set as a model card beside the model
(``model/errnull_channel_CORNER.spice``, model name errnull_channel_CORNER), and makes the tt set the defaults of
``model/errnull_channel.va``. Parameters marked as defaults are not fitted.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Source
   * - a0, fp1
     - DC gain and dominant pole
     - loop gain of errnull_amp at unity gain with the ADC load and 110 kΩ, by double injection at INN
   * - fpa, fza, fpb, fzb
     - poles and zeros of the two doublets (Hz)
     - the same loop gain, fitted down to −15 dB
   * - fp2, q2, tz
     - pole pair and zero (Hz, s)
     - the same loop gain
   * - slew_up, slew_down
     - slew (V/s)
     - errnull_amp at a gain of 8 with the ADC load, rising from 1.7 V to 2.2 V and falling from 0.9 V to 0.4 V
   * - vout_low, vout_drop
     - output swing, above VSS and below VDD
     - the same run, with the output driven into each rail
   * - isource, iboost, boost_drop
     - pull-up of M12, of M13, and the depth below VDD at which M13 stops
     - errnull_output with D low and OUT swept, at OUT = 1.2 V; boost_drop is VDD less the highest OUT at which
       M13 still carries 1 µA
   * - isink
     - pull-down
     - errnull_output with D at VDD and OUT at 1.2 V, an upper bound
   * - runit, ratio_p, ratio_n
     - network unit and R2/R1 of each side
     - DC operating point of errnull_network
   * - ratest
     - ATEST series resistor
     - runit, the same rppd unit
   * - rbias, iq
     - IBIAS pin load and supply current
     - operating point of errnull_amp
   * - vos, vout_ref
     - input offset, and the output level at which the finite gain adds no error
     - defaults 0 and 1.2 V
   * - ron, imon, ro
     - mux switch resistance, monitor current, output resistance
     - defaults 2 kΩ, 10 µA and 100 Ω

The fit of the loop gain and the model's own unity-gain bandwidth and phase margin are printed beside the
transistors' (loop_ugb_mhz and model_ugb_mhz, loop_pm_deg and model_pm_deg), with the worst fit error in dB and
degrees. The bench stops with an error when the fit misses by more than 1 dB or 5 degrees.

The loop fit includes the ADC load, so the model is accurate for an output loaded by the ADC and the network. It
has no noise, no temperature or supply dependence within a parameter set, no common-mode or supply rejection and
no offset other than vos.

Checking the model
------------------

The bench then applies the same gain-of-10 step to the transistor channel (errnull_channel in normal mode, its
decoder held in reset) and to the model. The shunt current steps from −5 A to +5 A through 10 mΩ with a 100 ns
edge, which takes the sense voltage from −50 mV to +50 mV and OUT from 0.7 V to 1.7 V. The sense pins see 0.5 Ω
traces, VREF has 100 Ω of source resistance, and OUT drives 20 pF in parallel with 100 kΩ. The settling time runs
from the start of the input edge to the last time that OUT lies outside 1% of the step, with the final value
averaged over the last 1 µs of a 20 µs hold. The row model_settling holds the difference of the two settling
times to 15% of the transistors'. The same run also steps OUT from 1.7 V to 2.2 V (the figures whose names
begin with ``top_``) and back from 2.2 V to 0.7 V (``down_``). The steps start at 25 µs, 45 µs and 65 µs, and the
two waveforms, time and V(OUT), are written to ``step_transistor.dat`` and ``step_model.dat``.

The parameters are never fitted on the step, which only judges the model.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Model
     - Error
     - Top step error
     - Falling step error
   * - tt
     - 3.06 µs
     - 3.15 µs
     - 2.8 %
     - 2.5 %
     - 4.1 %
   * - ss_cold
     - 2.93 µs
     - 3.03 µs
     - 3.3 %
     - 2.9 %
     - 4.7 %
   * - ff_hot
     - 3.30 µs
     - 3.37 µs
     - 1.9 %
     - 1.7 %
     - 3.3 %

These figures come from the model bench at each corner in ``signoff run signoff/errnull.toml`` in the
``.ci/run`` of commit 6cc7390, with every leaf extracted. The bench also steps the committed card of its corner and prints its errors
(``committed_settling_error_pct``, ``committed_top_settling_error_pct``, ``committed_down_settling_error_pct``);
in that run they equal the fresh fit's, because the cards were fitted on the same netlists.

Using the model in ngspice
--------------------------

Build the model with ``make model``, which runs OpenVAF and writes ``build/errnull_channel.osdi``. Load it with
``pre_osdi`` in the deck's control section, include the card of your corner, and instantiate the model with an N
element whose ports follow the order above. Without a card the model runs with its defaults, the tt set.

.. code-block:: spice

   * channel model at ss_cold
   .include model/errnull_channel_ss_cold.spice

   N1 vdd 0 sense_p sense_n vref ibias out atest off short atst bias errnull_channel_ss_cold

   .control
   pre_osdi build/errnull_channel.osdi
   tran 10n 100u
   .endc

To fit the cards again after a change to the circuit, run ``make model-params`` and commit the three cards and
the model's new defaults. A single corner's fit, with the fit's figures, is

.. code-block:: sh

   signoff sim signoff/errnull.toml model --corner ss_cold

whose run folder's ``spec/model/ss_cold/model_params.json`` then holds the parameters.

High-side channel
-----------------

The same model serves the high-side channel, errnull_hs_channel, with parameter sets of its own: the cards
``model/errnull_hs_channel_CORNER.spice``, model names errnull_hs_channel_CORNER. Its ports and equations are the
low-side channel's, except for the output stage. There M11 is a PMOS driver that sources OUT, M12 an NMOS sink,
and the boost M13 a PMOS follower that sinks while OUT falls and turns off near VSS. The card's boost_sink = 1 moves
the boost to the sink side: the model sinks at most isink plus iboost, and only isink while OUT is within
boost_drop of VSS, and it sources at most isource. The default boost_sink = 0 is the low side's stage.

The high-side model bench is ``python3 scripts/model_bench.py --side high``, bench ``model`` of
``signoff/errnull_hs.toml``. It fits the same parameters as the low side's, from these runs:

.. list-table::
   :header-rows: 1

   * - Parameter
     - Source on the high side
   * - a0 to tz, rbias, iq
     - errnull_hs_amp at an input common mode of VDD − 0.3 V, OUT at 1.2 V
   * - slew_up, slew_down, vout_low, vout_drop
     - errnull_hs_amp at a gain of 8, in the low side's windows, with the inputs resting about VDD − 0.3 V
   * - isink, iboost, boost_drop
     - errnull_hs_output with D at VDD and OUT swept: isink is M12 at 1.2 V, boost_drop the lowest OUT at which
       M13 carries 1 µA, and iboost M13's current halfway from boost_drop to 2.2 V
   * - isource
     - errnull_hs_output with D at VSS and OUT at 1.2 V, an upper bound
   * - runit, ratio_p, ratio_n
     - errnull_network with SENSE_N at VDD − 0.15 V and SENSE_P 0.1 V above it

M13 carries almost nothing at 1.2 V, where the low side reads its boost, so the high side reads it higher up its
range. Each falling edge of the transistors starts with a fast drop through the boost, to between 1.4 V and
1.8 V over the corners, so slew_down comes from 0.9 V to 0.4 V as on the low side (``slew_down_high_v_per_us``
shows the drop). The bench
prints boost_bottom_v, pull_down_ua and source_ma where the low side prints boost_top_v, pull_up_ua and sink_ma.

The step runs errnull_hs_channel with a rail at VDD − 0.15 V from a source of its own. The 10 mΩ shunt sits
between the rail and the load, SENSE_P on the rail side and SENSE_N on the load side, each through 0.5 Ω, and
the shunt current steps as on the low side, so OUT steps from 0.7 V to 1.7 V, 2.2 V and back to 0.7 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors
     - Model
     - Error
     - Top step error
     - Falling step error
   * - tt
     - 2.95 µs
     - 3.10 µs
     - 4.9 %
     - 4.0 %
     - 3.3 %
   * - ss_cold
     - 2.98 µs
     - 3.15 µs
     - 5.7 %
     - 4.7 %
     - 4.2 %
   * - ff_hot
     - 3.08 µs
     - 3.16 µs
     - 2.4 %
     - 1.6 %
     - 1.1 %

These figures come from ``signoff sim signoff/errnull_hs.toml model --corner CORNER`` with every leaf from its
schematic, run by ``python3 scripts/model_params.py --side high``; the committed cards are those fits. The
model_settling row of ``signoff run signoff/errnull_hs.toml`` gave the same errors.

To use a high-side card, include it and name its model in the N element, as for the low side:

.. code-block:: spice

   * high-side channel model at tt
   .include model/errnull_hs_channel_tt.spice

   N1 vdd 0 sense_p sense_n vref ibias out atest off short atst bias errnull_hs_channel_tt

``make model-params`` fits and writes the cards of both sides. To fit the high side's cards alone, run

.. code-block:: sh

   python3 scripts/model_params.py --side high

which leaves the low side's cards and the model's defaults as they are.
