Design notes
============

Each note is a failure met while the channel was built, with its cause and the fix. Figures name the bench and
corner that gave them (``signoff sim signoff/errnull.toml BENCH --corner CORNER``).

Tail cascode in triode
----------------------
The first bias put VBT2 at 1.81 V, so the tail node T1 sat at 2.98 V and M9 had 0.32 V across it against 0.4 V
of overdrive. The cascode bias diode MP2 was made 1/10 of the tail unit (2/4 um), which puts T1 near 2.7 V at tt.

Unity-gain bandwidth under 2 MHz
--------------------------------
With 3 um long pair units at 10 uA per side the pair ran near strong inversion (gm1 about 0.2 mS), and with
Cc1 near 15 pF the loop crossed at 1.2 to 1.9 MHz. The pair units became 40/1.5 um (the same 60 um2 each), the
tail 40 uA, M11 went to W/L = 500 for gm11 near 2 mS, and Cc1 to 90 x 90 um. The openloop bench now gives
2.8 MHz and 73 degrees at tt, 2.5 MHz at ff_hot.

Loop gain flat near 0 dB
------------------------
Measured by double injection, the unity-gain loop sat on a plateau of 0.56 to 0.77 from 3 to 9 MHz at ff_hot,
so the gain margin was about 6 dB and the crossing moved with small changes. Rc1 was first blamed and cut from
10 to 2 kOhm, which did not remove it. The cause is node A, which drove M5 directly: above the clamp loop's
crossover (gm(MC)/C(G)) A no longer follows the mirror, and the pair's signal current reaches M5 at a level of
about I1/(2 IC) beside the Miller path, with no roll-off. A filter of 100 kOhm of rppd and 2 pF of cmim (RF1,
RF2, CF) now takes A to M5 at DC only, with its corner near 0.8 MHz. Cc1 became 130 x 130 um, Cc2 30 x 30 um and
Rc1 1 kOhm. The openloop bench then gave 74.6 degrees, 2.63 MHz and 8.9 dB of gain margin at ff_hot (schematic),
and the plateau is gone.

Gain margin under 10 dB at ff_hot
---------------------------------
With the filter in place the output pole limited the gain margin at ff_hot to about 6 dB. M12 now sets 180 uA
in the output stage and M11 is 380/0.5 um in 38 fingers, which moves the output pole up: 8.9 dB of gain margin
at ff_hot, 10.5 dB at tt and 11.4 dB at ss_cold on the extracted core (openloop, gm_db).

Load headroom at ff_hot
-----------------------
With A at 0.35 V (35 kOhm in the clamp reference) M3 and M4 kept only 0.06 V of VDS - VDSsat at ff_hot, where
the bcs rppd corner also lowers A. With the loads at L = 12 um (the noise repair) their VDSsat rose too. The
reference is now 45 kOhm, so A is set at 0.45 V, the one figure that the sheets and the datasheet give. It
sits at 0.447 V at tt, 0.411 V at ff_hot and 0.484 V at ss_cold (openloop, node_a, every leaf extracted), and M3
kept 0.115 V of VDS - VDSsat at ff_hot in the last run that could still probe it by name (openloop, ff_hot,
schematic). The plan's 0.35 V is not used, because it leaves the loads too close to triode at ff_hot.

Offset-mode loop gain with the wrong sign
-----------------------------------------
Breaking the offset-mode loop at INN gave a loop gain of -2300. The network feeds OUT back to SENSE_N, and the
short and the tester's 50 Ohm force carry it to INP with a gain of 4.6e-4, a positive loop whose gain exceeds 1
once the INN loop is opened. The whole loop is negative, so the bench now injects at the amplifier's output,
where both paths are inside the measured loop (pm_offset_mode_deg 67 degrees at tt).

CMRR mode with SENSE_N open
---------------------------
With only SENSE_P forced, the SENSE_N half of the network returns its current through the short, about 11 uA
across 0.8 kOhm, which moves OUT by about 80 mV per volt of common mode. CMRR mode needs both sense pins forced,
and the testmode bench closes a tester relay onto SENSE_N before it reads ATEST.

Test-mode transient too slow
----------------------------
At reltol 1e-6 one testmode run took 6 minutes of CPU. At 1e-4 a TCK edge stopped the run with 'timestep too
small', and so did trtol 50. At reltol 1e-5 and trtol 20, with 1 pF pads on the logic pins and a 92 us run,
one run takes about 160 s and the pad error matches the 1e-4 run to 0.1 uV. The bench later moved to trtol 7 (see
Test-mode transient at cold crossings). Nearly 90% of the time is spent
loading device equations, most of them the decoder's transistors.

rppd unit length
----------------
A 2 um wide rppd of 67 um is 8.7 kOhm at res_typ. The 10 kOhm unit is 77.1 um (9.998 kOhm in an op run).

