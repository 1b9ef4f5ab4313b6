errnull datasheet
=================

errnull is a current-sense channel for the low-side shunt of a battery charger on IHP SG13G2. It amplifies the
shunt voltage by 10 around a 1.2 V reference and drives the chip's ADC, so that
OUT = VREF + 10 (SENSE_P − SENSE_N) over ±100 mV of shunt voltage. It has no trim. Its offset stays low because
of a composite input stage: a PMOS pair drives an NMOS mirror, and a second PMOS pair clamps the two mirror drains
at about 0.45 V and forces them to track, which removes the mirror's systematic offset and raises CMRR without
common-mode feedback. A class-A output stage with nested Miller compensation and a slew-boost follower drives
OUT. The gain of 10 is set by a difference network of matched rppd resistors (10 kΩ and 100 kΩ on each side,
built from 10 kΩ units).

A serial test-access port on three tester pins and a reset selects four modes through a transmission-gate mux,
so that you can read the offset, the CMRR and the bias current of every die on the tester.

Every figure in this datasheet names the run that made it. "Every leaf extracted" means that the run simulated
the LVS-matched extractions of all seven drawn analog leaves of the channel (errnull_core, errnull_output,
errnull_bias, errnull_network, errnull_mux, errnull_lvlshift and errnull_pulldown on the low side), with the
estimated wire loads between them, the decoder's gates, and the kit's mismatch models where a row has seeds. From
commit 0b26e2d on, the channels' runs simulate each extraction with its fingers joined into the schematic's
devices (``make merged``), and a channel run named by an earlier commit simulated every finger as a device of its
own. A drawn leaf's own row ("extracted core" and the like) always simulates every finger. "Extracted core" marks a figure from an
earlier run in which only errnull_core was drawn and the other leaves ran from their schematics. "Model" means
the channel's Verilog-A model.

A second channel, errnull_hs, senses a shunt in a supply rail. It has a section of its own (High-side channel).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Type
     - Function
   * - VDD
     - supply
     - analog supply, 3.0 V to 3.6 V
   * - VSS
     - supply
     - ground
   * - VDDD
     - supply
     - decoder supply, 1.08 V to 1.32 V
   * - SENSE_P
     - analog in
     - shunt, positive side (the grounded end of a low-side shunt goes to SENSE_N)
   * - SENSE_N
     - analog in
     - shunt, negative side
   * - VREF
     - analog in
     - 1.2 V reference, up to 100 Ω of source resistance
   * - IBIAS
     - analog in
     - 10 µA reference current, driven into the pin
   * - OUT
     - analog out
     - VREF + 10 (SENSE_P − SENSE_N), into the ADC (20 pF in parallel with 100 kΩ)
   * - ATEST
     - analog pad
     - test pad: open in normal mode, OUT through 10 kΩ in offset and CMRR modes, the bias monitor in bias mode
   * - TCK, TDI, TLD
     - digital in
     - test clock, data and load, VDDD levels, TCK and TLD edges within 5 ns (Timing), 200 kΩ pull-down each
   * - RST_N
     - digital in
     - reset of the test-access port, active low, 200 kΩ pull-down

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - VDD
     - 3.0
     - 3.3
     - 3.6
     - V
   * - VDDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Junction temperature
     - −40
     - 27
     - 125
     - °C
   * - Shunt voltage SENSE_P − SENSE_N
     - −100
     -
     - 100
     - mV
   * - SENSE_P against VSS
     - −0.1
     -
     - 0.3
     - V
   * - SENSE_N against VSS
     - 0
     -
     - 0.3
     - V
   * - VREF
     -
     - 1.2
     -
     - V
   * - IBIAS
     -
     - 10
     -
     - µA
   * - Load on OUT
     -
     - 20 pF ∥ 100 kΩ
     -
     -

The channel is run over these sense-pin ranges: SENSE_P from −0.1 V (a shunt voltage of −100 mV with SENSE_N at
VSS) and each pin up to 0.3 V. The pins tolerate −0.3 V to VDD + 0.3 V without harm. Below that range the n+
drains of the mux's NMOS switches forward-bias to the substrate, and above it the p+ drains of its PMOS switches
forward-bias into the n-well at VDD. This range follows from the junctions and was not simulated.

The three sign-off corners are tt (3.3 V, 27 °C), ss_cold (slow MOS and passives, 3.0 V, −40 °C) and ff_hot (fast
MOS and passives, 3.6 V, 125 °C). The crossings between them (sf, fs, fast and hot at 3.0 V, transistors against
passives, slow transistors and passives hot, power-up orders) are recorded in the crossing runs (Crossing runs).

Electrical characteristics
--------------------------

