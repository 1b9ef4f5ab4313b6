# errnull

errnull is an untrimmed precision current-sense channel for a battery-charger PMIC on IHP SG13G2. It amplifies
the voltage of a low-side shunt (up to ±100 mV) by 10 around a 1.2 V reference and drives the chip's ADC
(20 pF in parallel with 100 kΩ), so OUT = VREF + 10 (SENSE_P − SENSE_N). Its offset is low enough without trim
because of a composite input stage: a PMOS pair on an NMOS mirror whose drains are clamped by a second PMOS pair,
which forces the two drains to track and removes the mirror's systematic offset without common-mode feedback.
A serial test-access port lets the tester read every die's offset on a pad.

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
```

Every analog device is an sg13_hv MOS, an rppd resistor or a cap_cmim capacitor, on 3.0 V to 3.6 V from −40 °C
to 125 °C. The decoder is SystemVerilog synthesised to sg13g2_stdcell on the 1.2 V core supply, and its
transistor netlist runs in every channel bench. A Verilog-A model of the channel, fitted to the transistors at
each corner, serves system simulation and the records too long for transistors.

The datasheet (`doc/datasheet.rst`) is the user guide for the integrator and the test engineer: pins, operating
conditions, electrical characteristics with the run behind each figure, the main curves, and the tester
procedure of each test mode.

## Results

Figures from `signoff run signoff/errnull.toml` in the `.ci/run` of commit 42a9e5d, which ended
SIGNOFF PASS for both configurations. Every row simulates the LVS-matched extraction of
the drawn errnull_core with the other blocks from their schematics, mismatch included where a row has samples.
Each row holds at every corner that it names; the corner column gives the worst one. Rows that are not met, and
parts not built yet, are listed in `signoff/pending`.

| row | what | limit | worst | corner |
|---|---|---|---|---|
| channel_typical | error against VREF + 10 Vsense, share of 2 V | at most 1 %FS | 0.0583 %FS | tt |
| channel_corners | the same at every corner | at most 1 %FS | 0.0645 %FS | ff_hot |
| offset_sigma | input offset sigma, 30 seeds | at most 1500 uV | 327.8 uV | tt |
| systematic_offset | offset with no mismatch | at most 200 uV | 6.8 uV | ff_hot |
| dc_gain | open-loop DC gain | at least 90 dB | 107.1 dB | ff_hot |
| phase_margin | unity gain, 20 pF and 100 kOhm | at least 50 deg | 73.8 deg | ss_cold |
| unity_gain_bandwidth | unity-gain bandwidth | at least 2 MHz | 2.65 MHz | ff_hot |
| offset_mode_phase_margin | offset-mode loop with network, ADC and tester | at least 50 deg | 71.4 deg | ff_hot |
| cmrr_median | share of 15 seeds with CMRR at 100 Hz of 85 dB or more | at least 0.5 | 1 | every corner |
| pad_agreement | offset-mode pad reading against the amplifier's own offset, 5 seeds | at most 50 uV | 4.6 uV | ff_hot |
| quiescent_current | I(VDD) + I(VDDD) at Vsense = 0 with the ADC load | at most 400 uA | 295.7 uA | tt |
| cmrr_mode_readout | CMRR mode, ATEST against VREF, 5 seeds | at most 25 mV | 6.9 mV | ff_hot |
| bias_mode_current | bias mode, monitor current, 5 seeds | 9 to 11 uA | 10.03 to 10.43 uA | every corner |
| cmrr_median_stretch | share of 15 seeds with CMRR of 100 dB or more (stretch) | at least 0.5 | 1 | every corner |
| offset_drift_stretch | share of 15 seeds with box drift of 5 uV/C or less (stretch) | at least 0.5 | 1 | tt |
| noise_1khz | input noise at 1 kHz (stretch) | at most 40 nV/rtHz | 39.93 nV/rtHz | tt |
| offset_mode_cmrr_screen | offset-mode reading shift from 0.109 V to 0.3 V, 5 seeds | at most 18.5 uV | 4.16 uV | ff_hot |
| model_settling | 1% settling of a gain-of-10 step, Verilog-A model against transistors | at most 15 % | 3.07 % | ss_cold |
| logic_bench | decoder bench in Icarus, and the four modes with the model in ngspice | 0 failures | 0 | - |
| logic_reset | unknown outputs after reset, Icarus | 0 | 0 | - |
| logic_setup_slack | decoder flow, slow and fast corners, 5% derate | at least 0 ns | 795.78 ns | slow |
| logic_hold_slack | the same | at least 0 ns | 0.17 ns | fast |
| logic_route | routing violations of the decoder | 0 | 0 | - |

The loops on the schematic core and on its extraction, from `signoff sim signoff/errnull.toml openloop --corner
CORNER` with and without `--schematic` (gain margins beside the phase margins, both loops by double
injection). Extraction moves the bandwidth by under 1.1% (up, at every
corner) and the phase margins by under 0.6 degrees.

| corner | netlist | UGB | phase margin | gain margin | offset-mode phase margin | offset-mode gain margin |
|---|---|---|---|---|---|---|
| tt | schematic | 2.79 MHz | 74.3 deg | 10.4 dB | 72.4 deg | 10.7 dB |
| tt | extracted | 2.80 MHz | 74.0 deg | 10.5 dB | 72.1 deg | 10.7 dB |
| ss_cold | schematic | 3.00 MHz | 74.1 deg | 11.3 dB | 73.3 deg | 11.3 dB |
| ss_cold | extracted | 3.02 MHz | 73.8 deg | 11.4 dB | 73.0 deg | 11.3 dB |
| ff_hot | schematic | 2.63 MHz | 74.6 deg | 8.9 dB | 71.8 deg | 9.9 dB |
| ff_hot | extracted | 2.65 MHz | 74.1 deg | 8.9 dB | 71.4 deg | 9.9 dB |

The crossings beyond the three corners (sf and fs, fast and hot at low supply, transistors against passives,
VDD before VDDD, the inputs at 0 V and 0.3 V) are recorded in `doc/crossings.rst`.

## Drawn core

errnull_core, the composite input stage, is drawn by `layout/errnull_core.py` from the kit's PCells and is
109.8 by 198.7 um. The pair's 16 units (54/1.5 um in 6 fingers) form a 4 by 4 common centroid in common
centroid: each quad of two M1 and two M2 units is a common centroid of its own, and the two kinds of quad sit
crosswise (rows M1 M2 M2 M1, M2 M1 M1 M2, M2 M1 M1 M2, M1 M2 M2 M1). Every unit has the same orientation, a ring
of 20 dummies surrounds the array, and the pair shares one n-well with a grid of n-taps at VDD. The tail units sit
in a row above, symmetric about the pair. The loads M3 and M4 (10/12 um) repeat the pattern with dummies inside a
p-tap grid at VSS. The clamp, the clamp currents MIG and MIB, the second pair M5 and M6 and its mirror M7 and M8
lie below. A and B leave the arrays on mirrored Metal2 tracks and Metal3 trunks of the same length, and part only
below the loads, where A goes to the clamp and the filter and B to M6 and MIB. The filter's rppd strips lie to the
left, and its 2 pF cmim covers the centre of the load array.

![errnull_core layout](doc/errnull_core_layout.png)

```
make layout                              # writes build/gds/errnull_core.gds
signoff run signoff/errnull_core.toml    # kit DRC, LVS and the core's own row on the extraction
make rules                               # LU.b and wide-metal spacing, the project's own script
```

`signoff run signoff/errnull_core.toml` ends SIGNOFF PASS: zero DRC errors in the kit's deck, an LVS match, and
core_offset_sigma of 327.8 uV against at most 1500 uV (sigma of 30 fixed seeds at tt, extracted core). A
planted routing slip (one M1 unit's gate taken to INP, `tests/faults/layout_pair_gate_on_inp.patch`) is caught
by LVS. `make rules` finds the farthest N+ point 6.84 um from a substrate tie (LU.b allows 20 um) and no space
beside a wide line under its rule on Metal1 to Metal5 (the core has no TopMetal2).

## Planted faults

Each planted fault is a patch in `tests/faults/` that `signoff run` applies to a copy of the project, rebuilds,
and must see caught by the check named here.

| fault | slip | caught by |
|---|---|---|
| clamp_source_width | the clamp current source into B drawn and typed 16 um long instead of 20 um | systematic_offset, extracted core |
| miller_cap_length | the outer Miller capacitor Cc1 typed 13 um long instead of 130 um | phase_margin |
| layout_pair_gate_on_inp | one M1 unit's gate routed to INP in the drawn core | LVS of errnull_core |
| decoder_key_bit | one bit of the decoder's key inverted in the RTL | logic_bench |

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
make records   # long records on the Verilog-A model, written to doc/model_records.rst
make crossings # the crossing runs, written to doc/crossings.rst
```

