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
With Rc1 at 10 kOhm the zero of Rc1 and Cc1 sat near 1 MHz and held the loop gain between -2 and -4 dB from 3
to 10 MHz, so the crossing jumped with small changes and the gain margin was 9 dB. Rc1 is 2 kOhm.

Load headroom at ff_hot
-----------------------
With A at 0.35 V (35 kOhm in the clamp reference) M3 and M4 kept only 0.06 V of VDS - VDSsat at ff_hot, where
the bcs rppd corner also lowers A. The reference is 40 kOhm, A sits at 0.40 V at tt and 0.37 V at ff_hot, and
the margin is 0.107 V there (openloop, m3 and m4).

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
one run takes about 160 s and the pad error matches the 1e-4 run to 0.1 uV. Nearly 90% of the time is spent
loading device equations, most of them the decoder's transistors.

rppd unit length
----------------
A 2 um wide rppd of 67 um is 8.7 kOhm at res_typ. The 10 kOhm unit is 77.1 um (9.998 kOhm in an op run).

Noise above 40 nV/rtHz
----------------------
The channel gives 48 nV/rtHz at 1 kHz and the amplifier alone 39 nV/rtHz (noise, tt). The row is a stretch row
and stays listed as missed.

Kit flip-flops under default solver settings
--------------------------------------------
In a hand run of a three-flop chain of the kit's cells with ngspice's default settings, flops changed state on
the wrong clock edge, and other settings stopped with 'timestep too small' a few microseconds after an edge.
That run was fixed with method=gear maxord=1 trtol=1. The channel benches toggle no clock, and the testmode deck
(gear, reltol 1e-5, trtol 20) loads the offset, CMRR and bias frames correctly at every corner, which its three
rows would show if a frame were lost.