Noise above 40 nV/rtHz
----------------------
The channel gave 48.2 nV/rtHz at 1 kHz and the amplifier alone 39.1 nV/rtHz (noise, tt, schematic). The noise
bench now prints the five largest input-referred contributions at 1 kHz: the pair M1 and M2 at 23.6 nV/rtHz
each, the load mirror at 18.1 and the network's input resistors R1P and R1N at 13.4 each. Both leading causes
lie in the core. The clamp currents MIG and MIB (4/10 um then) were not among the five, and were still
lengthened to 4/20 um, which lowers their gm and so the noise current they put into G and B. The pair units
became 54/1.5 um in 6 fingers (648 um2 per side, from 480) and the load units 10/12 um (960 um2 per side, from
640), with A raised to 0.45 V to keep the loads saturated. The channel then gave 39.93 nV/rtHz and the
amplifier 30.36; the pair is 20.0 nV/rtHz per side, R1P and R1N 13.4 each and M4 12.0 (noise, tt, schematic).
With the core alone extracted the channel gave 39.93 nV/rtHz again (noise, tt, the core's first drawing).
There the pair's units carry the extraction's device numbers, so the bench lists them one by one (the largest
at 4.2 nV/rtHz) and the network resistors come first. The figure with every leaf extracted is the sign-off's
(README, Results). Summed over its units the pair is still the largest part (schematic run above), and the
network's 10 kOhm input resistors are set by the gain and the input range.

Headroom probes lost on the extraction
--------------------------------------
The openloop bench printed VDS - VDSsat of M1 to M4 from device probes such as
@n.xamp1.xcore.xm1a.nsg13_hv_pmos[vds]. The extracted core renumbers its devices, so ngspice stopped with 'no
such device'. The bench now prints node voltages (node_a, node_g and vsd_pair, the pair's source to drain), and
a device out of saturation shows as lost gain in dc_gain at every corner and crossing.

Kit flip-flops under default solver settings
--------------------------------------------
In a hand run of a three-flop chain of the kit's cells with ngspice's default settings, flops changed state on
the wrong clock edge, and other settings stopped with 'timestep too small' a few microseconds after an edge.
That run was fixed with method=gear maxord=1 trtol=1. The channel benches toggle no clock, and the testmode deck
(gear, reltol 1e-5, trtol 20) loads the offset, CMRR and bias frames correctly at every corner, which its three
rows would show if a frame were lost.

Operating point by the transient fallback
-----------------------------------------
At ss_cold the operating points of the openloop and channel benches converged only by ngspice's transient
fallback (gmin and source stepping failed, with singular-matrix warnings on the bias node of one amplifier
copy), and at ss with bcs passives the openloop bench failed outright. With every node tied to ground through
1 TOhm (.option rshunt=1e12) both converge directly. The figures at ss_cold are unchanged apart from the clamp
loop's phase margin, which read 79.2 degrees from the fallback's operating point and 77.5 from the direct one
(openloop, ss_cold, extracted core).

Test-mode transient at cold crossings
-------------------------------------
At trtol 20 the testmode run stopped at a TCK edge with 'timestep too small' (trouble with node tck) at ss
with bcs passives and at sf, both at -40 C and 3.0 V. The 1 TOhm ties cured the first but not the second,
and gmin 1e-11 did not help. At trtol 7 the runs at sf_cold, sf_hot, fs_cold and ss_bcs_cold all finish, with
pad errors of 0.92 to 1.07 uV (testmode, no mismatch).

Model step from an operating point
----------------------------------
The first step deck of the model bench started the transistor channel from a DC operating point with the
supplies at their final values. The operating point came back as NaN on every node and the transient stopped
with 'timestep too small' at the initial time point (model, tt). The deck now ramps VDD, VDDD, IBIAS and VREF
from zero over 10 us, as the channel bench does, and the first step comes at 25 us, where OUT has been still
since 15 us.

Loop fit with one doublet
-------------------------
A model with a dominant pole, one pole-zero doublet and a pole pair missed the loop gain of errnull_amp by up to
0.5 dB and 2 degrees between 100 kHz and 1 MHz, where the gain-of-10 loop crosses over (model, tt). The loop
has a lagging doublet near 0.8 MHz, the corner of the filter from A to M5, and the fit needs a leading one near
2 MHz as well. The model now has two doublets, and the fit holds within 0.12 dB and 0.53 degrees down to -15 dB
(11.9 MHz).