`make decoder` writes `build/errnull_decoder.spice` from the synthesised gates with OpenROAD's `write_cdl`,
in the kit's pin order, with VDDD and VSS added as ports. Yosys's `write_spice` does not fit, because the kit's
cell Verilog has no supply pins.

`make signoff` runs the whole sign-off, and `bash .ci/run` does what CI does: it installs the packages, builds
everything from source, runs the tests and `signoff run` on each configuration, and prints `signoff/pending`.
While you design, run one bench at one corner with `signoff sim signoff/errnull.toml BENCH --corner tt`.

## Layout of the repository

| path | contents |
|---|---|
| `xschem/` | leaf cells as xschem schematics; errnull_output, errnull_bias, errnull_lvlshift and errnull_pulldown are drawn by hand, and errnull_core, errnull_network and errnull_mux are typed out from the device table beside them by `scripts/xschem_sheet.py` (`make sheets`) |
| `spice/` | errnull_amp and errnull_channel, the hand-written levels above the leaf cells |
| `layout/` | `errnull_core.py`, the KLayout script that draws the core from the kit's PCells (`make layout` writes `build/gds/errnull_core.gds`) |
| `rtl/` | the test-access decoder |
| `model/` | the channel's Verilog-A model (`make model` compiles it with OpenVAF) |
| `flow/` | the decoder's configuration and constraints for the stock OpenROAD flow |
| `scripts/` | decoder synthesis and its SPICE netlist by OpenROAD's CDL writer, the decoder's bench (`make logic`) and flow (`make flow`), the model bench, schematic typing, the kit-rule check (`make rules`), the crossing runs (`make crossings`), the datasheet's curves (`make curves`) and table, and the model's records (`make records`) |
| `benches/` | ngspice decks, one per bench, and the bench loads; `benches/logic/` holds the decoder's SystemVerilog bench, reset test and mode deck |
| `crossings/` | the configuration of the crossing corners and the power-up variants of the channel bench, outside CI |
| `errnull/` | measurements that the benches' post scripts, the model bench, the curves and the records run |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest tests, the planted faults and the test cases |
| `doc/` | the datasheet, the model guide and records, the design review, the design notes, the crossing runs, and the curves and layout pictures |