The table is typed out by ``scripts/datasheet_table.py`` from the ``spec/values.csv`` files that signoff left
after the runs named in its last column. Min and max are over the corners that the row names, and typ is the
tt figure. A row whose statistic is taken over the seeds (a sigma, or the share of seeds that meet a bar) gives
that statistic. A row that every seed must meet gives the lowest and highest seed over its corners, with the
median of the tt seeds as typ.

.. include:: electrical.rst

Figures outside the sign-off rows:

.. list-table::
   :header-rows: 1
   :widths: 34 30 12 24

   * - Parameter
     - Conditions
     - Value
     - Run
   * - Amplifier CMRR at 100 Hz, median of seeds
     - each seed's worst of 0, 0.15 and 0.3 V, 15 seeds
     - 106.2 dB
     - cmrr, tt, every leaf extracted
   * - Amplifier CMRR at 100 Hz, lowest seed
     - as above
     - 100.0 dB
     - cmrr, tt, every leaf extracted
   * - Input offset, largest of 30 seeds
     - magnitude
     - 855.0 µV
     - offset, tt, every leaf extracted
   * - Input noise density at 10 Hz
     - at the sense pins
     - 419 nV/√Hz
     - noise, tt, every leaf extracted
   * - Input noise density at 100 kHz
     - at the sense pins
     - 24.7 nV/√Hz
     - noise, tt, every leaf extracted
   * - Channel gain
     - best fit over the five levels
     - 10.0002
     - channel, tt, every leaf extracted
   * - 1% settling, gain-of-10 step
     - −50 mV to +50 mV, OUT 0.7 V to 1.7 V
     - 2.93 to 3.30 µs
     - model bench, every corner, every leaf extracted
   * - Slew rate, rising and falling
     - closed loop, fitted for the model
     - 1.56 to 1.89 V/µs
     - model bench, every corner, every leaf extracted
   * - Open-loop output swing, highest
     - ADC load
     - 2.95 V at ss_cold
     - model bench, every corner, every leaf extracted

The model bench is that of ``signoff run signoff/errnull.toml`` in the ``.ci/run`` of commit 6cc7390, and the
other runs are the benches of ``make curves`` (``signoff sim signoff/errnull.toml BENCH --corner CORNER``) at
commit 84df72a.

Typical curves
--------------

Each curve names its run. ``make curves`` reruns the benches and draws them again.

.. image:: transfer.png
   :alt: OUT and its error against the shunt voltage

The channel's transfer on transistors at its five levels (channel bench, tt, every leaf extracted). The error is
about −0.06 %FS at every level, an output offset of −1.2 mV, most of which is the network's current through
the 100 Ω of the VREF source.

.. image:: openloop.png
   :alt: loop gain and phase at three corners

The unity-gain loop with the ADC and the network's load at the three corners (openloop bench, every leaf extracted).

.. image:: offset_histogram.png
   :alt: offset of 30 seeds

The input offset of the 30 fixed seeds (offset bench, tt, every leaf extracted).

.. image:: cmrr_spread.png
   :alt: CMRR of 15 seeds

The amplifier's CMRR at 100 Hz for each of 15 seeds (cmrr bench, tt, every leaf extracted).

.. image:: step.png
   :alt: gain-of-10 step of transistors and model

Three gain-of-10 steps on the transistors and on the Verilog-A model with the parameters fitted at the same
corner (model bench, tt, every leaf extracted).

.. image:: noise.png
   :alt: input noise density

The input-referred noise density at the sense pins (noise bench, tt, every leaf extracted). ngspice's .noise gives it.
The decoder is idle during operation, so no clocked noise is folded in.

Network spread
--------------

The drawn network alone, with its four terminals driven and OUT solved for an ideal amplifier from two operating
points, over 30 fixed seeds at each corner (network bench, extracted network, ``signoff run
signoff/errnull_network.toml``). The gain error is signed here, and the row network_gain_error holds its
magnitude under 0.4 % on every seed. The zero-signal error holds the network's mismatch and the 1.1 mV that its
current drops across the 100 Ω of the VREF source.

.. include:: network_spread.rst

Drawn leaves
------------

Every analog leaf of both channels is drawn from the kit's PCells by a script of its own (``make layout`` writes
``build/gds/BLOCK.gds``, ``make pictures`` these pictures). The area is signoff's figure for the cell
(``BLOCK.area_um2`` of ``signoff run signoff/BLOCK.toml`` in the ``.ci/run`` of commit b2fd036). The high side shares the network, the level shifters
and the pull-downs with the low side.

