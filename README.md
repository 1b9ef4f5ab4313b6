# errnull

errnull is an untrimmed precision current-sense channel for a battery-charger PMIC on IHP SG13G2, in two
versions. Each amplifies the voltage of a shunt (up to ±100 mV) by 10 around a 1.2 V reference and drives the
chip's ADC (20 pF in parallel with 100 kΩ), so OUT = VREF + 10 (SENSE_P − SENSE_N). Neither has trim. The offset
stays low because of a composite input stage: a differential pair on a current mirror whose drains are clamped
by a second pair, which forces the two drains to track and removes the mirror's systematic offset without
common-mode feedback. A serial test-access port lets the tester read every die's offset on a pad.

| channel | senses | sense pins | input stage |
|---|---|---|---|
| errnull_channel (low side) | a shunt between the load and ground | −0.1 V to 0.3 V | PMOS pair on an NMOS mirror, PMOS clamp |
| errnull_hs_channel (high side) | a shunt between a supply rail (VDD − 0.3 V to VDD) and its load | VDD − 0.4 V to VDD + 0.1 V | NMOS pair on a PMOS mirror, PMOS clamp near VDD − 0.45 V |

Both channels share the network, the level shifters, the pull-downs and the decoder, cell for cell. Each has
an amplifier of its own (errnull_amp or errnull_hs_amp, from a core, an output stage and a bias block), and
the high side has a mux of its own whose PMOS halves are sized for inputs near VDD.

```
SENSE_P ──┬─────────────────────┐
SENSE_N ──┼──┐                  │
VREF ─────┼──┼── network ── NETP, NETN ──┐
          │  └──── short ────────────────┤
          └──────────────────────────────┤
                                         mux ── INP, INN ── amp ──┬── OUT ── ADC
IBIAS ── bias ──────────── IMON ─────────┤                        │
                                         └── 10 kΩ ── ATEST ◄─────┘
TCK TDI TLD RST_N ── pull-downs ── decoder (VDDD) ── level shifters (VDD) ── mux controls

shared by both channels: network, pull-downs, decoder, level shifters
each channel's own: amp (core, output stage, bias) and mux
```

Every analog device is an sg13_hv MOS, an rppd resistor or a cap_cmim capacitor, on 3.0 V to 3.6 V from −40 °C
to 125 °C. The decoder is SystemVerilog synthesised to sg13g2_stdcell on the 1.2 V core supply, and its
transistor netlist runs in every channel bench. One Verilog-A model serves both channels, with a parameter set for
each channel and corner fitted to the transistors, for system simulation and the records too long for
transistors.

The datasheet (`doc/datasheet.rst`) is the user guide for the integrator and the test engineer: pins, operating
conditions, electrical characteristics with the run behind each figure, the main curves, and the tester
procedure of each test mode.

## Results

Every figure here comes from the `.ci/run` of commit 6cc7390 on a clean clone with an empty HOME (Continuous
integration, below), in which every configuration ended SIGNOFF PASS.

Both channels (`signoff run signoff/errnull.toml` and `signoff run signoff/errnull_hs.toml`): every row
simulates the LVS-matched extractions of all seven analog leaves of its channel, with each unit's fingers joined
into its schematic device (Drawn leaves, below), the estimated wire loads between the leaves (in errnull_amp,
errnull_hs_amp and the two channel netlists), which stand for the wiring of a top level that is not drawn, and
the decoder's gates, mismatch included where a row has samples. `signoff/pending` is empty.

Each row holds at every corner that it names; the corner columns give the worst one. The high side's amplifier
inputs sit at VDD − 0.5 V to VDD − 0.15 V where the low side's sit at 0 V to 0.3 V, and its channel rows run with
the rail at VDD − 0.3 V and at VDD.

