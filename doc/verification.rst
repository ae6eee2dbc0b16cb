Verification notes
==================

These notes keep the longer accounts behind the README's table of results. Figures name their run;
"the CI run on 33249ed" is the clean-clone CI run of 2026-12-22, 00:21 to 01:03.

Layout of the first integrator
------------------------------

``make layout`` draws qc_int1 with the kit's PCells in KLayout (``layout/qc_int1.py``, which takes
every device's size from the schematic's netlist) and writes ``build/gds/qc_int1.gds``. Cint1 is 60
units of the 5.72 um Cref unit in an 8 x 8 array, with Cref's four units at its centre and a ring
of 36 dummies on vss. The transistors stand in an NMOS and a PMOS row, joined by straight stubs to
one Metal2 track a net in the channels between them.

.. image:: qc_int1_layout.png

``signoff/qc_int1.toml`` signs the layout off on its own: DRC, LVS, the extraction (capacitance only)
and one row on qc_int1 alone, OTA1's DC gain over OUT1 +-0.2 V of its auto-zero level
(``bench/int1_gain.sp``, with a diode for each bias line). In the CI run on 33249ed it ended SIGNOFF PASS:
zero DRC errors, an LVS match, a cell of 155.6 x 291.4 um (45,332 um2) and 921 fF of extracted
wiring (``qc_int1.wiring_fF``). The macro's configuration simulates qc_int1's extraction in every
bench, convert included.

Four planted faults stand in the macro's configuration. ``tests/faults/cref_unit_off_plate.patch`` leaves one Cref
unit off its plate in the layout script and must fail LVS. ``tests/faults/cxd_gate_on_p2d.patch``
labels the gate of the element's plate driver PMOS p2d in place of p2db, so the plate floats in
p2, and must fail the full-scale step row (int1_step) at every corner.
``tests/faults/ota1_triode_gate_on_vp.patch`` ties the gate of OTA1's P-side triode device to its
drain, which takes OTA1's gain down to 9 to 21 dB; the model's leak term carries it into the
resolution, which must fail at every corner (99.2 / 98.3 / 89.7 aF at tt / ss_cold / ff_hot on a
patched copy, model). ``tests/faults/dec_weight_one_short.patch`` gives the decoder's weights one
too little, so the logic bench must count failures (76 on a patched copy). In the CI run on 33249ed the sign-off's
fault check caught all three of the macro's configuration and the layout fault of qc_int1's.

Two faults came with chopped mode. ``tests/faults/exc_baseline_not_inverted.patch`` leaves the
baseline's drivers on the raw clock phases, so only the element's plate inverts with INV, and
must fail exc_inv_symmetry (199.9 % on a patched copy at tt in exc_drive, and 219.2 % at ss_cold
in exc_inv; signoff sim, 2026-12-22). ``cxd_gate_on_p2d.patch`` now puts the PMOS's gate on raise
in place of raiseb, the same slip on qc_exc's selected phases (step ratio -3.98 at ss_cold on a
patched copy, int1_step). Both rows have decks of their own, exc_inv and int1_step: at ss_cold
the patched copies stopped with "timestep too small" in exc_drive's seven-copy deck and in
int1_settle's fourth run, and a stop voids every figure of its deck (Design failures, Chopped
mode). In the clean-clone CI runs on 58f0d7b and 29865a7 (2026-12-22) the sign-off's fault check caught all
four of the macro's configuration (145 s and 144 s) and the layout fault of qc_int1's.

Crossings
---------