.. list-table::
   :header-rows: 1
   :widths: 18 16 10 56

   * - Leaf
     - Size
     - Area
     - Matching
   * - errnull_core
     - 151.0 × 198.7 µm
     - 29994 µm²
     - pair and loads each a common centroid in common centroid with a dummy ring, the input tracks alike against the
       gate straps, the clamp currents interleaved between dummies, the filter cmim off both arrays
   * - errnull_output
     - 191.4 × 140.0 µm
     - 26798 µm²
     - M11 in 38 fingers, Cc1 as four 62 µm cmim units, D and B kept off OUT's wide metal
   * - errnull_bias
     - 77.2 × 47.8 µm
     - 3695 µm²
     - NMOS mirror units in one row about the diode, the monitor copy beside MP1, MCRa/b drawn like MC
   * - errnull_network
     - 94.1 × 108.0 µm
     - 10155 µm²
     - 28 rppd units in one row, P and N mirrored, R1 and R2 of each side centred, dummies at the ends
   * - errnull_mux
     - 26.0 × 85.8 µm
     - 2233 µm²
     - the INP gates a mirror image of the INN gates
   * - errnull_lvlshift
     - 15.9 × 16.9 µm
     - 270 µm²
     - one shifter, placed four times at the level above
   * - errnull_pulldown
     - 17.6 × 82.6 µm
     - 1450 µm²
     - five 40 kΩ units in series with a dummy at each end
   * - errnull_hs_core
     - 213.9 × 201.3 µm
     - 43060 µm²
     - NMOS pair and PMOS loads each a common centroid in common centroid with a dummy ring, p-tap columns between
       the pair's unit columns and a p-tap ring round them, the loads in one n-well, the clamp currents G B B G
       between dummies, M5 M6 M6 M5 and M7 M8 M8 M7, the input tracks alike against the gate straps, the filter
       cmim left of both arrays
   * - errnull_hs_output
     - 209.9 × 140.0 µm
     - 29388 µm²
     - M11 (PMOS) in 64 fingers over a wide source strip at VDD, Cc1 as four 62 µm cmim units and Cc2, every
       bottom plate on OUT, D and B kept off OUT's wide metal
   * - errnull_hs_bias
     - 204.0 × 48.3 µm
     - 9863 µm²
     - PMOS mirror units in one row with the diode MP1 at the centre and the monitor copy beside it, the VBI
       diode and the clamp-reference sinks interleaved between dummies, MCRa/b drawn like MC
   * - errnull_hs_mux
     - 26.0 × 85.8 µm
     - 2233 µm²
     - the low-side mux's drawing with the NETP, NETN and short PMOS switches widened

.. image:: errnull_core_layout.png
   :alt: layout of errnull_core

.. image:: errnull_output_layout.png
   :alt: layout of errnull_output

.. image:: errnull_bias_layout.png
   :alt: layout of errnull_bias

.. image:: errnull_network_layout.png
   :alt: layout of errnull_network

.. image:: errnull_mux_layout.png
   :alt: layout of errnull_mux

.. image:: errnull_lvlshift_layout.png
   :alt: layout of errnull_lvlshift

.. image:: errnull_pulldown_layout.png
   :alt: layout of errnull_pulldown

.. image:: errnull_hs_core_layout.png
   :alt: layout of errnull_hs_core

.. image:: errnull_hs_output_layout.png
   :alt: layout of errnull_hs_output

.. image:: errnull_hs_bias_layout.png
   :alt: layout of errnull_hs_bias

.. image:: errnull_hs_mux_layout.png
   :alt: layout of errnull_hs_mux

Test-access port
----------------

The decoder shifts an 8-bit frame, MSB first, from TDI on each rising TCK edge while TLD is low, and loads it on
a rising TCK edge while TLD is high. The upper six bits must be the key 100101, otherwise normal mode is loaded.
The mode outputs are registered, so a mode changes only at the loading edge. RST_N low clears the frame and
selects normal mode at once. With the tester pins open, the pull-downs hold RST_N low and the channel in normal
mode, also while VDDD is absent.

.. list-table::
   :header-rows: 1
   :widths: 10 7 12 14 12 14 31

   * - Mode
     - Code
     - Frame
     - INP, INN from
     - SENSE_N to SENSE_P
     - ATEST
     - You
   * - normal
     - 00
     - any other
     - NETP, NETN
     - open
     - open
     - run the product
   * - offset
     - 01
     - 10010101
     - SENSE_P, OUT
     - shorted
     - OUT through 10 kΩ
     - force SENSE_P, read SENSE_N and ATEST
   * - CMRR
     - 10
     - 10010110
     - NETP, NETN
     - shorted
     - OUT through 10 kΩ
     - force both sense pins, read ATEST
   * - bias
     - 11
     - 10010111
     - NETP, NETN
     - open
     - IMON through 10 kΩ
     - hold ATEST at 1.0 V, read its current