| row | what | limit | low side | corner | high side | corner |
|---|---|---|---|---|---|---|
| channel_typical | error against VREF + 10 Vsense, share of 2 V | at most 1 %FS | 0.0583 %FS | tt | 0.108 %FS | tt |
| channel_corners | the same at every corner | at most 1 %FS | 0.0645 %FS | ff_hot | 0.143 %FS | ff_hot |
| offset_sigma | input offset sigma, 30 seeds | at most 1500 uV | 330.9 uV | tt | 280.5 uV | tt |
| systematic_offset | offset with no mismatch | at most 200 uV | 6.8 uV | ff_hot | 34.6 uV | ff_hot |
| dc_gain | open-loop DC gain | at least 90 dB | 107.0 dB | ff_hot | 123.9 dB | ff_hot |
| phase_margin | unity gain, 20 pF and 100 kOhm | at least 50 deg | 69.0 deg | ff_hot | 70.7 deg | ff_hot |
| unity_gain_bandwidth | unity-gain bandwidth | at least 2 MHz | 2.84 MHz | ff_hot | 2.71 MHz | ss_cold |
| offset_mode_phase_margin | offset-mode loop with network, ADC and tester | at least 50 deg | 66.4 deg | ff_hot | 73.4 deg | ss_cold |
| cmrr_median | share of 15 seeds with CMRR at 100 Hz of 85 dB or more | at least 0.5 | 1 | every corner | 1 | every corner |
| pad_agreement | offset-mode pad reading against the amplifier's own offset, 5 seeds | at most 50 uV | 4.57 uV | ff_hot | 5.40 uV | ss_cold |
| quiescent_current | I(VDD) + I(VDDD) at Vsense = 0 with the ADC load | at most 400 uA | 295.9 uA | tt | 293.7 uA | tt |
| cmrr_mode_readout | CMRR mode, ATEST against VREF, 5 seeds | at most 16 mV | 8.76 mV | ff_hot | 6.77 mV | ss_cold |
| bias_mode_current | bias mode, monitor current, 5 seeds | 9 to 11 uA | 10.01 to 10.38 uA | every corner | 9.88 to 10.25 uA | every corner |
| offset_mode_cmrr_screen | offset-mode reading shift across the input span, 5 seeds | at most 18.5 uV (low), 31.2 uV (high) | 3.87 uV | ff_hot | 2.79 uV | ss_cold |
| cmrr_median_stretch | share of 15 seeds with CMRR of 100 dB or more (stretch) | at least 0.5 | 0.93 | ff_hot | 0.93 | ff_hot |
| offset_drift_stretch | share of 15 seeds with box drift of 5 uV/C or less (stretch) | at least 0.5 | 1 | tt | 1 | tt |
| noise_1khz | input noise at 1 kHz (stretch) | at most 40 nV/rtHz | 39.70 nV/rtHz | tt | 39.08 nV/rtHz | tt |
| model_settling | 1% settling of a gain-of-10 step, Verilog-A model against transistors | at most 15 % | 3.34 % | ss_cold | 6.45 % | ss_cold |
| logic_bench | decoder bench in Icarus, and the four modes with the model in ngspice | 0 failures | 0 | - | the low side's | - |
| logic_reset | unknown outputs after reset, Icarus | 0 | 0 | - | the low side's | - |
| logic_setup_slack | decoder flow, slow and fast corners, 5% derate | at least 0 ns | 795.78 ns | slow | the low side's | - |
| logic_hold_slack | the same | at least 0 ns | 0.17 ns | fast | the low side's | - |
| logic_route | routing violations of the decoder | 0 | 0 | - | the low side's | - |

The CMRR-mode readout is taken at 0 V on the low side and with both pins on the rail, at VDD − 0.3 V and at VDD, on
the high side. The offset-mode CMRR screen moves SENSE_P from 0.109 V to 0.3 V on the low side and from VDD − 0.5 V
to VDD − 0.15 V on the high side, whose wider step and 10 GOhm meters give the limit of 31.2 uV (datasheet,
High-side channel, Tester procedures). Both channels share the decoder, so its rows are held once, by errnull.toml.

signoff's tables in `build/signoff/errnull/spec/table.md` and `build/signoff/errnull_hs/spec/table.md` label
some of these rows "met on the schematic" and the others "met". In a configuration of kind models the label does
not tell you that the analog leaves ran from their schematics. In this run the rows labelled "met on the schematic"
are exactly those whose bench instantiates the channel (channel, testmode, modes, supply, noise), and their runs
also hold the decoder's sg13g2_stdcell gates, which enter as the kit's transistor netlists and have no layout here.
The rows of the amplifier benches (offset, openloop, cmrr, drift) read "met". To confirm which netlist a run used,
open that run's `cells.spice` (for example `build/signoff/errnull_hs/spec/channel/tt/cells.spice`): an extracted
leaf has `pre_layout=0` on every device and the extraction's capacitors (`Cw0`, `Cw1`, ...), and keeps the
schematic's device names because its fingers are joined into them, while a schematic leaf has neither. In this
run all seven analog leaves of each channel are extracted in every bench.

Each drawn leaf has a configuration of its own, with the kit's DRC, LVS and one row simulated on its extraction
(the other leaves from their schematics). Figures from `signoff run signoff/errnull_BLOCK.toml` in the same CI run,
each SIGNOFF PASS:

| configuration | row | limit | worst | corner | area |
|---|---|---|---|---|---|
| errnull_core | core_offset_sigma, 30 seeds | at most 1500 uV | 326.4 uV | tt | 29994 um2 |
| errnull_output | output_phase_margin | at least 50 deg | 69.0 deg | ff_hot | 26798 um2 |
| errnull_bias | bias_dc_gain | at least 90 dB | 107.1 dB | ff_hot | 3695 um2 |
| errnull_network | network_gain_error, 30 seeds | at most 0.4 % | 0.191 % | ff_hot | 10155 um2 |
| errnull_mux | mux_pad_agreement, 5 seeds | at most 50 uV | 5.46 uV | ff_hot | 2233 um2 |
| errnull_lvlshift | lvlshift_levels, VDD 3.0 and 3.6 V | at most 0.1 V | 0.67 uV | ff_hot, 3.0 V | 270 um2 |
| errnull_pulldown | pulldown_open_pin | at most 0.1 V | 0.034 V | ss_cold | 1450 um2 |
| errnull_hs_core | hs_core_offset_sigma, 30 seeds | at most 1500 uV | 278.8 uV | tt | 43060 um2 |
| errnull_hs_output | hs_output_phase_margin | at least 50 deg | 71.6 deg | ss_cold | 29388 um2 |
| errnull_hs_bias | hs_bias_dc_gain | at least 90 dB | 123.7 dB | ff_hot | 9863 um2 |
| errnull_hs_mux | hs_mux_pad_agreement, 5 seeds (the project's own row, with the limit of mux_pad_agreement) | at most 50 uV | 6.33 uV | ss_cold | 2233 um2 |

The loops, the channel error and the supply current with every leaf from its schematic (`signoff sim
signoff/errnull.toml BENCH --corner CORNER --schematic` on the sources of commit 84df72a) and with every leaf
extracted (the CI run above, and `signoff sim` without `--schematic` on the same sources for the supply current at
ss_cold and ff_hot, whose row runs at tt only). Both loops are measured by double injection, with gain margins
beside the phase margins. Extraction raises the bandwidth by 0.4 to 1.1 %, moves the phase margins by under 0.5
degrees, the channel error by under 0.0001 %FS and the supply current by under 0.3 uA.

| corner | netlist | UGB | phase margin | gain margin | offset-mode phase margin | offset-mode gain margin | channel error | supply current |
|---|---|---|---|---|---|---|---|---|
| tt | schematic | 2.98 MHz | 69.6 deg | 10.2 dB | 67.8 deg | 10.4 dB | 0.0583 %FS | 295.7 uA |
| tt | extracted | 3.00 MHz | 69.4 deg | 10.1 dB | 67.6 deg | 10.4 dB | 0.0583 %FS | 295.9 uA |
| ss_cold | schematic | 3.19 MHz | 69.6 deg | 11.1 dB | 68.9 deg | 11.0 dB | 0.0539 %FS | 294.2 uA |
| ss_cold | extracted | 3.21 MHz | 69.6 deg | 11.0 dB | 68.7 deg | 11.0 dB | 0.0540 %FS | 294.4 uA |
| ff_hot | schematic | 2.82 MHz | 69.4 deg | 8.7 dB | 66.7 deg | 9.6 dB | 0.0645 %FS | 298.3 uA |
| ff_hot | extracted | 2.84 MHz | 69.0 deg | 8.6 dB | 66.4 deg | 9.6 dB | 0.0645 %FS | 298.4 uA |

The high side's loops and channel error at each corner, first with its own core, output stage, bias block and mux
from their schematics (the CI run of commit c3a08f2), then with every leaf extracted (the run of errnull_hs.toml
above). The clamp loop's margin comes from the same openloop run; the supply current runs at tt only.

| corner | netlist | UGB | phase margin | gain margin | offset-mode phase margin | offset-mode gain margin | clamp-loop phase margin | channel error |
|---|---|---|---|---|---|---|---|---|
| tt | own leaves from schematics | 2.75 MHz | 71.2 deg | 9.0 dB | 74.7 deg | 9.4 dB | 78.0 deg | 0.108 %FS |
| tt | every leaf extracted | 2.77 MHz | 71.2 deg | 9.3 dB | 74.1 deg | 9.4 dB | 77.8 deg | 0.108 %FS |
| ss_cold | own leaves from schematics | 2.72 MHz | 71.0 deg | 10.4 dB | 73.8 deg | 10.0 dB | 78.3 deg | 0.0846 %FS |
| ss_cold | every leaf extracted | 2.71 MHz | 71.2 deg | 10.8 dB | 73.4 deg | 10.0 dB | 78.1 deg | 0.0848 %FS |
| ff_hot | own leaves from schematics | 2.78 MHz | 71.2 deg | 7.2 dB | 75.2 deg | 8.3 dB | 77.4 deg | 0.144 %FS |
| ff_hot | every leaf extracted | 2.82 MHz | 70.7 deg | 7.5 dB | 74.1 deg | 8.3 dB | 77.2 deg | 0.143 %FS |

The crossings beyond the three corners (sf and fs, fast and hot at low supply, transistors against passives,
slow transistors and passives hot, VDD before VDDD, the inputs at both ends of their span) are recorded for both
channels in `doc/crossings.rst`, with the high side's run with the rail live while VDD ramps from 0. The low
side's ran at commit 84df72a and the high side's at commit e2dd520, with every leaf extracted and joined, 56 and
68 runs with no miss. The drawn high-side leaves' own benches are the decks that
those runs hold (openloop for the output stage and the bias block, the offset deck's operating point for the core,
and the offset-mode frame of testmode for the mux), so these are their crossings too.

## Drawn leaves

Every analog leaf is drawn by a short KLayout script of its own in `layout/`, which places the kit's PCells one
at a time. The drawing primitives (a rectangle, a via stack, a PCell placed by its corner, a tap strip, two by two cmim units with their plates joined) live in
`layout/draw.py`. Every port is labelled on metal in the block's top cell.

| leaf | size | matching |
|---|---|---|
| errnull_core | 151.0 x 198.7 um | pair and loads each a 4 by 4 common centroid in common centroid with a dummy ring; INP and INN tracks alike against the gate straps; clamp currents G B B G between dummies in one row; M5 M6 M6 M5 and M7 M8 M8 M7; the filter cmim left of the filter strips, off both arrays |
| errnull_output | 191.4 x 140.0 um | M11 in 38 fingers over a wide source strip; Cc1 as four 62 um cmim units (the kit allows 5625 um2 a MIM); D and B off OUT's wide metal |
| errnull_bias | 77.2 x 47.8 um | NMOS mirror units in one row about the diode MN0 with dummies; the monitor copy MIM beside MP1; MCRa/b drawn like the core's MC |
| errnull_network | 94.1 x 108.0 um | 28 units of 10 kOhm in one row, P and N in mirrored slots, R1 and R2 of each side centred on the row, a dummy at each end |
| errnull_mux | 26.0 x 85.8 um | M1 to M4 (to INP) the mirror image of M5 to M8 (to INN) with mirrored tracks |
| errnull_lvlshift | 15.9 x 16.9 um | one shifter, to be placed four times at the level above |
| errnull_pulldown | 17.6 x 82.6 um | five 40 kOhm units in series with a dummy at each end |
| errnull_hs_core | 213.9 x 201.3 um | NMOS pair and PMOS loads each a 4 by 4 common centroid in common centroid with a dummy ring; p-tap columns between the pair's unit columns and a p-tap ring round them; the loads, the clamp and M7 M8 M8 M7 in one n-well; clamp currents G B B G between dummies; M5 M6 M6 M5; INP and INN tracks alike against the gate straps; the filter cmim left of both arrays |
| errnull_hs_output | 209.9 x 140.0 um | M11 (PMOS) in 64 fingers over a wide source strip at VDD; Cc1 as four 62 um cmim units and Cc2 with every bottom plate on OUT; D and B off OUT's wide metal |
| errnull_hs_bias | 204.0 x 48.3 um | PMOS mirror units in one row with the diode MP1 at the centre, the monitor copy MIM and MP4 beside it, dummies at the ends; the VBI diode and the clamp-reference sinks interleaved between dummies; MCRa/b drawn like the core's MC |
| errnull_hs_mux | 26.0 x 85.8 um | the low-side mux's script with the NETP and NETN PMOS at 4/0.4 um and the short's PMOS at 10/0.4 um in two fingers |

The core's pair (16 units of 54/1.5 um in 6 fingers) forms a 4 by 4 common centroid in common centroid: each
quad of two M1 and two M2 units is a common centroid of its own, and the two kinds of quad sit crosswise. A and B
leave the arrays on mirrored Metal2 tracks and Metal3 trunks of the same length. R1 of the network is two strings
of two units in parallel on each side, which brings the gain error's sigma under 0.1 %.

![errnull_core layout](doc/errnull_core_layout.png)

The high-side core is the low-side core's arrangement with NMOS and PMOS exchanged. Its pair of 16 units of
40/4 um in 5 fingers sits on the substrate, so a p-tap column runs beside every unit column and a p-tap ring
encloses the array alike on every side, which keeps every N+ point within 11.9 um of a tie (LU.b allows 20 um).

![errnull_hs_core layout](doc/errnull_hs_core_layout.png)

```
make layout                               # writes build/gds/BLOCK.gds for every drawn leaf
make pictures                             # redraws doc/BLOCK_layout.png
signoff run signoff/errnull_core.toml     # kit DRC, LVS and the block's own row on its extraction
make rules                                # LU.b, wide-metal spacing, cuts in their metals, matched pairs
```

`make rules` runs `scripts/kit_rules.py` on every drawn leaf. It finds the farthest N+ point from a substrate tie
(LU.b allows 20 um), the space beside each wide line, every contact and via that is not wholly inside both its
conductors (the kit's enclosure rules, TV1.d among them, measure only the edges of a cut that lie inside its
conductor, so a cut across a metal's edge passes signoff's DRC), and, for both channels' cores, muxes and bias
blocks, the gate area of each side of a matched pair under MIM and under TopMetal, which must be equal: a MIM
plate shifts the thresholds under it, which the kit's models do not carry. Every leaf passes with 0 violations.

Each drawn leaf's own configuration simulates Magic's extraction as `signoff extract` writes it, one device a
finger. Both channels' configurations simulate the same extraction with each schematic device's fingers joined
back into it and the dummies whose four terminals share one net left out (`make merged`, by
`scripts/merge_extraction.py`, into `build/merged/`). Every extracted capacitor stays, the junction areas are
summed over the fingers, and signoff matches each joined netlist against the schematic before it simulates it. With the fingers one by one, a modes run of the high side took 160 s of CPU against 105 s
on the joined netlists, and a CMRR run 18.1 s against 6.3 s (design notes, Fingers one by one in the channel
runs).

## Planted faults

Each planted fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the project, rebuilds,
and must see caught by the check named here.

| fault | slip | caught by |
|---|---|---|
| clamp_source_width | the clamp current source into B (both its units in the clamp row) drawn and typed 16 um long instead of 20 um | systematic_offset, every leaf extracted |
| miller_cap_units | the outer Miller capacitor Cc1 left as one 62 um unit of four, in the sheet and the layout alike | output_phase_margin of errnull_output, the output stage extracted |
| layout_pair_gate_on_inp | one M1 unit's gate routed to INP in the drawn core | LVS of errnull_core |
| decoder_key_bit | one bit of the decoder's key inverted in the RTL | logic_bench |
| hs_filter_cap_size | the high-side core's filter capacitor typed and drawn 3.6 by 3.6 um instead of 36 by 36 um, about 20 fF instead of 2 pF | unity_gain_bandwidth of errnull_hs, every leaf extracted |
| hs_layout_pair_gate_on_inp | one M1 unit's gate routed to INP in the drawn high-side core | LVS of errnull_hs_core |

## Getting started

You need the machine's EDA tools (ngspice, xschem, Yosys with read_slang, KLayout with its Python module in
`$PYTHON_EXE`, the IHP SG13G2 kit under `$PDK_ROOT`)
and `signoff`, the project's sign-off command, which runs the benches at every corner and holds each figure to
the specification. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means
that everything that failed is on the pending list.