Slew read at the start of an edge
---------------------------------
An open-loop slew run gave 2.06 V/us rising from 0.3 to 0.8 V just after the output left the low rail, against
1.56 V/us higher up (model, tt). In a closed-loop run at a gain of 8 each edge still starts with a fast jump of
about 0.35 V through Rc1 and Cc1, so a rising window from 0.4 to 0.9 V read 1.46 V/us. The bench now takes the
model's slews late in each edge, rising from 1.7 to 2.2 V and falling from 0.9 to 0.4 V (1.58 and 1.57 V/us at
tt), and prints the two early windows beside them.

Meter loading in the CMRR screen
--------------------------------
The first offset-mode screen run read a shift of 2.72 uV between 0.109 V and 0.3 V at tt while the amplifier's
own pins moved by 0.79 uV (testmode, no mismatch). The 1 GOhm meter on ATEST draws V(ATEST)/1 GOhm through the
10 kOhm ATEST path, which lowers the reading by 1.1 uV at 0.109 V and 3.0 uV at 0.3 V. The screen's limit
carries this term for at most 12 kOhm, and the datasheet tells the tester how to add it back.

Decoder flops merged by the flow's synthesis
--------------------------------------------
The stock flow's own synthesis merged TM_SHORT and TM_ATEST into one flop, since both load the same function,
so the routed block no longer matched the gates that the channel benches simulate (logic_flow). The flow now
places the project's synthesised netlist (SYNTH_NETLIST_FILES), which keeps the two flops.

Decoder under d_cosim
---------------------
In the first mode deck Icarus time never advanced, and TCK passed through X on its way up, which Verilog counts
as a second rising edge (logic_sim). The co-simulation wrapper now carries a timescale, and the input bridge has
one threshold (in_low equal to in_high). The bridges put the first listed signal in the most significant bit.

Mode deck stopped in the supply ramp
------------------------------------
Run outside signoff's header, the decoder's mode deck stopped during the supply ramp with 'timestep too small'
(logic_sim, tt). The header's gear integration was missing. The deck now sets method=gear and reltol 1e-4
itself, and scripts/logic_sim.py fails on an aborted transient.

Filter capacitor over one load
------------------------------
The core's 2 pF filter cmim sat over the centre of the load array, whose centre quad is all M3, so the plate
covered 519.6 um2 of M3's gate against 319.2 um2 of M4's, and TopMetal1 from its top plate covered 510.1 um2
against 287.5 um2 (``make rules``). The kit's models carry no threshold shift under a MIM plate, so such a shift
is an offset that no run shows, about 85 uV at the input per mV. The capacitor now sits left of the filter
strips, off every array, and ``scripts/kit_rules.py`` compares each pair's gate area under MIM and TopMetal on
every drawn leaf that holds a pair (0 against 0 um2 on the core, the mux and the bias block).

Single-unit R1 in the network
-----------------------------
With R1 one 10 kOhm unit the network's gain error had a sigma near 0.13 %, close enough to the 0.4 % row that
30 seeds at every corner left a sound network little margin. R1 is now two strings of two units in parallel on
each side. The extracted network gives a median gain error of 0.056 % and a worst of 0.19 % over 30 seeds at
every corner (``signoff run signoff/errnull_network.toml``), a little above the 0.05 % expected from the kit's
quoted rppd matching.

Mirrored network pattern
------------------------
A strict P and N alternation in one row puts the P units' centroid half a slot off the row's centre. The row of
28 units uses the pattern PNPNPNPNNPNPNNPPNPNPPNPNPNPN, found by an exhaustive search, with R1 and R2 of each
side centred exactly and 23 of 27 neighbours alternating. N takes the mirror slot of each P unit.

Cc1 over the largest MIM
------------------------
Cc1 was one 130 by 130 um cmim, which exceeds the kit's 5625 um2 for one MIM (MIM.g). It became four 65 by
65 um units in parallel, the same area, with their bottom plates abutting on Metal5. A later repair made them
62 um units (Bandwidth short at slow transistors, slow passives and 125 C).

Open sources in the first drawings
----------------------------------
In the output stage MS's source extension stopped 0.03 um short of the p-tap's Metal1, and in the bias block the
n-tap strips' Metal1 stopped 0.07 um short of the column that joins them, so two PMOS rows reached VDD only
through the well. LVS found both as opens, and DRC found the gaps as M1.b. Both now overlap.

Mux gate straps at L = 0.4 um
-----------------------------
The 0.3 um Metal1 strap that the shared Mos.gate() draws leaves only 0.16 um to the source and drain strips of a
0.4 um finger, under the 0.18 um rule. The mux straps its gates with a 0.16 um line, which leaves 0.23 um.

Shifter well and poly
---------------------
The first shifter ended its n-well 0.3 um past the n-tap (NW.e1 asks 0.62 um), and the poly that joins each
inverter's gates ran onto the PMOS source, which is shifted 0.05 um to line up the drains (Cnt.f, Gat.d). The
well now reaches 0.7 um past the tap, and the joining poly stops 0.18 um below the PMOS.