Timing
~~~~~~

The benches drive TCK at 1 MHz with 5 ns edges, change TDI 0.5 µs before each rising TCK edge, and raise TLD for
one TCK period. Give the analog path 10 µs after the loading edge before you read a pad.

TCK and TLD must rise and fall within 5 ns (10 to 90 %) at the pins; the benches drive no slower edge. In the
decoder's gate netlist that the channel runs simulate, TCK drives the flip-flops without a buffer, so a slower
edge can shift a wrong frame into some dies.

The stock OpenROAD flow times the port with TCK at 1 MHz, 200 ns input and output delays and a 5% derate at
the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) corners together. The worst setup slack is 795.8 ns and the
worst hold slack 0.17 ns, with no routing violation (logic_flow bench, ``make flow``). The port was not timed
at a faster clock.

.. image:: errnull_decoder_layout.png
   :alt: routed decoder

Tester procedures
-----------------

Start every procedure the same way:

1. Hold RST_N low (or leave it open) and TCK, TDI and TLD low.
2. Apply VDD, VDDD, VREF and IBIAS, and wait 20 µs for the bias and the output to settle.
3. Raise RST_N to VDDD.
4. Shift the eight bits of the frame into TDI, MSB first, each on a rising TCK edge with TLD low.
5. Raise TLD, give one rising TCK edge, and bring TLD and TCK low again.
6. Wait 10 µs.

To leave a test mode, load any frame without the key (00000000) or pull RST_N low.

Normal mode
~~~~~~~~~~~

1. Leave RST_N low, or load 00000000.
2. Force SENSE_P − SENSE_N at −100 mV, 0 V and +100 mV with SENSE_N at VSS, each through the shunt's source
   impedance, and wait 10 µs at each level.
3. Read OUT with the on-die ADC, or with a meter of at least 1 MΩ in parallel with the ADC.
4. The error is OUT − (VREF + 10 Vsense). Reject a die whose error exceeds 20 mV (1 %FS of the 2 V span, the
   channel row of the specification) at any level.

Offset mode
~~~~~~~~~~~

Offset mode turns the amplifier into a unity-gain follower of SENSE_P and puts its output on ATEST. The on-die
short ties SENSE_N to the follower's input, and the network's reference half draws 9.9 µA out of SENSE_P, so you
must read the input at SENSE_N, which carries only Vos/110 kΩ, and never at the forced pin.

1. Load 10010101.
2. Force SENSE_P at 0.109 V (VREF/11) through the force line. Connect meters of at least 1 GΩ to SENSE_N and
   ATEST, and nothing else.
3. Wait 10 µs, then average each meter over 100 µs.
4. The input offset is Vos = V(ATEST) − V(SENSE_N). The 1 GΩ meter draws V(ATEST)/1 GΩ through the 10 kΩ ATEST
   path, so the reading is about 1.1 µV low. You can add V(ATEST) × 10 kΩ / R\ :sub:`meter` back, or leave it,
   since it is well inside the limits below.
5. Reject a die whose \|Vos\| exceeds 1.5 mV, the specification's limit on the amplifier's own offset. The
   channel's whole error at zero shunt voltage, which this offset takes part in, is screened in CMRR mode.

The averaging time is set by the amplifier's flicker noise. Averaged over 100 µs, one reading has 4.10 µV rms of
noise and the difference of two readings 2.63 µV rms; averaged over 5 µs they have 7.11 and 8.37 µV rms (noise
bench, .noise of this connection with the tester's meters, tt, every leaf extracted, in the ``.ci/run`` of commit
6cc7390). The
noise bench prints both for averaging times of 5, 100 and 200 µs.

The same connection screens the amplifier's CMRR:

6. Force SENSE_P at 0.300 V, wait 10 µs, and read Vos again, each meter averaged over 100 µs.
7. The shift is \|Vos(0.300 V) − Vos(0.109 V)\|. Reject a die whose shift exceeds 18.5 µV (an apparent CMRR of
   80.3 dB over the 0.191 V step).

In unity gain OUT follows the forced input, so the shift holds the change of V(OUT)/A as well as the common-mode
term. The limit is 0.191 V × (1/CMRR + 1/A) + 0.191 V × R\ :sub:`ATEST`/R\ :sub:`meter`, with CMRR at the
specification's 85 dB (10.7 µV), A at the lowest offset-mode gain found (90.9 dB at ff_hot with OUT at 0.109 V on
the extracted core, from the openloop bench with its operating point moved to 0.109 V and 0.3 V: 5.4 µV), and
the meter's loading through at most 12 kΩ (2.3 µV). The gain term is smallest between 0.109 V and 0.3 V: below
0.1 V the output device nears triode, the gain falls, and a screen that started at 0.05 V would judge gain instead
of CMRR. The testmode bench runs exactly this sequence at every corner on 5 seeds (row offset_mode_cmrr_screen);
without mismatch it read shifts of 2.72 µV at tt, 2.73 µV at ss_cold and 3.65 µV at ff_hot, of which 0.79, 0.58
and 1.89 µV appear at the amplifier's own pins and the rest is the meters' loading
(``signoff sim signoff/errnull.toml testmode --corner CORNER --samples 0``, extracted core). On the 5 seeds
with every leaf extracted the largest shift (Electrical characteristics, offset_mode_cmrr_screen) sits more
than 5 sigmas of the 100 µs difference noise under the limit.