```
make sim     # builds the netlists and runs the channel bench at the typical corner
make test    # builds and runs the tests (pytest)
```

Further targets run what CI leaves out or what you need while you work:

```
make logic     # decoder bench, reset test and mode check with the channel model
make flow      # decoder through the stock OpenROAD flow, and doc/errnull_decoder_layout.png
make curves    # runs the benches behind the datasheet's curves and draws doc/*.png
make curves-hs # the same for the high-side channel, doc/hs_*.png
make records   # long records on the Verilog-A model, written to doc/model_records.rst
make crossings # the crossing runs, written to doc/crossings.rst
make pictures  # the layout pictures in doc/
make datasheet # the datasheet's electrical table and network spread, from the last make signoff
make model-params # fits the model at each corner and writes model/errnull_channel_CORNER.spice and model/errnull_hs_channel_CORNER.spice
```

`make decoder` writes `build/errnull_decoder.spice` from the synthesised gates with OpenROAD's `write_cdl`,
in the kit's pin order, with VDDD and VSS added as ports. Yosys's `write_spice` does not fit, because the kit's
cell Verilog has no supply pins.

`make signoff` runs the whole sign-off, and `bash .ci/run` does what CI does: it installs the packages, builds
everything from source, runs the tests and `signoff run` on each configuration, and prints `signoff/pending`.
While you design, run one bench at one corner with `signoff sim signoff/errnull.toml BENCH --corner tt`.