Mode deck with the drawn shifters
---------------------------------
With the estimated 3 fF loads gone from the shifter's inner nodes, on its schematic and on its extraction
(about 2 fF), the decoder's mode deck stopped with 'timestep too small' at the last normal-mode load, 154.5 us
(logic_sim, tt). The deck now ties every node to ground through 1 TOhm, as the channel benches do, and
finishes.

M13 probe on the drawn output stage
-----------------------------------
The model bench read the boost current of M13 by its schematic name, which the extraction renumbers. The bench's
DC pull-up sweep now runs a copy of the output stage's schematic under a name of its own, whose devices are the
drawn ones, and the slew run no longer probes M13.

Offset-mode readings averaged for 5 us
--------------------------------------
The tester's procedure averaged each offset-mode reading for 5 us. From .noise of the offset-mode connection the
difference of two readings then has 8.40 uV rms, most of it flicker noise, so the CMRR screen at 18.5 uV rejected
about 4 % of good dies (noise, tt, every leaf extracted). The procedure now averages for 100 us (2.63 uV rms on
the difference; 200 us would give only 2.32 uV), and the noise bench prints the rms for each averaging time.

Offset sigma after the core's capacitor moved
---------------------------------------------
The sigma of the core's 30 seeds read 327.8 uV before the filter capacitor moved and 402.5 uV after it
(signoff run signoff/errnull_core.toml), with the devices unchanged. The extraction numbers the devices in
another order once the layout changes, and the kit draws each device's mismatch in netlist order, so the same
30 seeds are other dies. Both figures are estimates of one sigma with about 13 % standard error each, near the
0.35 mV that the plan expects and far under the 1.5 mV limit.

CMRR mode read at 0.109 V
-------------------------
The testmode bench read CMRR mode with both sense pins at 0.109 V, which is not the low-side channel's operating
common mode, and against a 25 mV limit that left the gain error no budget. The bench now forces both pins at
0 V, where ATEST − VREF is the channel's whole error at zero shunt voltage, and the row holds it to 16 mV.

INN over the pair's gate straps
-------------------------------
In the core's pair rows the INN track on Metal2 ran on the strap line of every unit, over 88.7 um2 of Metal1 and
136.2 um2 of gate poly, while INP ran below the straps over 11.9 um2 of Metal1 and no poly. Both tracks now run
below the straps, 1.0 um and 1.8 um under each row, with INN on the nearer line in rows 1 and 3 and INP on it in
rows 2 and 4. Each unit's gate drops on Metal1 from its strap to its own track. Each input's Metal2 now covers
6.1 um2 of Metal1 over the pair and no poly. The extracted capacitances from the core's pex netlist, before the
repair (the script of commit 7a7cda7 drawn into a scratch copy) and after it:

================  ==========  ==========
Capacitance       Before      After
================  ==========  ==========
C(INP)            177.75 fF   150.29 fF
C(INN)            175.16 fF   149.83 fF
INP to INN        30.94 fF    13.70 fF
INN to A          29.56 fF    24.03 fF
INP to B          28.65 fF    23.55 fF
================  ==========  ==========

The two totals were within 2.6 fF before, but 30.9 fF of each was coupling between the inputs. They are now
within 0.5 fF, and the coupling is less than half (``signoff run signoff/errnull_core.toml``, pex).

Clamp currents 21.9 um apart
----------------------------
MIG and MIB were single 4/20 um devices 21.9 um apart, so a gradient across them became a current offset between
A and B that no mismatch run shows. Each is now two 2/20 um units in one row, G B B G with a dummy tied to VDD at
each end, and the net G carries a label, so ``make rules`` compares MIG with MIB as the pair ``mirror:G`` (80.00
against 80.00 um2 of gate, none under MIM or TopMetal). ``drains:G,B`` would not do, because it adds MC on the G
side and the M4 loads on the B side. In the same pass M5 and M6 became four 10/2 um units, M5 M6 M6 M5, and M7
and M8 one four-finger device, M7 M8 M8 M7.

Core offset sigma after the repair
----------------------------------
core_offset_sigma read 402.5 uV before the repair and 326.4 uV after it, on the same 30 seeds at tt
(``signoff run signoff/errnull_core.toml``, before in the scratch copy). The repaired core extracts M5, M6, MIG
and MIB as more devices, each with a mismatch draw of its own, so the seeds no longer draw the same offsets. A
sigma from 30 samples is itself uncertain by about 13 %, so treat the change as a new draw, not as a gain.

