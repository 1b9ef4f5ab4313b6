Design review
=============

The plan was read against the specification in independent passes, each working concrete cases through it
(headroom, range, stability and start-up at the worst corner, the logic's sequences, run times); the findings R1
to R16 were fixed in the plan before design started, and a second reading of the plan added C1 to C3. The reviews
of the landed design added F1 to F19, a check of the drawn cores against the kit's rules added F20, all fixed in
the design, and the review of the plan for the high-side channel added P3. The review of the drawn leaves added
L1 to L5, and the review of the plan for the drawn high-side leaves and CI's CPU time added H1 to H5 (that
review's C1 to C5, renamed here because C1 to C3 are taken). This table keeps each finding with its fix and the
bench or run that covers it. Figures quoted here come from the runs named in the last column.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The pad reading was compared with the offset from the offset bench at the same seed. That bench draws
       its mismatch in another netlist order, so it is another sample (sigma near 1.1 mV against 50 uV), and
       it sits at 1.2 V out rather than 0.109 V.
     - serious
     - The testmode bench takes both readings in one run, from one instance at one operating point.
     - testmode bench, row pad_agreement
   * - R2
     - In offset mode the unity-gain loop drove the tester's 50 pF through the pad and oscillated.
     - serious
     - 10 kOhm of rppd in series with ATEST, a tester meter of 1 GOhm or more, and a row on the loop's margin
       with the network, the ADC and the tester on the pads.
     - openloop bench, row offset_mode_phase_margin
   * - R3
     - A follower-driven mirror left M3 and M4 about 0.06 V from triode at ss_cold and in triode at fs.
     - serious
     - Common-gate clamp MC on A, its gate at VGS + 0.45 V from an rppd reference, and a matched clamp current
       into B.
     - openloop bench prints node_a and vsd_pair at every corner, and a device out of saturation shows in
       row dc_gain; sf and fs crossing runs (Crossing runs)
   * - R4
     - The follower clamp's local loop had 25 to 48 degrees of margin and fed signal around Cc1.
     - serious
     - With the common-gate clamp the gate node G is the dominant pole and gm(MC) sets the second pole.
     - openloop bench prints pm_clamp_deg at every corner; rows phase_margin and unity_gain_bandwidth
   * - R5
     - Input noise at 1 kHz came out near 76 nV/rtHz with small input devices.
     - serious
     - 648 um2 of pair and 960 um2 of load per side (first 480 and 640, see F2), rppd units 2 um wide.
     - noise bench, row noise_1khz (stretch, README, Results); the same bench shows that one rppd unit makes
       thermal noise (12.87 nV/rtHz for 10 kOhm at rest) and flicker noise with current (13.34 nV/rtHz at
       10 uA)
   * - R6
     - The 9.9 uA that the VREF half of the network pushes out of SENSE_P drops 0.5 mV across a 50 Ohm force
       path.
     - serious
     - The tester forces SENSE_P and reads SENSE_N, which the on-die short ties to the INP tap.
     - testmode bench (50 Ohm force, 0.5 Ohm bond, 1 GOhm meters); datasheet, Tester procedures
   * - R7
     - A cross-coupled level shifter keeps whatever state the supply ramp leaves.
     - minor
     - Ratioed single-ended shifter: an input at 0 V, also with VDDD absent, selects normal mode.
     - channel and supply benches ramp both supplies; crossing runs channel_vdd_first and channel_no_vddd
       (Crossing runs)
   * - R8
     - Random flops at power-up select a test mode in 15 of 16 states.
     - minor
     - RST_N is the power-on reset, 200 kOhm pull-downs on the four access pins, benches hold RST_N low
       from t = 0.
     - channel, supply, testmode and modes benches; row logic_reset, the Icarus reset test, in
       ``signoff run signoff/errnull.toml``
   * - R9
     - The input polarity was not named.
     - minor
     - INP on M2 (drain B), INN on M1.
     - channel bench (gain of +10)
   * - R10
     - The 1 GH servo resonated with the INN capacitance near 9 Hz.
     - minor
     - 1 F at the servo node and gain read as V(OUT)/(V(INP) - V(INN)).
     - offset, cmrr and drift benches
   * - R11
     - Default RELTOL is coarser than 50 uV on 0.1 V nodes.
     - minor
     - reltol 1e-6 and vntol 1e-9 in the offset and drift decks. The testmode transient runs at reltol 1e-5
       and trtol 7; trtol 20 had given the same pad error to 0.1 uV at tt (seed 1) but stopped at two
       crossing corners (Design notes, Test-mode transient at cold crossings). The modes transient, whose
       rows are millivolts and microamps, runs at reltol 3e-5.
     - offset, drift, testmode and modes benches
   * - R12
     - CMRR mode put the inputs up to 0.38 V and measures resistor matching.
     - minor
     - CMRR mode reports channel CMRR with both sense pins driven; the amplifier's CMRR is screened in offset
       mode at 0.05 V and 0.3 V.
     - modes bench loads CMRR mode and prints cmrr_mode_error_mv; datasheet, Tester procedures
   * - R13
     - Amplifier benches omitted the network load.
     - minor
     - 110 kOhm to 0.109 V on OUT in the amplifier benches.
     - offset, openloop, cmrr and drift benches
   * - R14
     - M11 is not saturated at 0.109 V and 125 C.
     - minor
     - The first two stages keep the gain; M11 is 380/0.5 um at 180 uA (see F4).
     - openloop bench, offset-mode loop at every corner
   * - R15
     - Slew near 1.3 V/us.
     - minor
     - Each channel step is held 20 us; the model will carry the slew limit.
     - channel bench; model bench, row model_settling
   * - R16
     - The supply bench subtracted load current that a class-A stage does not add.
     - minor
     - I(VDD) plus I(VDDD) is reported as measured, with the ADC load at Vsense = 0; IBIAS has its own source.
     - supply bench, row quiescent_current
   * - C1
     - A wiring slip leaves INN on NETN in offset mode. The pad reads 11 Vos and a reference taken as
       V(OUT) - V(INP) reads the same, so the error reads zero.
     - serious
     - The reference is V(INN) - V(INP) at the amplifier's own pins in the same run. In true unity gain this
       is the offset, and any other feedback connection fails the row.
     - testmode bench, row pad_agreement. With tests/faults/offset_mode_inn_on_netn.patch applied to a copy,
       ``signoff sim signoff/errnull.toml testmode --corner tt`` gave pad errors of 1184 to 7421 uV over the 5
       seeds, against 0.36 to 4.3 uV without it. The patch is not a CI fault, since it reruns 15 slow runs.
   * - C2
     - The control values of the four modes were not tabulated, and bias and CMRR modes had no transistor
       bench.
     - serious
     - The mode table below fixes TM_OFFSET, TM_SHORT, TM_ATEST and TM_BIAS for each code. The modes bench
       loads code 10, then 11, and prints the ATEST voltage error in CMRR mode and the monitor current in bias
       mode, each held by a row of the project's own.
     - modes bench, rows cmrr_mode_readout and bias_mode_current
   * - C3
     - The offset spread, phase margin and bandwidth rows are set on the extracted core, but the benches run
       the schematic.
     - serious
     - These rows use errnull_amp with the LVS-matched extracted netlist of errnull_core, mismatch included,
       once the core is drawn; the bench then fails if that netlist is absent. Until then they run on the
       schematic and say so.
     - signoff/errnull.toml gives errnull_core its layout key, so every row simulates the LVS-matched
       extraction; signoff/errnull_core.toml holds core_offset_sigma on it
   * - F1
     - The core, output and bias sheets showed a grid of devices with a label on every pin, so the signal could
       not be followed from INP and INN to D.
     - minor
     - errnull_output and errnull_bias are drawn by hand as wired sheets, VDD at the top and the signal from
       left to right, with the reason for each size beside its device. The core's sheet is typed out by
       scripts/xschem_sheet.py with tail, pair, loads, clamp, filter and second stage in their places and A and
       B mirrored; every unit stays its own device.
     - tests/test_sheets.py netlists each sheet and compares devices, sizes and nets with the table; each
       sheet was rendered with xschem --svg and the picture was read
   * - F2
     - Noise at 1 kHz was 48.2 nV/rtHz for the channel and 39.1 for the amplifier (tt), and the bench did not
       say which devices made it.
     - serious
     - The noise bench prints the five largest input-referred contributions. The pair and the load mirror led;
       the pair units became 54/1.5 um (648 um2 per side) and the loads 10/12 um (960 um2 per side), with A at
       0.45 V.
     - noise bench, row noise_1khz (README, Results; the design step in Design notes, Noise above 40
       nV/rtHz)
   * - F3
     - Drift was taken from the two end temperatures, so an offset that bows between them reads as flat.
     - minor
     - The drift bench sweeps six temperatures from -40 C to 125 C and takes (max - min) / 165 C.
     - tests/test_measure.py: a bowed curve whose end-point drift is zero gives a box drift above zero; row
       offset_drift_stretch
   * - F4
     - The unity-gain bandwidth had 0.49 MHz of margin at ff_hot on the schematic, before extraction added
       capacitance on A, B, G and S1.
     - serious
     - The core is drawn and every row runs on its extraction. The filter from A to M5 and the larger output
       stage (M11 380/0.5 um at 180 uA) leave 2.84 MHz at ff_hot on the extraction.
     - openloop bench at each corner, schematic and extracted, in the README's results table; rows
       unity_gain_bandwidth and phase_margin
   * - F5
     - On a machine without scipy, pytest and matplotlib, make sim stopped in a post script and make test found
       no pytest.
     - serious
     - requirements.txt lists the Python packages; make sim and make test install them first with pip, and
       .ci/run calls the same make requirements.
     - .ci/run on a clean clone with an empty HOME
   * - F6
     - The offset-mode loop was broken by a voltage at OUT, a low-impedance node, which read 58.9 degrees where
       the true loop gave 58.3 and hid a plateau of 0.56 to 0.77 from 3 to 9 MHz.
     - serious
     - Both loops are measured by double injection (voltage and current at the same break, Middlebrook), and
       the bench prints the gain margin beside each phase margin, with the voltage-only figure beside it.
     - openloop bench (pm_deg, gm_db, pm_offset_mode_deg, gm_offset_mode_db); tests/test_measure.py checks the
       combination on a loop with a known answer
   * - F7
     - The slew boost M13 is an NMOS follower and can't conduct with OUT near the top of the range (at
       OUT = 2.2 V its source sits too high for its gate), so a step towards the top might slew on M12's current
       alone.
     - minor
     - The model's slew limits are fitted by direction and its pull-up limit by output level. The boost acts
       below 2.20 V at tt, 1.86 V at ss_cold and 2.55 V at ff_hot. A step from 1.7 V to 2.2 V settles in 3.33,
       3.17 and 3.61 us against 3.38, 3.24 and 3.65 us for 0.7 V to 1.7 V, because the first stage sets the
       slew and M12 alone drives the ADC load faster, so the boost needed no change. The datasheet gives the
       range.
     - model bench at every corner (boost_top_v, t_settle_top_transistor_us), row model_settling
   * - F8
     - The decoder's gate netlist reached the channel benches through a 400-line Verilog parser of the
       project's own, with its own tokenizer, where a stock writer could serve.
     - minor
     - OpenROAD's write_cdl writes it from the synthesised gates against the kit's CDL, whose pin order equals
       the kit's SPICE for every cell, after VDDD and VSS are added as ports (scripts/decoder_netlist.tcl).
       Yosys write_spice was not used, because the kit's cell Verilog has no supply pins.
     - channel and testmode benches on the new netlist; tests/test_logic_netlist.py; the logic bench and reset
       test also run on the synthesised gates
   * - F9
     - In offset mode OUT follows the forced input, so the shift of the pad reading between two common modes is
       the common-mode term plus the change of V(OUT)/A. Worked through on the schematic at ff_hot, the reading
       moved 8.4 uV between 0.05 V and 0.3 V (an apparent 89.5 dB, most of it below 0.1 V where M11 nears
       triode) while the true common-mode shift was 0.42 uV (116 dB), so a screen at 0.05 V judged gain.
     - serious
     - The screen forces SENSE_P at 0.109 V, the offset reading itself, and at 0.3 V, and passes a shift of
       at most 18.5 uV: 0.191 V times 1/85 dB plus 1/A at the lowest offset-mode gain (90.9 dB, ff_hot, OUT at
       0.109 V), plus the 1 GOhm meter's loading through the 12 kOhm ATEST path at most.
     - testmode bench (cm_shift_uv, cm_shift_amp_uv, cm_apparent_db), row offset_mode_cmrr_screen at every
       corner on 5 seeds; the datasheet's offset-mode procedure
   * - F10
     - The offset-mode procedure averaged each meter for 5 us. From .noise of the offset-mode connection the
       difference of two such readings has 8.40 uV rms (7.13 uV on one reading), most of it flicker noise, so
       the CMRR screen at 18.5 uV rejected about 4 % of good dies and passed about half of those just under
       85 dB. The testmode transient is noiseless and can't show it.
     - serious
     - The noise bench prints the rms of one reading and of the difference of two, for averaging times of 5,
       100 and 200 us. Both offset-mode procedures now average for 100 us: 2.63 uV rms on the difference, so
       the largest shift of the screen's seeds (README, Results) sits more than 5 of those sigmas under
       18.5 uV. The limit is unchanged.
     - noise bench at tt (offset_reading_100us_uv, offset_difference_100us_uv), tests of
       errnull.measure.reading_noise on white and flicker noise; the datasheet's offset-mode procedure
   * - F11
     - The core's 2 pF filter cmim lay over 519.6 um2 of M3's gate and 319.2 um2 of M4's, and its TopMetal1
       over 510.1 against 287.5 um2, a systematic offset that no model carries.
     - serious
     - The capacitor sits left of the filter strips, off every array. scripts/kit_rules.py compares each
       side's gate area of a matched pair under MIM, TopMetal1 and TopMetal2, found from the layout's own
       nets and port labels, and fails on a difference over 0.5 % of the gate.
     - make rules on the core (gates INN and INP, the mirrors on B), the mux (drains INP and INN) and the
       bias block (the mirror on IMON), 0 against 0 um2 on each; failing GDS cases in both orders in
       tests/test_kit_rules.py
   * - F12
     - The channel's 20 mV had no budget under mismatch: the offset screen's 16.5 mV at OUT, the network's
       ratio mismatch times (10/11)(V_CM − VREF) and VREF's drop added past it on dies that pass every screen.
     - serious
     - The tester screens the channel's error at zero shunt voltage in CMRR mode with both pins at 0 V, at
       16 mV (row cmrr_mode_readout, tightened from 25 mV and moved from 0.109 V to 0 V). The gain error keeps
       4 mV through network_gain_error (0.4 %). R1 is four 10 kOhm units, two strings of two in parallel.
     - modes bench, row cmrr_mode_readout (README, Results); network bench, row network_gain_error (README,
       Drawn leaves)
   * - F13
     - The gain error and the channel CMRR were reported only without mismatch.
     - minor
     - The network bench prints each seed's gain error, zero-signal error at 0 V and 0.3 V, and channel CMRR,
       and the datasheet gives their least, median and greatest over 30 seeds at each corner.
     - network bench (signoff run signoff/errnull_network.toml); scripts/network_spread.py and its tests
   * - F14
     - The datasheet gave the sense pins 0 to 0.3 V while its own procedure forces SENSE_P at −0.1 V.
     - minor
     - The operating conditions give SENSE_P from −0.1 V and SENSE_N from 0 V, each to 0.3 V, and state the
       range the pins tolerate (−0.3 V to VDD + 0.3 V, set by the mux's junctions, not simulated).
     - datasheet, operating conditions
   * - F15
     - The clamp level was stated as 0.35, 0.40 and 0.45 V in different files.
     - minor
     - One figure everywhere: A at 0.45 V by design (10 uA through the 45 kOhm clamp reference above a VGS
       matched to MC), measured 0.411 V at ff_hot, 0.447 V at tt and 0.484 V at ss_cold. The design notes
       give the reason (load headroom at ff_hot).
     - openloop bench (node_a) at every corner, every leaf extracted
   * - F16
     - The logic bench's mode check ran the model with no offset and accepted an offset reading within
       ±5 mV, so a swapped sign or a factor of 2 passed.
     - minor
     - The mode deck runs twice, with the model's offset at +0.8 mV and at −0.8 mV, and the offset-mode
       reading must return it within ±0.2 mV.
     - logic_sim bench, row logic_bench
   * - F17
     - signoff's table labels the channel's rows "met on the schematic" although the analog leaves are
       extracted.
     - minor
     - The README says what the label means in this configuration (the rows whose bench runs the whole
       channel, whose runs also hold the decoder's standard cells from the kit's netlists) and how to read a
       run's cells.spice to see which netlist ran. signoff is not changed.
     - README, Results
   * - F18
     - The delivered model had default parameters that match no corner, and the fitted sets lived only in a
       run folder.
     - minor
     - ``make model-params`` writes a model card for each corner beside the model (model/errnull_channel_tt,
       _ss_cold, _ff_hot.spice) and sets the model's defaults to the tt set. The model bench also settles the
       step with the committed card of its corner and prints committed_settling_error_pct.
     - model bench at every corner; tests/test_model_params.py checks each card and that the defaults equal
       the tt card
   * - P3
     - The high-side range did not fit a shunt in a rail: pins within VDD - 0.35 V to VDD fail a
       bidirectional shunt, the amplifier's span was misstated, and a rail live while VDD is down
       forward-biases the mux's p+ drains into VDD.
     - serious
     - The rail is a bench source of its own between VDD - 0.3 V and VDD, never above VDD + 0.3 V, with
       SENSE_P on the rail, the amplifier's span VDD - 0.5 V to VDD - 0.15 V, the channel rows at both ends of
       the rail and a sequencing rule in the datasheet.
     - channel and CMRR benches of signoff/errnull_hs.toml, the high side's crossing run rail_first
   * - L1
     - INN ran over every pair unit's gate strap (88.7 um2 of Metal1 and 136.2 um2 of poly) and INP beside them
       (11.9 um2 and none), so the inputs' capacitances differed and INN coupled to INP's gates.
     - minor
     - Both tracks run below the straps, INN on the nearer line in rows 1 and 3 and INP in rows 2 and 4, each
       over 6.1 um2 of Metal1 and no poly.
     - ``signoff run signoff/errnull_core.toml`` (pex); C(INP), C(INN) and their coupling before and after in
       the design notes (INN over the pair's gate straps)
   * - L2
     - The clamp currents MIG and MIB sat 21.9 um apart and were not in the kit-rule pair list.
     - minor
     - MIG and MIB as two 2/20 um units each, G B B G between dummies in one row, checked as the pair
       ``mirror:G``. M5 and M6 as M5 M6 M6 M5, and M7 and M8 as one device with fingers M7 M8 M8 M7.
     - ``make rules`` on errnull_core (pairs gates:INN,INP, mirror:B and mirror:G); core_offset_sigma in
       ``signoff run signoff/errnull_core.toml``
   * - L3
     - The low side's Miller capacitors have their bottom plates on N1 and D, the high-impedance side.
     - minor
     - None for the low side, whose extracted loops meet their rows. The high-side output stage puts the
       bottom plates of Cc1's four units and of Cc2 on OUT: its extraction lists OUT as the second terminal of
       all five cap_cmim, and OUT carries about 0.21 pF of their plates' and wiring's capacitance against the
       20 pF load.
     - closed: hs_output_phase_margin of ``signoff run signoff/errnull_hs_output.toml``, 71.6 to 72.1 degrees
       on the extracted stage, and phase_margin of errnull_hs with every leaf extracted, 70.7 to 71.2 degrees,
       both in the ``.ci/run`` of commit b2fd036
   * - L4
     - The noise and the offset sigma were stated with two values each in different documents.
     - minor
     - Each figure of the sign-off stands once, in the README's results with the run that made it, and the
       datasheet's electrical table is written from the same run. Other documents refer to them, and a figure
       of an earlier design step names its own run.
     - reading the README, the datasheet, the design notes and this table
   * - L5
     - The crossings ran with only the core extracted.
     - minor
     - The crossings repeated for both channels with every drawn leaf extracted, the high side's shared network,
       level shifters and pull-downs included.
     - ``python3 scripts/crossings.py --side low`` and ``--side high`` (Crossing runs)
   * - H1
     - CI's summed CPU time could not fit 2 cores in 120 minutes: three serial mode loads in each of 30
       testmode transients cost most of it.
     - serious
     - The testmode decks keep the offset-mode frame at reltol 1e-5, and the modes decks take the CMRR and bias
       frames at reltol 3e-5. The transient and loop decks use the KLU solver. .ci/run starts configurations
       only as far as the cores allow. Rows, corners, seeds and faults stay.
     - ``/usr/bin/time -v bash .ci/run``, summed CPU time and each configuration's share in the README
       (Continuous integration); timings in the design notes (Test-mode decks' CPU time)
   * - H2
     - The high-side readings sit near 3 V, where reltol 1e-5 allows about 30 uV.
     - minor
     - One run at reltol 1e-6 outside CI repeats the high side's offset-mode deck with the sign-off's seeds and
       corners.
     - ``signoff sim crossings/errnull_hs_crossings.toml testmode_fine``, compared in the design notes
       (High-side readings at reltol 1e-6)
   * - H3
     - A 1 GOhm meter near 3 V draws up to 3.2 nA, which the pad and short paths turn into tens of uV.
     - minor
     - The high side's bench and tester procedure use meters of 10 GOhm or more.
     - hs_testmode bench, rows pad_agreement and offset_mode_cmrr_screen of errnull_hs; datasheet, High-side
       channel, Tester procedures
   * - H4
     - A p-tap ring alone can't meet LU.b for the high-side NMOS pair.
     - minor
     - p-tap columns between every two unit columns of the pair, alike on every side, and a p-tap ring round
       the array.
     - closed: ``make rules`` on errnull_hs_core finds every N+ point within 11.90 um of a substrate tie (LU.b
       allows 20 um), and the kit's DRC passes in ``signoff run signoff/errnull_hs_core.toml``, both in the
       ``.ci/run`` of commit b2fd036
   * - H5
     - The core repairs broke the patches of two planted faults.
     - minor
     - Both patches made again against the repaired script.
     - fault layout_pair_gate_on_inp of errnull_core (caught by LVS) and fault clamp_source_width of errnull
       (caught by systematic_offset)
   * - F19
     - Slow transistors, wcs cmim, 3.0 V and 125 C never ran together; there the low-side bandwidth was
       1.948 MHz.
     - serious
     - Cc1's units from 65 to 62 um; that corner added to both crossing files.
     - crossing runs, openloop
   * - F20
     - In both cores the filter capacitor's TopVia1 lay half outside TopMetal1, and signoff's DRC passed it.
     - serious
     - Every TopVia1 is drawn by one primitive with a 2 um TopMetal1 pad round it; scripts/kit_rules.py lists
       each contact and via not wholly inside both its conductors.
     - make rules, tests/test_kit_rules.py

Mode controls
-------------

.. list-table::
   :header-rows: 1

   * - Mode
     - Code
     - TM_OFFSET
     - TM_SHORT
     - TM_ATEST
     - TM_BIAS
   * - normal
     - 00
     - 0
     - 0
     - 0
     - 0
   * - offset
     - 01
     - 1
     - 1
     - 1
     - 0
   * - CMRR
     - 10
     - 0
     - 1
     - 1
     - 0
   * - bias
     - 11
     - 0
     - 0
     - 0
     - 1

TM_OFFSET takes INP from SENSE_P and INN from OUT, TM_SHORT closes SENSE_N to SENSE_P, TM_ATEST puts OUT on
the pad node and TM_BIAS puts IMON there. TM_ATEST and TM_BIAS are never both set.