## Continuous integration

`.ci/run` installs the packages, builds everything from source, runs the tests and `make rules`, then runs
`signoff run` on each configuration in `signoff/`, the two channels first and the blocks after them, and prints
`signoff/pending` last. It starts configurations only as far as the cores allow: two at a time with half the
cores each on a machine of 4 cores or more, and one at a time on all of them below that, because signoff's `-j`
counts the cores of one configuration only. Each log is printed whole as it ends, with the configuration's wall
time and CPU time.

The `.ci/run` of commit b2fd036 on a clean clone with `../shared` beside it and an empty HOME, under
`/usr/bin/time -v` on 8 cores, took 18.4 minutes of wall time and 7406 s of CPU time, user plus system over
every child (123.4 core-minutes). Every one of the 13 configurations ended SIGNOFF PASS, and `signoff/pending`
was empty. Installing, building, the 417 tests and `make rules` took 171 s of that CPU time. Each
configuration's wall time and CPU time, from its own log line:

| configuration | wall | CPU | share of CI's CPU |
|---|---|---|---|
| errnull | 926 s | 3435 s | 46.4 % |
| errnull_hs | 868 s | 3266 s | 44.1 % |
| errnull_output | 35 s | 96 s | 1.3 % |
| errnull_core | 28 s | 95 s | 1.3 % |
| errnull_hs_core | 20 s | 64 s | 0.9 % |
| errnull_pulldown | 20 s | 49 s | 0.7 % |
| errnull_hs_output | 16 s | 47 s | 0.6 % |
| errnull_network | 12 s | 41 s | 0.5 % |
| errnull_bias | 13 s | 39 s | 0.5 % |
| errnull_hs_bias | 11 s | 35 s | 0.5 % |
| errnull_mux | 7 s | 26 s | 0.4 % |
| errnull_hs_mux | 7 s | 25 s | 0.3 % |
| errnull_lvlshift | 6 s | 16 s | 0.2 % |