Planted faults after the repair
-------------------------------
The layout fault of errnull_core and the clamp fault of errnull edit lines of the core's script that the repair
rewrote, so their patches no longer applied ("1 out of 1 hunk FAILED"). Both are made again against the new
script. In the layout fault one INN unit in the third row and column takes its gate to the INP track, and the
core's LVS catches it. In the clamp fault both B units of the clamp row are 16 um long and MIB is typed 4/16 um
in the core's device table. The offset bench then gives -3500.7, -3015.5 and -4235.1 uV at tt, ss_cold and
ff_hot against a 200 uV limit, where the repaired core gives -5.4, -5.5 and -6.8 uV (``signoff sim
signoff/errnull.toml offset --samples 0``, in a patched scratch copy and in the project).

Test-mode decks' CPU time
-------------------------
The ``.ci/run`` of commit ea0146c summed 267 core-minutes of CPU with both channels (16000 s on 8 cores, every
configuration side by side), most of it in the 30 testmode transients, each loading the offset, CMRR and bias
frames at reltol 1e-5 in about 310 s. The time goes to the logic edges, not to the quiet spans. In a run of the
offset frame alone, with every timepoint written out, about 140 timepoints follow each edge (steps of 10 ps
while the decoder's gates switch), against 10 a microsecond between edges, and each timepoint costs about
25 ms (4244 timepoints in 109 s, ``ngspice -b`` on the run folder's deck at tt). Shorter quiet spans therefore
save little, and each frame costs the same wherever it is loaded.

The testmode decks now load the offset frame alone at reltol 1e-5, and the modes decks load the CMRR and bias
frames. The CPU time of one run at tt, from ``/usr/bin/time`` on ``ngspice -b`` with the run folder's deck, or
on ``signoff sim ... --samples 0``, which adds about 8 s of extraction on the low side:

===============================================  ====================  ====================
Deck and settings                                Low side              High side
===============================================  ====================  ====================
testmode, three frames, reltol 1e-5              310 s (landed deck)
testmode, offset frame, reltol 1e-5              117 s (signoff sim)   82 s (signoff sim)
testmode, offset frame, reltol 1e-5, KLU         102 s (ngspice)
modes, reltol 1e-5, KLU                          184 s (ngspice)
modes, reltol 3e-5, trtol 7, KLU                 124 s (ngspice)       88 s (signoff sim)
modes, reltol 3e-5, trtol 5, KLU                 117 s (ngspice)
modes, reltol 3e-5, trtol 3, KLU                 137 s (ngspice)
===============================================  ====================  ====================

The three-frame figure is the landed deck's, 1548 s of user time for 5 seeds at tt (Tool facts for errnull,
Found at the review of the drawn leaves).

At reltol 1e-4 the modes decks stopped with 'timestep too small' at a TCK edge (25.0 us on the low side, 59.5 us
on the high side). At 3e-5 with trtol 7 they ran at tt, ss_cold and ff_hot but stopped at a TCK edge of the bias
frame at fs_cold on the low side and at ss_bcs_cold on the high side (``python3 scripts/crossings.py``). More
Newton iterations (itl4 50) and reltol 2e-5 stopped as well, while trtol 3 and trtol 5 carried both, and both
finish at all ten corners of either channel (``signoff sim crossings/errnull_crossings.toml modes --samples 0``
at every corner, and the same for the high side). With trtol 5 the CI run of commit bd4b0c4 still stopped in
one of its 30 modes runs, the high side's sample 1 at ss_cold, at 58.0 us in the bias frame (trouble with node
ib). With trtol 3 every modes run of the CI runs of commits 252178b and c3a08f2 finished, so
the modes decks run at reltol 3e-5 and trtol 3. The
offset frame at trtol 10 took 93 s in place of 96 s, too little to trade against the margin that trtol 7 keeps
at the cold crossings, and supplies ramped in 2 us in place of 10 us saved 2 s. A charge
tolerance of 1e-12 halved the offset frame's time with the same pad error but stopped the modes deck at its first
frame, so no deck uses it.

KLU solves the extracted netlists faster than the default solver: the openloop deck took 46 s in place of 58 s
with the same figures to the last digit, and the model bench 87 s in place of 105 s (tt). It is not used for
the CMRR deck, whose six operating points ran slower with it (46 s against 41 s for two seeds at tt, signoff
sim), nor for .noise, which it breaks.

Two more changes shorten CI without touching a row. The Miller-capacitor fault reran the channel's openloop
bench, with all seven leaves extracted, at three corners (230 s). It is now aimed at output_phase_margin of
errnull_output, whose openloop run holds the drawn output stage and the other leaves' schematics, and which
catches it at every corner with phase margins of 4.5 to 9.7 degrees in 23 s (``signoff run
signoff/errnull_output.toml``). The noise bench's 71-point sweep of the channel's density fed only the
datasheet's curve, so it moved to a bench of its own, noise_curve, which no row reads and ``make curves`` runs.
The README gives the three CI runs that measured these changes together (Continuous integration).