## Blocks

| block | form | ports |
|---|---|---|
| errnull_channel | SPICE | VDD VSS VDDD SENSE_P SENSE_N VREF IBIAS OUT ATEST TCK TDI TLD RST_N |
| errnull_amp | SPICE | VDD VSS INP INN OUT IBIAS IMON |
| errnull_core | xschem, drawn | VDD VSS INP INN B D VBT1 VBT2 VBC VBI |
| errnull_output | xschem | VDD VSS B D OUT VBO |
| errnull_bias | xschem | VDD VSS IBIAS VBT1 VBT2 VBC VBI VBO IMON |
| errnull_network | xschem | SENSE_P SENSE_N VREF OUT NETP NETN VSS |
| errnull_mux | xschem | VDD VSS NETP NETN SENSE_P SENSE_N OUT ATEST IMON INP INN OFF OFF_B SHORT SHORT_B ATST ATST_B BIAS BIAS_B |
| errnull_lvlshift | xschem | VDD VSS IN EN EN_B |
| errnull_pulldown | xschem | PIN VSS |
| errnull_decoder | SystemVerilog | TCK TDI TLD RST_N TM_OFFSET TM_SHORT TM_ATEST TM_BIAS |
| errnull_channel_model | Verilog-A | VDD VSS SENSE_P SENSE_N VREF IBIAS OUT ATEST OFF SHORT ATST BIAS |

The network has a VSS port for the substrate under its rppd units. IBIAS is a 10 µA reference current that is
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