CMRR mode
~~~~~~~~~

CMRR mode keeps the gain-of-10 network in the loop and shorts the sense pins together, so OUT shows VREF plus the
channel's response to the common mode. With both pins at the operating common mode (0 V for a low-side shunt),
V(ATEST) − VREF is exactly the channel's error at zero shunt voltage: eleven times the amplifier's offset, the
network's ratio mismatch times (10/11)(V\ :sub:`CM` − VREF), and the network's current through the source
resistance of VREF. This is the screen that keeps the channel inside its 20 mV.

1. Load 10010110.
2. Force SENSE_P and SENSE_N together from one source at 0 V. Both pins must be forced: with SENSE_N open, the
   short carries the network's current and the reading is wrong.
3. Wait 10 µs and read V(ATEST) with a meter of at least 1 GΩ.
4. Reject a die whose V(ATEST) differs from VREF by more than 16 mV. The remaining 4 mV of the 20 mV channel
   error belong to the gain error at full scale (1 V of 10 Vsense), which the network holds under 0.4 %.
5. For the channel CMRR, force both pins at 0.2 V, wait 10 µs and read V(ATEST) again. The channel CMRR is
   20 log10(10 × 0.2 V / \|ΔV(ATEST)\|). The specification reports it and does not gate it.

The modes bench runs steps 2 to 4 at 0 V at every corner on 5 seeds (row cmrr_mode_readout, at most 16 mV).
The two-level drive of step 5 was not run on the whole channel. The network bench gives the channel CMRR, the
zero-signal error and the gain error of the drawn network alone over 30 seeds at every corner (Network spread,
below).

Bias mode
~~~~~~~~~

Bias mode puts the bias block's 10 µA monitor mirror on ATEST, which checks the reference path and the mirrors
that set every stage current.

1. Load 10010111.
2. Hold ATEST at 1.0 V with a source-measure unit.
3. Wait 10 µs and read the current that flows into the unit.
4. Reject a die whose current lies outside 9 µA to 11 µA (row bias_mode_current).

Verilog-A model
---------------

``model/errnull_channel.va`` (module errnull_channel_model) is the channel as a Verilog-A model for system
simulation and for records too long for transistors. It holds the amplifier as its DC gain, dominant pole,
two pole-zero doublets, a pole pair and a zero, slew limits by direction, the output swing, the output stage's
current limit with the slew boost's range, the offset as the parameter vos, the gain network about VREF, and the
mux with the ATEST path of each mode. OpenVAF compiles it (``make model``), and ngspice loads it with
``pre_osdi build/errnull_channel.osdi``. The model guide (Channel model) lists its ports, equations and
parameters.

The model bench fits the parameters to block runs of the transistors at each corner and then settles the same
gain-of-10 step on both. Its 1% settling time agrees with the transistors' within the row model_settling in the
table above. The fitted set of each corner is delivered beside the model as a model card, and the model's
defaults are the tt set:

.. list-table::
   :header-rows: 1

   * - Corner
     - Card
     - Model name
   * - tt
     - ``model/errnull_channel_tt.spice``
     - errnull_channel_tt
   * - ss_cold
     - ``model/errnull_channel_ss_cold.spice``
     - errnull_channel_ss_cold
   * - ff_hot
     - ``model/errnull_channel_ff_hot.spice``
     - errnull_channel_ff_hot

``make model-params`` writes the three cards from the model bench at each corner and sets the defaults. Include
the card of the corner that you model and instantiate the model with its name. The model bench also settles the
step with the committed card of its corner and prints that settling error (committed_settling_error_pct) beside
the fresh fit's. The model has no term for the transistors' weak nonlinearity inside the swing, so its transfer and
spectrum records (Model records) show the linearity of the model with its loads, not a prediction for the
silicon.

Output stage and slew boost
~~~~~~~~~~~~~~~~~~~~~~~~~~~

M12 sources about 183 µA into OUT at every corner, and M11 sinks. M13, an NMOS follower, adds pull-up current
only while OUT is below about VDD − 1.1 V, because above that its source sits too high for its gate. The model
bench forces the driver off and reads the boost's range:

.. list-table::
   :header-rows: 1

   * - Corner
     - Boost current
     - Boost acts below
     - Slew, rising and falling
     - 1% settling, 0.7 to 1.7 V
     - 1% settling, 1.7 to 2.2 V
   * - tt
     - 321 µA
     - 2.20 V
     - 1.72, 1.72 V/µs
     - 3.06 µs
     - 3.01 µs
   * - ss_cold
     - 183 µA
     - 1.86 V
     - 1.56, 1.57 V/µs
     - 2.93 µs
     - 2.87 µs
   * - ff_hot
     - 406 µA
     - 2.55 V
     - 1.89, 1.85 V/µs
     - 3.30 µs
     - 3.26 µs

At ss_cold the top of the range, 1.86 V to 2.2 V, is slewed by M12 alone. A step there settles no more slowly
than one lower down, because the slew is set by the first stage's tail current into Cc1, and M12 alone drives
the ADC load several times faster. Figures from the model bench on the transistors with every leaf extracted
(``signoff run signoff/errnull.toml`` in the ``.ci/run`` of commit 6cc7390); its pull-up sweep reads M13 on a copy of the output
stage's schematic, whose devices the drawn stage has. In an earlier run with only the core drawn, M13 carried
almost no current during these steps (28 fA at tt, 3.8 µA at ff_hot), so the boost is a reserve for heavier
loads than the ADC. The drawn output stage's devices are renumbered, so that probe is no longer run.

High-side channel
-----------------

errnull_hs senses a shunt between a supply rail and its load. SENSE_P goes to the rail end of the shunt and SENSE_N
to the load end, so a current from the rail into the load gives a positive shunt voltage, and OUT = VREF + 10
(SENSE_P − SENSE_N) as on the low side. The rail is a supply of its own between VDD − 0.3 V and VDD. The network
puts the amplifier's inputs at (10 V(SENSE_P) + VREF)/11, between VDD − 0.5 V and VDD − 0.15 V, so the amplifier
has an NMOS composite input pair, the mirror image of the low side's, and a class-A output stage whose PMOS driver
sources the output current against a fixed sink. Only the PMOS halves of the mux's switches conduct near VDD, so
the high side has a mux of its own, errnull_hs_mux, with wider PMOS switches on the network's outputs and in the
short. The gain, the ADC load, the supplies, the temperature range, the test-access port and the mode codes are the
low side's, and you connect every other pin as on the low side (Pins).

Every figure in this section comes from runs in which every analog leaf of the channel ran from its extraction
("every leaf extracted"), the high side's own core, output stage, bias block and mux as well as the network,
level shifters and pull-downs that it shares with the low side.

Pins
~~~~

Only the sense pins differ from the low side.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Pin
     - Type
     - Function
   * - SENSE_P
     - analog in
     - shunt, rail side, VDD − 0.3 V to VDD
   * - SENSE_N
     - analog in
     - shunt, load side, VDD − 0.4 V to VDD + 0.1 V

Operating conditions
~~~~~~~~~~~~~~~~~~~~

The supplies, the temperature, VREF, IBIAS and the load on OUT are those of the low side (Operating conditions).
These conditions differ:

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Rail (SENSE_P) against VDD
     - −0.3
     -
     - 0
     - V
   * - Shunt voltage SENSE_P − SENSE_N
     - −100
     -
     - 100
     - mV
   * - SENSE_N against VDD
     - −0.4
     -
     - 0.1
     - V

The rail must never rise above VDD + 0.3 V, also while VDD ramps up or down. Bring VDD up before the rail or
together with it, and take the rail down before VDD or together with it. A rail that comes from the same
regulator as VDD, or from one that tracks it, meets this rule.

Absolute maximum ratings
~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Pin
     - Min
     - Max
     - Unit
   * - SENSE_P, SENSE_N against VSS
     - −0.3
     - VDD + 0.3
     - V
   * - SENSE_P, SENSE_N with VDD at 0 V
     - −0.3
     - 0.3
     - V