Crossing run's stop read as a figure
------------------------------------
When a modes run stopped at a crossing corner, scripts/crossings.py reported "unreadable figure 'timestep =
1.25e-19 ...'", because signoff prints ngspice's error on the bench's figure line. The script now names such a
line as a stopped run with ngspice's message, and tests/test_crossings.py holds the case.

Bandwidth short at slow transistors, slow passives and 125 C
------------------------------------------------------------
The crossing runs paired slow transistors with fast passives cold and fast with slow passives hot, so slow
transistors, wcs cmim and 125 C never ran together. At that corner (ss_wcs_hot_lowvdd, 3.0 V) the unity-gain
bandwidth was 1.948 MHz against the 2 MHz row, with 78.5 degrees of phase margin (``python3 scripts/crossings.py
--side low``). The bandwidth is gm1/Cc1: the fixed 10 uA reference leaves the pair's gm lowest with slow
transistors and heat, while the wcs corner raises Cc1. Cc1's four units went from 65 to 62 um a side, 9 % less
capacitance, as on the high side. At the old 1.2 um gap between the MIMs the kit's DRC found TM1.b (1.64 um of
TopMetal1 space) between the smaller units' top plates, so they moved 2.06 um apart and Metal5 fills the gaps
between the bottom plates. The openloop bench then gave 2.106 MHz and 73.8 degrees there, 2.997, 3.205 and
2.845 MHz with 69.4, 69.6 and 69.0 degrees at tt, ss_cold and ff_hot, and 2.211 MHz at ff_wcs_hot_lowvdd; the
gain margin was least at ff_hot with 8.58 dB (``signoff sim crossings/errnull_crossings.toml openloop --corner
CORNER``, every leaf extracted).

Drift operating point by the transient fallback
-----------------------------------------------
In the CI run of commit 09f8064 the drift deck's seed 4 at tt found no direct operating point (a singular matrix
at the output stage's N1, then failed gmin and source stepping) and took ngspice's transient fallback, which left
the 1 GH servo far from its state: that seed read -109 mV at -40 C and a drift of 662 uV/C, and
offset_drift_stretch fell from 1 to 0.93. The drift deck now ties every node to ground through 1 TOhm, as the
loop and CMRR decks do. All 15 seeds then take the direct operating point, seed 4 reads 0.145 uV/C, and the
others move by under 0.001 uV/C (``signoff sim signoff/errnull.toml drift --corner tt``). The high side's 15
drift seeds took the direct operating point in the same CI run, and its deck is unchanged.

TopVia1 half outside TopMetal1
------------------------------
The filter capacitor's TopMetal1 wire in both cores began at the centre of its TopVia1, so half the cut lay
outside TopMetal1. signoff's DRC passed both cores: the kit's TV1.d measures TopMetal1's enclosure only along
the edges of a cut that lie inside TopMetal1. Every TopVia1 of the drawn leaves now comes from ``top_via`` in
``layout/draw.py``, which draws a 2 um TopMetal1 pad round the cut (0.79 um on every side), and ``make rules``
lists every contact and via that is not wholly inside both its conductors; each drawn leaf has none.

High-side channel
-----------------

The notes below come from the high-side channel, whose own leaves run from their schematics. Figures name the
bench and corner of ``signoff sim signoff/errnull_hs.toml BENCH --corner CORNER``.

High-side pair sized like the low side's
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first cut took the low side's pair area in NMOS units of 100/1.5 um. At 20 uA per side an NMOS of that
shape has about 2.7 times the gm of the low side's PMOS, so the unity-gain loop crossed at 7.6 MHz, beyond the
second stage's pole, with a phase margin near 0 (openloop, tt). The pair is now 8 units of 40/4 um per side
(1280 um2), sized from the NMOS A_VT for an offset sigma near 0.35 mV, with gm1 near 0.37 mS. The openloop
bench then gave 2.59 MHz and 75.5 degrees at tt, and the offset bench 294.6 uV of sigma over 30 seeds.

Nested-Miller resonance
~~~~~~~~~~~~~~~~~~~~~~~
With the pair mended, the loop's gain margin sat near 0 dB at every corner: the inner Miller loop through Cc2
peaked, with the second stage's pole and the output stage's close together. Cc2 became 45 x 45 um, the second
stage 20 uA, and M11 and M12 about 160 uA, which part the two poles.