``make crossings`` runs each block's shortest bench once at the five crossings of the
specification's ranges (``crossings/querycap.toml``: ss and ff at 105 C and 1.08 V, ff at -40 C and
1.32 V, ss with the passives at bcs, ff with them at wcs) and writes ``doc/crossings.rst``. Its last
run (2026-12-22, on commit 29865a7, beside the clean-clone CI run on that commit) ran every bench
at every crossing, each with four mismatch samples besides the nominal run. At ss, 1.08 V and
105 C OTA1's lowest gain over OUT1 +-0.2 V is 37.1 dB, below the 42 dB row (three sizings tried,
see Design failures); that case is listed in ``signoff/pending``. Every other row holds at every
crossing on the nominal runs that the sign-off's table judges: OTA1's margins at least 91.3
degrees, its noise at most 18.1 nV/rtHz, settling at most 0.65 mV, offset within 0.24 mV, OTA2's
margins at least 90.3 degrees, the strobe 12.3 to 47.3 ns ahead of p2's fall, no clock generator
node more than 28.2 mV beyond a rail, start-up 4.98 us, and the net charges of the two senses
within 0.19 % of the element's. The mismatch samples agree: the clock generator's non-overlap
gaps are 26.5 to 98.5 ns, the clock generator's nodes stay within 34.9 mV of the rails, start-up reads 4.98 us in every sample, and the two senses' net
charges lie within 0.29 %. int1_settle's samples now take their final value from the same die
(DR46) and read 0.14 to 0.65 mV, where the two-fixture bench read 1.7 to 2.7 mV. Two of its four
samples at ss_cold_bcs stopped with "timestep too small" (one at 0.30 us in the supply ramp, one
at 21.1 us), and gave no settling figure there (Design failures, Chopped mode; listed in
``signoff/pending``). In some of the mismatch samples ``cmp_decide`` decides its +-2 mV inputs
one way (``cmp_ok`` 0): the comparator's offset there exceeds the bench's 2 mV, which the loop
tolerates as an offset at its quantizer. ``exc_drive`` prints a net charge (``cnet_fF``) of
about -195 fF at the wcs cap corner and +195 fF at bcs: the MIM baseline moves 10 % against the
bench's ideal 2 pF element, which the trim's choice of BASE absorbs on a die.


Notes on the CI run on 33249ed
------------------------------

The trim chose BASE 30 at tt (MIM scale 1.001 from the probes), 21 (MIM scale 1.094) at ss_cold and
40 (0.908) at ff_hot. At ss_cold two test points' conversions stopped with "timestep too small"
at p2's rise, three stops in all, and went through when run again at a 100 and a 50 ns largest step
(``reruns`` = 3); tt
and ff_hot needed none. The comparator decides about 15 ns after CLK's rise (12.5 to 25.6 ns at
the three corners), while p2 is still high and OTA2 holds OUT2, and p2 falls 18.5 to 34.9 ns
later (12.3 to 47.3 ns at the crossings). No node of the clock generator leaves the rails by
more than 28 mV at the three corners or 30 mV at the crossings. The convert bench brackets its
threshold by the test points' decisions: the highest OUT2 - REF2 at a strobe that gave 0 and
the lowest that gave 1 are -0.39 and +0.21 mV at tt, -0.27 and +0.08 mV at ss_cold and -0.36
and +0.83 mV at ff_hot (schematic, qc_int1 extracted), so every decision of the test points
agrees with the sign of OUT2 - REF2 at its strobe. Before OTA2's output carried the same 1 pF
MIM as REF2, the comparator's kickback placed that threshold between +11.1 and +15.1 mV (a
24-cycle conversion at tt; see Design failures). The leakage
into VG with VG at its trip (``vg_leak_nA`` in ota1_ac) reads 0.14 / 0.04 / 0.49 nA, mostly the P
input's gate tunnelling; the AZ switch measures 28.7 kOhm over trip +-0.2 V at ss_cold (1.5 kOhm
at tt), with both margins above 91 degrees there. The noise bench ranks its contributors: at tt
the P input gives 12.6 nV/rtHz, the eight starving-source units 7.6, the triode P device 2.0 and
the gate filter's resistor 2.0 (the CI run on 5c344c3; the CI run on 33249ed reads the same 15.2 nV/rtHz). The start-up figure is the first sample
after the ramp, so it says only that every level had settled within one clock cycle.