Runs times CPU for every bench of the two channels in the same run. A run is one ngspice process (or one
command bench) on one core, and its time is the span of its run folder's files, which the CPU time follows
because no core ran two of them at once. A fault reruns its row at every corner that the row names.

| bench | errnull runs | per run | CPU | errnull_hs runs | per run | CPU |
|---|---|---|---|---|---|---|
| modes | 15 | 110 s | 1643 s | 15 | 111 s | 1661 s |
| testmode | 15 | 74 s | 1109 s | 15 | 75 s | 1128 s |
| cmrr | 45 | 4.0 s | 180 s | 45 | 2.5 s | 112 s |
| model | 3 | 45 s | 135 s | 3 | 40 s | 120 s |
| noise | 1 | 116 s | 116 s | 1 | 59 s | 59 s |
| channel | 3 | 21 s | 64 s | 3 | 31 s | 93 s |
| openloop | 3 | 9.7 s | 29 s | 3 | 8.1 s | 24 s |
| offset | 33 | 0.7 s | 24 s | 33 | 0.5 s | 17 s |
| drift | 15 | 1.4 s | 20 s | 15 | 1.2 s | 18 s |
| logic_flow | 1 | 51 s | 51 s | - | - | - |
| logic_sim | 1 | 22 s | 21 s | - | - | - |
| supply | 1 | 12 s | 12 s | 1 | 15 s | 15 s |
| faults | 2 | - | 26 s | 1 | - | 16 s |

The blocks' benches are short: errnull_core's core bench 30 runs of 2.8 s, errnull_hs_core's 30 of 1.7 s, the
openloop of errnull_output, errnull_bias, errnull_hs_output and errnull_hs_bias 3 runs each of 15.4, 10.7, 13.2
and 8.9 s, errnull_network's network bench 90 runs of 0.4 s, errnull_pulldown's pulldown bench 3 of 11.4 s, the
mux benches of both muxes 15 runs of 1.5 s and errnull_lvlshift's shifter bench 6 of 0.8 s. The rest of each
configuration's CPU time is the kit's DRC, LVS and extraction and signoff itself.

CI's summed CPU time is held to 160 core-minutes, so that a machine with 2 cores finishes in about 80 minutes.
Each attempt was a `.ci/run` of the commit named on a clean clone on 8 cores:

| commit | change | CPU | wall | verdict |
|---|---|---|---|---|
| 252178b | testmode decks split into the offset frame and the modes decks (reltol 3e-5, trtol 3), KLU for the transient and loop decks, configurations started only as far as the cores allow | 170.9 core-minutes | 29.7 min | every configuration SIGNOFF PASS |
| bd4b0c4 | modes decks at trtol 5, the Miller-capacitor fault on errnull_output's loop, the noise curve's sweep out of the noise bench | 160.8 core-minutes | 26.3 min | errnull_hs SIGNOFF FAIL: one modes run stopped with 'timestep too small' |
| c3a08f2 | modes decks back at trtol 3 | 158.4 core-minutes | 26.0 min | every configuration SIGNOFF PASS |
| 8d22387 | the mode frames' generator and documents, the decks unchanged | 214.6 core-minutes | not recorded | every configuration SIGNOFF PASS |
| 0b26e2d | the high side's four own leaves drawn with their configurations, both channels on the joined extractions | 127.6 core-minutes | 19.1 min | errnull SIGNOFF FAIL: one CMRR seed at ss_cold found no operating point |
| b2fd036 | CMRR decks with every node tied to ground through 1 TOhm | 123.4 core-minutes | 18.4 min | every configuration SIGNOFF PASS |
| 09f8064 | the low side's Cc1 as four 62 um units instead of 65 um | 233.7 core-minutes | 34.5 min | every configuration SIGNOFF PASS; one drift seed on ngspice's transient operating point |
| 6cc7390 | the low-side drift deck's nodes tied to ground through 1 TOhm, and the datasheet's edge limit for TCK and TLD | 270.7 core-minutes | 39.5 min | every configuration SIGNOFF PASS |
| eac7392 | both output stages' Cc1 units drawn by one primitive, the GDS unchanged | 216.5 core-minutes | 32.4 min | every configuration SIGNOFF PASS, every row's worst figure as in the run of 6cc7390 |
| f433481 | both cores' filter-capacitor TopVia1 wholly inside TopMetal1, and `make rules` listing cuts outside their conductors | 185.7 core-minutes | 27.3 min | every configuration SIGNOFF PASS, 422 tests, every row's worst figure equal to the run of 6cc7390's to the digits given above |
| 0727c95 | every TopVia1 drawn by one primitive with its TopMetal1 pad, the GDS unchanged | 176.3 core-minutes | 25.6 min | every configuration SIGNOFF PASS, 422 tests, every row's worst figure as in the run of f433481 |