Shelf through the filter
~~~~~~~~~~~~~~~~~~~~~~~~
The gain margin was then 6.9 dB at ff_hot. As on the low side, A's signal current reaches M5 through the
filter above the clamp loop's crossover, so the loop gain shows a shelf. The clamp MC became four times wider
(40/1 um in 4 fingers), which moves the clamp loop's crossover up and lowers the shelf, and the bias block's
replicas MCRa and MCRb follow it. The gain margins were then 9.3 dB at tt, 10.7 dB at ss_cold and 7.5 dB at
ff_hot (openloop). Two other repairs were tried and not kept: Rc1 at 15 um raised the bandwidth instead, and Cc2
at 55 um lowered the phase margin.

Bandwidth short at fast transistors, slow capacitors and 125 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The crossing runs found the unity-gain bandwidth at 1.997 MHz with ff transistors, wcs capacitors and resistors,
3.0 V and 125 C, against the 2 MHz row (``python3 scripts/crossings.py --side high``, openloop at
ff_wcs_hot_lowvdd). The outer Miller capacitor sets the bandwidth at gm1/Cc1, and the slow cmim corner adds to
Cc1 while heat lowers gm1. Cc1's four units went from 65 to 62 um a side, 9 % less capacitance. The same bench
then gave 2.13 MHz there, and 2.75, 2.72 and 2.78 MHz with 71.2, 71.0 and 71.2 degrees at tt, ss_cold and
ff_hot, the gain margin least at ff_hot with 7.2 dB (``signoff sim crossings/errnull_hs_crossings.toml openloop
--corner CORNER``). 63 um units gave 2.09 MHz at the crossing, 4 % above the row, and the larger step was
kept.

Rail-first run stopped at ss_cold and ff_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The crossing run rail_first ran at tt only: at ff_hot ngspice found no operating point, and at ss_cold the
transient stopped at 132 us with 'timestep too small'. The bench's regulator is a diode with an emission
coefficient of 0.01, whose saturation current ngspice scales with the die's temperature through exponents
divided by n, far out of range at 125 C; and at ss_cold the rail stood at 3.3 V, above VDD + 0.3 V once VDD was
up. The
regulator diode now has n = 0.1 and its own temperature of 27 C, the run integrates with gear, and the rail
stands at VDD's final level at each corner. All three corners run (``python3 scripts/crossings.py --side
high``).

Pad reading short of the offset near VDD
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
With the low-side mux, the offset-mode pad reading came out 8 % below the amplifier's own offset at every
corner, so the pad error grew with the offset: 48.9 uV for the seed at 619 uV at ff_hot, against a 50 uV limit
(signoff run signoff/errnull_hs.toml, testmode). In offset mode the network's SENSE_N half carries Vos/110 kOhm
through the short to SENSE_P, and the tester reads SENSE_N. Near VDD only the short's PMOS conducts, and at
0.5/0.4 um it has about 9 kOhm, against 0.8 kOhm for the low side's NMOS near VSS. The same small PMOS halves
carry NETP and NETN to the amplifier in normal mode, where their thermal noise added 13.6 nV/rtHz each, and the
channel gave 43.0 nV/rtHz at 1 kHz against the stretch row's 40 (noise, tt). The high side now has a mux of
its own, errnull_hs_mux, with the short's PMOS at 10/0.4 um and the NETP and NETN PMOS at 4/0.4 um, the size of
the offset-mode PMOS beside them. The pad error's worst is now 6.3 uV (ss_cold, sample 5) and the noise 39.1
nV/rtHz at 1 kHz (signoff run signoff/errnull_hs.toml, testmode and noise). Its p+ drains on SENSE_P and SENSE_N
sit in an n-well at VDD as in the low-side mux, so a rail above VDD + 0.3 V forward-biases them into the VDD
domain. The datasheet states the sequencing rule, and the high side's crossing run rail_first gives the pin
currents with the rail live before VDD.

High-side readings at reltol 1e-6
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Near 3 V, reltol 1e-5 lets each node move by about 30 uV, six times the 5 uV budgeted for the pad reading. The
offset-mode deck was therefore run again at reltol 1e-6 with the sign-off's 5 seeds at tt, ss_cold and ff_hot
(``signoff sim crossings/errnull_hs_crossings.toml testmode_fine``, 15 runs, 2132 s of CPU). Against the same
deck at reltol 1e-5 in the CI run of commit 252178b, the pad error of every run agrees within 0.0002 uV (worst
6.3589 uV at 1e-5 and 6.3587 uV at 1e-6, ss_cold, sample 5) and the common-mode screen's reading shift within
0.039 uV (worst 2.964 uV at 1e-5 and 2.992 uV at 1e-6, ss_cold, sample 2). Both readings are differences of
nodes that move together, so most of the node tolerance cancels in them, and the CI deck keeps reltol 1e-5.

High-side leaves drawn
----------------------

The notes below come from drawing errnull_hs_core, errnull_hs_output, errnull_hs_bias and errnull_hs_mux. Each
was found by the block's own configuration (``signoff run signoff/errnull_hs_BLOCK.toml``) or by ``make rules``.

