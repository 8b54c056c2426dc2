Design review: cases of the plan's second review
================================================

The second review of the plan (architecture and specification) raised three cases by reading; nothing was
simulated then. Each case below was checked with the shortest run that shows it, where a run can show it before
the part exists; the decks are under ``benches/review/`` and ``tests/test_review_cases.py`` runs them in every
``make test``. Figures: run of 2026-12-24, ngspice 45, ideal elements or the kit's sky130.lib.spice as stated.
None of the three parts is built yet, so each rule below is written into its pending row of ``signoff/pending``
and stays there until the bench that carries it exists.

Case 1: the Pierce ``oscillates`` bench passes an amplifier that cannot oscillate
---------------------------------------------------------------------------------

*Held.* ``benches/review/pierce_no_gain.sp``: a 10 MHz crystal (ESR 50 Ohm, Q = 50,000, C0 = 3 pF) with 20 pF
on each pin and no amplifier at all (a 10 MOhm bias resistor only). Preset to 0.500 Vpp at the output pin, the
swing after 1,000 cycles is 0.470 Vpp: a decay of 0.9396 against the hand value exp(-pi 1000 / 50000) = 0.9391.
A bench that presets near the steady swing and bounds the end swing at 0.3 V passes this dead amplifier.

Rule for the Pierce bench (pending row ``pierce:spec:oscillates``): preset the motional branch at the 0.3 Vpp
level and, in a second run, at small signal (1 mVpp); print 0 V unless the motional amplitude grows in both runs.
On the same zero-gain circuit that rule prints 0 V (the deck's ``fixed_bench_vpp``). The negative-resistance
margin stays a stretch row as locked.

Case 2: start-up may release at half of Va, where the PNPs are still off
------------------------------------------------------------------------

*Held.* ``benches/review/pnp_release_level.sp``: one kit PNP unit (sky130_fd_pr__pnp_05v5_W3p40L3p40), tt,
-20 C. VBE at 1 uA is 768 mV, so Va settles near 0.78 V as the case says; at 0.78 V the unit carries 1.74 uA, at
half of it (0.39 V) 6.0e-13 A, a ratio of 3.5e-7. The case's 1e-8 is the ideal-junction value (1.7e-8); the
kit's model leaks more, but Q1 is off either way. With the PNPs off, kI R1 = I R3 holds for every I (design
review DR3), so the amplifier's offset alone picks the direction; that part is circuit reasoning, not yet run.

Rules for the bandgap (pending rows ``bandgap:spec:settle_ramp_1us`` and ``settle_ramp_1ms``): the start-up
releases only once the PNP current gives an amplifier error well above 5 mV, not at a fraction of Va; the
schematic start-up runs with +5 mV and -5 mV forced at the amplifier input run at every corner and temperature
of the settle rows (5 corners x -20, 27, 85 C x 1.62, 1.8, 1.98 V), not at one point.

Case 3: noise, settling and supply current cannot all be met with the planned R4-C filter
-----------------------------------------------------------------------------------------

*Held as arithmetic; not simulated.* The bandgap core does not exist yet, so no run can show it. The case's sums
check: the six white-noise terms (335, 176, 270, 275, 131, 183 nV/rtHz) add in power to 585 nV/rtHz, and the
resistors and PNPs alone to 355 nV/rtHz. With tau = R4 C = 8 us (pole 19.9 kHz) the noise bandwidth from 10 Hz to
100 kHz is 27.3 kHz, so 585 nV/rtHz gives 96.7 uVrms before flicker, over the 80 uVrms row; 80 uVrms allows at
most 484 nV/rtHz at that pole. The plan's own white-density budget (400 nV/rtHz) leaves 184 nV/rtHz for all
mirrors and the amplifier once the resistors and PNPs take 355. Whether resizing (lower gm/I in the mirrors, a
quieter amplifier) can reach that inside 10 uA is not shown here either way.

Rule for the bandgap (pending row ``bandgap:spec:noise``): rebuild the noise budget from all these sources before
the schematic is sized, and plan the filter with the settle rows in view; one way is the case's larger capacitor
(tau about 20 us, pole 8.0 kHz, noise bandwidth 11.9 kHz, where 80 uVrms allows 735 nV/rtHz) that the start-up
precharges to within 10 % of the final Vref and then releases. The mirror primitive as drawn runs at gm/I = 7.8
(doc/mirror_pmos_cc.md), at the top of the plan's strong-inversion bound.