The run of commit 8d22387 took 30 to 40 % more CPU time in every configuration than the same decks in the run of
commit c3a08f2 on the same machine, for no reason found. The runs of commits 09f8064 and 6cc7390 took about twice the CPU time of
the run of commit b2fd036 in every configuration, the high side's too, whose sources had not changed (errnull_hs
6148 s and 7250 s against 3266 s, each modes run 215 s and 260 s against 111 s). On the same day one high-side
testmode run at tt, alone on the idle machine, took 121 s of CPU against 75 s per run in the run of commit
b2fd036, so the machine ran slower that day. Neither run was repeated on 2 cores. With the high side's own leaves drawn and every finger
simulated as a device of its own, one errnull_hs run took 6054 s of CPU beside the high side's crossing runs,
and CI could not have held its 160 core-minutes. The joined extractions brought each channel near 55 core-minutes (design notes, Fingers one by one
in the channel runs). The run of commit c3a08f2 pinned to 2 cores of this machine (`taskset -c 0,1`, so `nproc`
gives 2 and one configuration runs at a time with `-j 2`) took 87.4 minutes of wall time and summed 168.2
core-minutes, with every configuration SIGNOFF PASS. The `.ci/run` of commit c8d45b8, which holds the same design
and benches as commit b2fd036, pinned the same way to 2 cores took 62.4 minutes of wall time and summed 7049 s of
CPU (117.5 core-minutes), with every one of the 13 configurations SIGNOFF PASS and `signoff/pending` empty:
errnull took 1641 s of that wall time, errnull_hs 1663 s and the eleven leaves 325 s. A machine of 2 cores
as fast as on that day therefore finishes CI within its 120 minutes. No 2-core run was made on the day of the runs of
commits 09f8064 and 6cc7390. At the speed of one run alone on that day (1.6 times the time of a run inside the
run of commit b2fd036) the 2-core run would take about 100 minutes, and at the 270.7 core-minutes of the run of
commit 6cc7390, whose eight busy cores slowed one another more, about 135 minutes; both are estimates.
The design notes give the timings behind each change (Test-mode decks' CPU time).

## Layout of the repository

| path | contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics; errnull_output, errnull_bias, errnull_lvlshift, errnull_pulldown, errnull_hs_output and errnull_hs_bias are drawn by hand, and errnull_core, errnull_network, errnull_mux, errnull_hs_core and errnull_hs_mux are typed out from the device table beside them by `scripts/xschem_sheet.py` (`make sheets`) |
| `spice/` | errnull_amp, errnull_channel, errnull_hs_amp and errnull_hs_channel, the hand-written levels above the leaf cells |
| `layout/` | one KLayout script for each drawn leaf, which places the kit's PCells, and `draw.py`, the drawing primitives they share (`make layout` writes `build/gds/BLOCK.gds`); `errnull_hs_mux.py` draws the low-side mux's script with wider PMOS switches |
| `rtl/` | the test-access decoder |
| `model/` | the channel's Verilog-A model (`make model` compiles it with OpenVAF), and the fitted parameter card of each corner, generated by `make model-params` |
| `flow/` | the decoder's configuration and constraints for the stock OpenROAD flow |
| `scripts/` | decoder synthesis and its SPICE netlist by OpenROAD's CDL writer, the decoder's bench (`make logic`) and flow (`make flow`), the model bench and its parameter cards (`make model-params`), schematic typing, the kit-rule check (`make rules`), the extractions with their fingers joined (`make merged`), the crossing runs (`make crossings`), the datasheet's curves (`make curves`), table and network spread, and the model's records (`make records`) |
| `benches/` | ngspice decks, one per bench, the high side's named hs_BENCH, and the bench loads; `benches/logic/` holds the decoder's SystemVerilog bench, reset test and mode deck |
| `crossings/` | each channel's configuration of the crossing corners, the power-up variants of its channel bench, the high side's headroom, rail-first and pin-current decks, and its offset-mode deck at reltol 1e-6, outside CI |
| `errnull/` | measurements that the benches' post scripts, the model bench, the curves and the records run |
| `signoff/` | each channel's configuration (errnull, errnull_hs) and one for each drawn leaf, the locked limits and the pending list |
| `tests/` | pytest tests, the planted faults and the test cases |
| `doc/` | the datasheet, the model guide and records, the design review, the design notes, the crossing runs, and the curves and layout pictures |

## Blocks

| block | form | ports |
|---|---|---|
| errnull_channel | SPICE | VDD VSS VDDD SENSE_P SENSE_N VREF IBIAS OUT ATEST TCK TDI TLD RST_N |
| errnull_amp | SPICE | VDD VSS INP INN OUT IBIAS IMON |
| errnull_core | xschem, drawn | VDD VSS INP INN B D VBT1 VBT2 VBC VBI |
| errnull_output | xschem, drawn | VDD VSS B D OUT VBO |
| errnull_bias | xschem, drawn | VDD VSS IBIAS VBT1 VBT2 VBC VBI VBO IMON |
| errnull_network | xschem, drawn | SENSE_P SENSE_N VREF OUT NETP NETN VSS |
| errnull_mux | xschem, drawn | VDD VSS NETP NETN SENSE_P SENSE_N OUT ATEST IMON INP INN OFF OFF_B SHORT SHORT_B ATST ATST_B BIAS BIAS_B |
| errnull_lvlshift | xschem, drawn | VDD VSS IN EN EN_B |
| errnull_pulldown | xschem, drawn | PIN VSS |
| errnull_decoder | SystemVerilog | TCK TDI TLD RST_N TM_OFFSET TM_SHORT TM_ATEST TM_BIAS |
| errnull_hs_channel | SPICE | VDD VSS VDDD SENSE_P SENSE_N VREF IBIAS OUT ATEST TCK TDI TLD RST_N |
| errnull_hs_amp | SPICE | VDD VSS INP INN OUT IBIAS IMON |
| errnull_hs_core | xschem, drawn | VDD VSS INP INN B D VBT1 VBT2 VBC VBI |
| errnull_hs_output | xschem, drawn | VDD VSS B D OUT VBO |
| errnull_hs_bias | xschem, drawn | VDD VSS IBIAS VBT1 VBT2 VBC VBI VBO IMON |
| errnull_hs_mux | xschem, drawn | VDD VSS NETP NETN SENSE_P SENSE_N OUT ATEST IMON INP INN OFF OFF_B SHORT SHORT_B ATST ATST_B BIAS BIAS_B |
| errnull_channel_model | Verilog-A | VDD VSS SENSE_P SENSE_N VREF IBIAS OUT ATEST OFF SHORT ATST BIAS |

The high-side channel uses the low side's errnull_network, errnull_lvlshift, errnull_pulldown and errnull_decoder,
the same files. The network has a VSS port for the substrate under its rppd units. IBIAS is a 10 µA reference current that is
driven into the pin, and VREF is a 1.2 V reference with up to 100 Ω of source resistance.

## Test modes

The decoder shifts an 8-bit frame, MSB first, from TDI on rising TCK edges while TLD is low, and loads it on a
rising TCK edge with TLD high. The upper six bits must be the key 100101, otherwise normal mode is loaded. RST_N
low selects normal mode.

| mode | code | frame | INP, INN from | SENSE_N to SENSE_P | ATEST shows | tester |
|---|---|---|---|---|---|---|
| normal | 00 | any other | NETP, NETN | open | nothing | none |
| offset | 01 | 10010101 | SENSE_P, OUT | shorted | OUT | forces SENSE_P at 0.109 V, reads V(ATEST) − V(SENSE_N) with meters of 1 GΩ or more |
| CMRR | 10 | 10010110 | NETP, NETN | shorted | OUT | forces both sense pins, reads ATEST |
| bias | 11 | 10010111 | NETP, NETN | open | IMON | holds ATEST at 1.0 V and reads the 10 µA monitor current |

The high-side channel keeps the codes and frames. In offset mode the tester forces SENSE_P at
VDD − (VDD + 0.3)/11, the amplifier's input level with the rail at VDD − 0.15 V, and reads with meters of 10 GΩ or
more. In CMRR mode a relay ties both sense pins to one force, read at VDD − 0.3 V and at VDD. Bias mode is
unchanged. The datasheet's High-side channel section gives each procedure.