G label off its trunk
~~~~~~~~~~~~~~~~~~~~~
The core's G label sat at y = 100 um, above the end of the G trunk at 93.6 um. LVS passed, since G is not a
port, but the kit-rule script stopped with 'no net labelled G' and so could not check the clamp currents as a
pair. The label now sits on the trunk at y = 60 um.

Output stage's n-well round its tap
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The first n-well of the high-side output stage reached 0.5 um past the n-tap strip, under the 0.62 um that NW.e1
asks under thick oxide. It now reaches 0.7 um.

Miller capacitors side by side
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
A 62 um cmim's top plate sits 0.13 um inside its MIM, so four units placed with their bottom plates abutting would
leave 1.46 um between top plates, under the 1.64 um of TM1.b. The units now sit on a 63.8 um pitch, and Metal5
fills the 0.6 um gaps, so the bottom plates still form one sheet on OUT.

Notch on VBP in the bias block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
MN1's riser and the riser from the PMOS gate strap were two Metal3 lines 0.57 um apart, both landing on the VBP
track, and left an M3.b notch. VBP now drops from the strap at MN1's x, as one straight line.

High-side mux left off the pending list
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
errnull_hs_mux, the high side's own mux, was an analog leaf with no layout, yet ``signoff/pending`` listed only
the core, the output stage and the bias block, and the specification locks no file for it. It is now drawn, and
its configuration ``signoff/errnull_hs_mux.toml`` holds the kit's DRC and LVS and a row of the project's own,
hs_mux_pad_agreement, with the limit of mux_pad_agreement (offset mode as an operating point, 5 seeds, every
corner, the tester's meters at 10 GOhm as on the high side).

pSD notch beside the high-side short
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The high-side mux is the low-side mux's script with wider PMOS switches. The short's PMOS has two fingers of 5 um,
and its second finger brought its pSD within 0.31 um of M3's (pSD.b, at -4.86, 11.67 um). The short's column
now moves left by 0.8 um for each added finger, and the low-side mux is drawn as before (its GDS compares equal
layer by layer).

Fingers one by one in the channel runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
Magic extracts every finger of a drawn device as a device of its own, and every dummy too: the high-side core's
49 schematic transistors became 296 (142 of them dummies with all four terminals on one net) and the output
stage's 6 became 84. With the high side's leaves drawn, one modes run took 160.4 s of CPU against 100.3 s with the same
leaves from their schematics, and one CMRR run 18.1 s against 2.7 s (``signoff sim signoff/errnull_hs.toml modes``
and ``cmrr``, tt, ``--samples 0``, run alone). The first ``signoff run signoff/errnull_hs.toml`` with every leaf
drawn took 6054 s of CPU, beside the high side's crossing runs on the other four cores, against 3242 s in the CI
run of commit c3a08f2, and CI's 160 core-minutes could not hold.

``make merged`` now writes ``build/merged/CELL.spice`` for each drawn leaf with ``scripts/merge_extraction.py``,
and both channels' configurations simulate it (``extracted`` of each cell). It takes Magic's netlist from
``signoff extract``, leaves out the devices whose four terminals share one net, and joins the fingers of each
schematic device back into that device, with the finger width that Magic drew, the schematic's name and the
junction areas and perimeters that Magic gave each net summed over the fingers. Every extracted capacitor stays.
It stops when any finger matches no schematic device or the count of fingers differs. signoff matches such a
netlist against the schematic before it simulates it: with MN0 left out of errnull_hs_bias's joined netlist, the
run gave no value and reported that the netlist is not an extraction of the cell. Each drawn leaf's own
configuration still simulates Magic's netlist as it is. On the joined netlists the same modes run took 105.3 s and the CMRR run 6.3 s.
At tt the systematic offset was 17.47 uV against 17.44 uV on the fingers one by one, the phase margin 71.24 against
71.25 degrees and the unity-gain bandwidth 2.7650 against 2.7648 MHz (offset and openloop of errnull_hs). The
offset sigma over the 30 seeds was 280.5 against 278.7 uV, since a joined unit draws its mismatch once as the
schematic's unit does.

CMRR operating point at ss_cold on the joined extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
In the CI run of commit 0b26e2d, the low side's CMRR run of sample 13 at ss_cold found no operating point: the
fallback transient stopped with 'timestep too small' at the 0.3 V input level, so cmrr_median had no value and
errnull failed. The other 44 runs and every other row passed. The CMRR decks of both channels now tie every node
to ground through 1 TOhm, as the loop decks do, and all 15 samples at ss_cold give a value
(``signoff sim signoff/errnull.toml cmrr --corner ss_cold``).