Above VDD + 0.3 V the p+ drains of the mux's PMOS switches on the sense pins forward-bias into the n-well at
VDD, and below −0.3 V the n+ drains of its NMOS switches forward-bias to the substrate. These limits follow from
the junctions. The high side's crossing run rail_first shows what happens when the rule is broken. The rail was
live at VDD's final level from the start, and VDD came from a regulator that only sources current and started at
50 µs. Through the mux's p+ drains the rail pulled VDD up before the regulator started:

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - Corner, rail
     - VDD reached
     - SENSE_P peak
     - SENSE_N peak
     - SENSE_P, SENSE_N before power-up
     - SENSE_P after
     - SENSE_N after
   * - tt, 3.3 V
     - 2.49 V
     - 2.12 mA
     - 1.18 mA
     - 44 µA, 35 µA
     - 19.1 µA
     - 19.1 µA
   * - ss_cold, 3.0 V
     - 2.11 V
     - 1.96 mA
     - 1.06 mA
     - 38 µA, 30 µA
     - 15.0 µA
     - 15.0 µA
   * - ff_hot, 3.6 V
     - 2.97 V
     - 2.22 mA
     - 1.41 mA
     - 51 µA, 42 µA
     - 23.7 µA
     - 23.7 µA

The figures come from ``python3 scripts/crossings.py --side high`` (doc/crossings.rst) at commit e2dd520, with every
leaf extracted. After power-up the channel works and the pins draw their normal currents, but before it the rail
powers everything else on VDD as well through the sense pins. The channel is not rated for this state.

Sense-pin and VREF currents
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sense pins feed the network from the rail. SENSE_P drives (V(SENSE_P) − VREF)/110 kΩ into VREF, and SENSE_N
drives (V(SENSE_N) − OUT)/110 kΩ into OUT, so the source of VREF must sink the first. Through the 100 Ω of that
source it raises the VREF pin by about 2 mV, which is most of the channel's error in the transfer curve below.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - SENSE_P
     - SENSE_N
     - VREF sinks
   * - tt, VDD 3.0 V
     - 13.6 to 16.4 µA
     - 3.6 to 26.4 µA
     - 16.4 µA
   * - tt, VDD 3.3 V
     - 16.4 to 19.1 µA
     - 6.3 to 29.1 µA
     - 19.1 µA
   * - tt, VDD 3.6 V
     - 19.1 to 21.8 µA
     - 9.1 to 31.8 µA
     - 21.8 µA
   * - ss_cold (3.0 V, −40 °C)
     - 12.5 to 15.0 µA
     - 3.3 to 24.2 µA
     - 15.0 µA
   * - ff_hot (3.6 V, 125 °C)
     - 20.8 to 23.7 µA
     - 9.9 to 34.6 µA
     - 23.7 µA

With typical resistors each pin draws 3.6 µA to 31.8 µA over its range, and VREF sinks up to 21.8 µA. The
passive corners widen this to 3.3 µA to 34.6 µA and 23.7 µA. The figures come from the high side's crossing run
pins (``python3 scripts/crossings.py --side high``, doc/crossings.rst, at commit e2dd520): errnull_hs_channel in
normal mode with every leaf extracted, the rail at VDD − 0.3 V and at VDD and the shunt voltage at −100 mV and
+100 mV, at each corner in the table.

Electrical characteristics
~~~~~~~~~~~~~~~~~~~~~~~~~~

The table is typed out as the low side's from the ``spec/values.csv`` of the run named in its last column, with
the same min, typ and max. The runs are those of the ``.ci/run`` of commit b2fd036, which ended SIGNOFF PASS for
every configuration. The channel's rows ran with every analog leaf extracted, and the four rows of the drawn
high-side leaves (hs_core_offset_sigma, hs_output_phase_margin, hs_bias_dc_gain and hs_mux_pad_agreement) come
from each leaf's own configuration, its extraction with the channel's other leaves from their schematics.

.. include:: electrical_hs.rst

Every row is met, the three stretch rows included.

Figures outside the sign-off rows:

.. list-table::
   :header-rows: 1
   :widths: 34 30 12 24

   * - Parameter
     - Conditions
     - Value
     - Run
   * - Amplifier CMRR at 100 Hz, median of seeds
     - each seed's worst of VDD − 0.5, VDD − 0.325 and VDD − 0.15 V, 15 seeds
     - 102.7 dB
     - cmrr, tt, every leaf extracted
   * - Amplifier CMRR at 100 Hz, lowest seed
     - as above
     - 98.3 dB
     - cmrr, tt, every leaf extracted
   * - Input offset, largest of 30 seeds
     - magnitude, inputs at VDD − 0.3 V
     - 700.8 µV
     - offset, tt, every leaf extracted
   * - Input noise density at 10 Hz
     - at the sense pins, rail at VDD − 0.15 V
     - 329 nV/√Hz
     - noise_curve, tt, every leaf extracted
   * - Input noise density at 100 kHz
     - as above
     - 23.8 nV/√Hz
     - noise_curve, tt, every leaf extracted
   * - Channel gain
     - best fit over both rail levels
     - 9.9994
     - channel, tt, every leaf extracted
   * - Gain margin, unity gain
     - 20 pF and 100 kΩ
     - 7.5 to 10.8 dB
     - openloop, every corner, every leaf extracted
   * - 1% settling, gain-of-10 step
     - −50 mV to +50 mV, OUT 0.7 V to 1.7 V
     - 2.93 µs
     - model bench, tt, every leaf extracted

These runs are the benches of ``make curves-hs`` (``signoff sim signoff/errnull_hs.toml BENCH --corner
CORNER``) at commit b715f71.

Typical curves
~~~~~~~~~~~~~~

``make curves-hs`` reruns the benches and draws these curves again.

.. image:: hs_transfer.png
   :alt: OUT and its error against the shunt voltage, at both rail levels

The high-side channel's transfer on transistors at five levels with the rail at VDD − 0.3 V and again at VDD
(channel bench, tt, every leaf extracted). The error is at most 0.0945 %FS with the rail at VDD − 0.3 V and at
most 0.108 %FS with the rail at VDD, an output offset of about 2 mV. Most of it is the network's current into
VREF through the 100 Ω of the VREF source, which grows with the rail.

.. image:: hs_openloop.png
   :alt: loop gain and phase at three corners

The unity-gain loop with the ADC and the network's load, inputs at VDD − 0.3 V, at the three corners (openloop
bench, every leaf extracted).

.. image:: hs_offset_histogram.png
   :alt: offset of 30 seeds

The input offset of the 30 fixed seeds with the inputs at VDD − 0.3 V (offset bench, tt, every leaf extracted).

.. image:: hs_cmrr_spread.png
   :alt: CMRR of 15 seeds

The amplifier's CMRR at 100 Hz for each of 15 seeds at its three input levels (cmrr bench, tt, every leaf
extracted).

.. image:: hs_step.png
   :alt: gain-of-10 step of transistors and model

Three gain-of-10 steps on the transistors and on the Verilog-A model with the high-side parameters fitted at the
same corner, the rail at VDD − 0.15 V (model bench, tt, every leaf extracted).

.. image:: hs_noise.png
   :alt: input noise density

The input-referred noise density at the sense pins with the rail at VDD − 0.15 V (noise_curve bench, tt, every
leaf extracted), from ngspice's .noise.

Tester procedures
~~~~~~~~~~~~~~~~~

Start every procedure as on the low side (Tester procedures), and keep the sequencing rule on the tester too.
Ramp the forces on the sense pins with VDD or after it, never above it, and remove them before VDD. The steps
below say only what changes from the low side's procedure of each mode.

Normal mode
^^^^^^^^^^^

Force the shunt voltage at −100 mV, 0 V and +100 mV with SENSE_P at VDD − 0.3 V, then again with SENSE_P at VDD,
and reject a die as on the low side.

Offset mode
^^^^^^^^^^^

Force SENSE_P at VDD − (VDD + 0.3)/11 in place of 0.109 V. This is the amplifier's input level in normal mode with
the rail at VDD − 0.15 V. OUT follows it, near VDD − 0.30 V at 3.0 V and VDD − 0.36 V at 3.6 V (testmode bench of
the sign-off run, ss_cold and ff_hot). Use meters of at least 10 GΩ on SENSE_N and ATEST. Near 3 V a 1 GΩ meter
draws 3 nA through the short and the 10 kΩ ATEST path, which moves the reading by about 30 µV. At 10 GΩ the ATEST
meter leaves the reading about 3 µV low. Averaged over 100 µs, one reading has 3.29 µV rms of noise and the
difference of two readings 2.60 µV rms (noise bench of the ``.ci/run`` of commit b2fd036, tt, every leaf
extracted).

The CMRR screen forces SENSE_P at VDD − 0.5 V, then at VDD − 0.15 V, in place of 0.109 V and 0.300 V. Reject a
die whose shift exceeds 31.2 µV (row offset_mode_cmrr_screen), an apparent CMRR of 81.0 dB over the 0.35 V step.
The limit is 0.35 V × (1/CMRR + 1/A) plus the meters' loading, with CMRR at 85 dB (19.68 µV), A at 90 dB
(11.07 µV) and 10 GΩ meters through 12 kΩ (0.42 µV).

CMRR mode
^^^^^^^^^

Force both sense pins together. A relay ties SENSE_N to the force on SENSE_P, so that no network current
crosses the on-die short. Read V(ATEST) with the pins at VDD − 0.3 V and again at VDD, each 10 µs after the
force settles, with a meter of at least 10 GΩ. Reject a die whose V(ATEST) differs from VREF by more than 16 mV
at either level (row cmrr_mode_readout). The two readings also give the channel CMRR over the rail's range,
20 log10(10 × 0.3 V / \|ΔV(ATEST)\|), which no row gates.

Bias mode
^^^^^^^^^

Bias mode is the low side's procedure unchanged (row bias_mode_current).
