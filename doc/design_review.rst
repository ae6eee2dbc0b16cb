Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the
specification and the plan and worked concrete cases through it. A second reading of the plan
followed once the first integrator existed. Each finding below names the failing case, its
severity, what we changed and the test or run that now covers it. Figures are on the schematics
with estimated wire loads, from the CI run of 2026-12-20 on commit 0e7a295 (``signoff run
signoff/querycap.toml``), bench and corner as given.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Cref2 stepped like Cref. Through Cs2's second inversion OUT2 follows +U1, so the
       comparator's own decision pushed OUT2 further and U2 diverged for either comparator
       polarity.
     - serious
     - Cref2's plate takes bsb in p1d and bs in p2d; bs = 1 when OUT2 > REF2.
     - ``tests/test_loop.py`` (both states bounded over x in +-0.75); the convert bench at tt.
   * - DR2
     - Switches at a trip point measured 22 to 34 kOhm at ss_cold as 2 um/0.13 um TGs, a pole
       inside OTA1's loops.
     - serious
     - AZ1, Cint1's switch and the reset are 3 um N and 6 um P TGs.
     - ``ota1_ac`` prints ``ron_az_kohm`` beside both margins: 28.7 kOhm worst over trip
       +-0.2 V at ss_cold (schematic), with both margins above 92 degrees there. The plan now
       takes the margins and the settling as the budget, not a resistance.
   * - DR3
     - Two starving sources in series fight; a 5 % mirror error pushes an input device into
       triode at ss_cold.
     - serious
     - One NMOS starving source (8 x 2u/4u from the bias diode, through the gate filter); the
       P side is a 40u/0.13u triode device; cascode gates come from diodes on the virtual rails.
     - ``ota1_ac`` gain_dB: 64.5 / 59.7 / 51.5 dB at tt / ss_cold / ff_hot (schematic).
   * - DR4
     - Finite gain leaks (lambda/g)(Cx - Coff); a trim that keeps the first in-range BASE
       leaves Cx 140 fF off centre and misses the 4 fF row.
     - serious
     - g = 1 (Cs2 0.5 pF, Cint1 3 pF, Cref 200 fF, Cref2 33 fF); the trim centres BASE; gain is
       held as the lowest slope over OUT1 +-0.2 V.
     - ``tests/test_trim.py`` (off-centre die at +3 %); ``convert`` (function_typical).
   * - DR5
     - A VG residual of +-0.5 mV at trim and corner passes the offset row yet misses the
       function row by 5 fF.
     - serious
     - ``int1_offset`` prints ``vos_drift_mV`` against the tester's conditions on the same
       seed.
     - ``int1_offset``, 20 seeds a corner.
   * - DR6
     - The convert bench as one batch overloads the loop at the MIM corners and needs 3 to 5
       dependent stages.
     - serious
     - Two stages: six 32-cycle probes, then the two trim points and the three test points side
       by side.
     - ``querycap.convert``; CI wall time in the README.
   * - DR7
     - A 0/1 decoder adds a term in 1/N, so a 96-cycle trim errs by 5.6 fF at 1024 cycles.
     - minor
     - d in {-1, +1} in the one decoder definition.
     - ``tests/test_decoder.py`` at 96 and 1024 cycles.
   * - DR8
     - OUT2 reaches 257 to 313 mV with Cint2 = 1 pF.
     - minor
     - Cint2 = 1.5 pF; the centred trim keeps |x| <= 0.55.
     - ``tests/test_loop.py``; state histograms wait for the model.
   * - DR9
     - The noise budget left out flicker after auto-zero and the starving source's flicker.
     - minor
     - The starving source has 64 um2 of gate against the inputs' 8 and 160 um2.
     - ``ota1_noise``; the resolution row waits for the model.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - The trim tried only BASE 41, 30 and 21. A die with MIM at 0.95 keeps code 30, puts
       C_hi at x = 1.05 and overloads; only dies near 0.9, 1.0 and 1.1 trim well.
     - serious
     - Step 1 estimates the MIM scale from every unsaturated probe point and takes the nearest
       of all 64 codes.
     - ``tests/test_trim.py`` at MIM 0.95 and 1.03 and over a sweep; one die at 0.905 stays a
       listed miss (|x| = 0.602 against 0.6).
   * - R2-2
     - OUT1's range was budgeted at ss_cold only; with both inputs at VG the virtual rails
       could leave no swing at ff_hot.
     - serious
     - The range is measured at every corner: ``gain_dB`` is the lowest slope over OUT1 +-0.2 V.
     - ``ota1_ac``: 49.3 dB over the range at ff_hot, output span 0.85 V (schematic). The case
       does not hold for this OTA.
   * - R2-3
     - The VG shift between phases cannot see AZ-switch injection, which OTA1 moves into Cint1.
     - serious
     - ``vos_mV`` is Cint1 times the change of OUT1 per cycle over C_VG, with zero input charge
       and Cp2 = 0.
     - ``int1_offset``.
   * - R2-4
     - Which N bits the decoder sums was left open; d1..dN in place of d0..d(N-1) shifts a
       96-cycle trim by 3.8 fF at 1024 cycles.
     - minor
     - p1 starts on CLK's rising edge; bit k is the one applied in cycle k, the first being the
       decision at the end of the reset cycle. ``querycap.convert`` reads bs inside p2 of each
       busy cycle.
     - ``tests/test_convert.py``; the RTL decoder and its comparison on a live BS stream are
       not built yet (listed).
   * - R2-5
     - The noise deck drove OTA1's bias ports from the bench and missed the mirrored diode
       noise, about 24 nV/rtHz.
     - serious
     - ``ota1_noise`` contains qc_bias. qc_bias filters OTA1's starving gate (32 MOhm, 10 pF,
       bypassed while idle); OTA1 runs at 8 uA with a 160u/1u P input.
     - ``ota1_noise``: 15.2 / 11.9 / 17.7 nV/rtHz at tt / ss_cold / ff_hot (schematic), with
       its largest contributors printed.

Review of the first landing
---------------------------

A review of the first landing read its netlists, benches and pending list, and the waveforms of
a 24-cycle conversion at tt. Each case below comes from it or from this work on it. Figures name
their run: CI is the clean-clone ``bash .ci/run`` given in the README's CI section, on the
extracted qc_int1 and the other cells' schematics.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR10
     - The strobe rose 22 ns after p2 fell, when Cint2's switch was open and OUT2 an open-loop
       inverter output; inputs 1 to 10 mV above REF2 were decided 0.
     - serious
     - Mended. qc_clkgen strobes on CLK delayed by one long-channel stage, while p2 is still
       high, and p2 falls on CLK delayed by three: the strobe leads p2's fall by 15.7 / 15.6 /
       17.3 ns at tt / ss_cold / ff_hot (``clkgen_timing``, CI run on 6fa2c3e, schematic) and by
       10.3 to 25.8 ns at the crossings, against the comparator's 0.8 / 1.7 ns for 2 mV at tt /
       ss_cold (``cmp_decide``). qc_cmp's output latch, open only
       while p2 and p2d are low, keeps the new bit off Cref's and Cref2's plates until p2d has
       fallen. A first version, which strobed on CLK's rise itself, made the macro's runs stop
       with "timestep too small" and was taken back (see Design failures, Benches and netlists).
     - Row ``strobe_lead`` (at least 5 ns, ``clkgen_timing`` at every corner); the convert
       bench.
   * - DR11
     - OTA1 read 29.7 / 16.0 / 34.2 nV/rtHz at 100 kHz with the bias diode in the deck.
     - serious
     - qc_bias filters OTA1's starving gate (32 MOhm rhigh, 10 pF, bypassed while idle); OTA1
       runs at 8 uA with a 160u/1u P input.
     - ``ota1_noise`` at every corner, on the extracted qc_int1, with its six largest parts
       printed (``bench/noise_parts.py``).
   * - DR12
     - CI took about 470 core-minutes, about four hours on a 2-core machine.
     - serious
     - The trim probes at one code, not three; the 1 TOhm shunt removed. XSPICE's trtol left at
       7 halved the time points but stopped conversions at the comparator's strobe, so it was
       taken back. The budget of 160 core-minutes is not reached; the README records the CPU
       time and each bench's share.
     - The CI run's CPU time in the README.
   * - DR13
     - VG dipped about 145 mV at each p2 edge; CXD's driver was slow for 7 pF.
     - minor
     - CXD's driver 2u P and 0.5u N. What is left comes from Cref's plate switch.
     - ``int1_settle`` prints VG's excursion at both edges; crossings.
   * - DR14
     - ota1_ac's transfer fixture rested OUT1 0.38 V off the trip at ff_hot through 1 GOhm
       and leakage; 0.55 nA into VG costs about 1 fF of Cx at 105 C.
     - serious
     - A 10 GH inductor holds OUT1 at the trip in ota1_ac and int2_ac, which print the offset;
       ``vg_leak_nA`` is printed at every corner. The leakage is the P input's gate
       tunnelling, and rose with the wider input (0.64 nA at ff_hot, schematic).
     - ``ota1_ac`` and ``int2_ac`` at every corner; ``tests/test_loopgain.py`` checks the
       double injection against two-pole loops of known margin.
   * - DR15
     - A gate filter is noisy and slow, and the rest of OTA1's noise stayed near 23 nV.
     - serious
     - fp/C = 5e13 with rhigh; the filter is bypassed while busy is low; 8 uA in OTA1.
     - ``ota1_noise``; ``startup``.
   * - DR16
     - A p2 fall that waits on the latch would stall the clock on a metastable decision.
     - minor
     - Does not arise while the strobe follows p2's fall; the taken-back clock generator used a
       fixed delay of three long-channel stages.
     - ``clkgen_timing`` at every corner.
   * - DR17
     - A probe's residue and 1 mV of offset can take |Cx - Coff| to 130 fF.
     - minor
     - Budgeted at 130 fF, inside the loop's 150 fF.
     - ``tests/test_trim.py`` over the MIM sweep.
   * - DR18
     - The settling row passed a dead integrator: with a switch on the wrong phase OUT1 has no
       step, or runs to the rail, and still sits within 1 mV of its own final value.
     - serious
     - int1_settle's 200 kHz runs in a deck of their own, int1_step, print the step against its
       capacitor ratio, held by its own row (int1_step, 0.9 to 1.1).
     - int1_step at every corner; the planted fault ``tests/faults/cxd_gate_on_p2d.patch``.
   * - DR19
     - Macro runs stopped with "timestep too small" at the comparator's strobe, in most runs
       with the strobe on CLK's rise and now and then with it after p2's fall.
     - serious
     - Cause not found. The strobe after p2's fall and the first landing's simulator settings;
       a stopped conversion is run again at 100 and then 50 ns largest steps, and counted.
     - convert's ``reruns`` figure in CI; startup.
   * - DR20
     - At the crossing of ss, 1.08 V and 105 C OTA1's lowest gain over OUT1 +-0.2 V is 37.1 dB,
       with a 0.76 V output span (extracted, the crossing run tabled in Crossings).
     - serious
     - Open. At OUT1 = trip - 0.2 V the N cascode, input and starving devices share 0.30 V; the
       cascode's replica bias holds vcasn - vn fixed while the cascode's own Vgs falls with
       temperature. Three sizings were tried (best 42.9 dB with a 160u/1u cascode), each taking
       10 dB or more of loop gain at the trip point, so none was taken (Design failures,
       Circuits). A higher trip point there needs a lower Vsg of the P input.
     - ``ota1_ac`` through ``make crossings``; listed in the pending list.
   * - DR21
     - With the strobe ahead of p2's fall, decisions in a 24-cycle conversion at tt still placed
       the threshold between +11.1 and +15.1 mV above REF2: the comparator's kickback moved
       OUT2 by +8.9 and -11.7 mV while it decided, and REF2, on 1 pF, by 0.2 mV.
     - serious
     - OTA2's output carries the same 1 pF MIM as REF2: the same conversion gives -4.3 and
       +0.2 mV. OTA2's unity-gain frequency falls to 0.53 MHz at tt, margins above 90 degrees.
     - The convert bench prints ``cmp_high0_mV`` and ``cmp_low1_mV`` (the highest OUT2 - REF2
       decided 0 and the lowest decided 1 over the test points) at every corner: -0.69 / +0.17,
       -0.16 / +0.33 and -0.04 / +0.15 mV at tt / ss_cold / ff_hot (``signoff sim`` of convert
       on cabb252 and 6fa2c3e, schematic with qc_int1 extracted); ``int2_ac``.

Model, decoder and flow
-----------------------

Cases that came up while the model, the decoder RTL and the logic's flow were built, each worked
through on the runs named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR22
     - The decoder takes decision j on the rising edge that ends busy cycle j, the same edge
       that strobes the next decision. If BS changed with that edge, the word would take some
       decisions one cycle late.
     - serious
     - BS changes only after p2d falls, tens of ns after the edge (the output latch of qc_cmp),
       and the flow's constraints give BS a 20 ns minimum input delay, so hold is timed.
     - Row ``decoder_live`` (convert, every corner: the RTL's DOUT on the live BS stream against
       the Python decoder); ``flow_slack`` (hold at the fast corner, 0.125 ns on 8fda1b9).
   * - DR23
     - The comparator's offset over three mismatch seeds reaches 8 to 12 mV (model bench,
       a1b5cdf), far above the 2 mV inputs of ``cmp_decide``.
     - minor
     - None needed: the offset is a threshold of about Vos Cint2 / (VDD Cref2), 0.45 of a U2
       step at 12 mV, inside the loop's own swing, and the model gives it under 0.1 % of the
       variance at every corner.
     - The model's ``cmp_offset`` term at three seeds a corner; ``resolution``.
   * - DR24
     - The model's comparator deck with qc_int2 holding OUT2 stopped with "timestep too small"
       at ff_hot on every seed, so that deck drives OUT2 and REF2 through 100 kOhm and leaves out
       REF2's own offset from OTA2's trip point.
     - minor
     - Open as a model gap. In the macro, the threshold against REF2 is bracketed by the test
       points' decisions within -0.69 to +0.33 mV on the nominal die.
     - convert's ``cmp_high0_mV`` and ``cmp_low1_mV`` at every corner.
   * - DR25
     - A slip that only raises OTA1's noise density (its starving source at one eighth of its
       current) moved the resolution from 12.5 to 13.7 aF at tt (model): the sampled noise stays
       near kT over OTA1's load, since its bandwidth falls as its density rises. A planted
       fault of that kind would not fail the resolution row.
     - minor
     - The model's planted fault is a slip that takes OTA1's gain (the triode device's gate on
       its drain), which the leak term carries into the resolution (89.7 to 99.2 aF).
     - The fault ``tests/faults/ota1_triode_gate_on_vp.patch`` against ``resolution`` at every
       corner.
   * - DR26
     - The stretch row of 10 aF is missed at every corner (12.5 / 11.2 / 13.2 aF at tt /
       ss_cold / ff_hot, model): OTA1's sampled noise is 55 to 63 % of the variance and the
       auto-zero's kT/C on VG 24 to 31 %.
     - minor
     - Open. Both fall with more capacitance on OTA1's output or less on VG (the baseline
       array and Cp2 set most of C_VG); listed in the pending list.
     - ``resolution_stretch`` (printed, gating nothing).

Review of the third landing
---------------------------

The review read the changed cells, benches, model, configurations and pending list, the waveforms
of a 12-cycle trim probe at tt, and ran the landed model to check the datasheet's claim on
lengths. The cases below are the ones that this landing closes or leaves open.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR27
     - CI cost 656 core-minutes (convert 560, about 1,670 clock cycles at about 20 s of one core
       each), so a 2-core machine could not finish it within 120 minutes.
     - serious
     - The clock generator and the comparator reworked (DR28, DR37), which cut a 12-cycle deck's
       Newton iterations only from 87,043 to 79,531; the settings that would have given more
       were checked and not taken (DR29). In the clean-clone CI run on 33249ed convert read 6.8 /
       8.8 / 6.6 s of one core a cycle at tt / ss_cold / ff_hot (``cpu_s_per_cycle``) and the
       whole run 242 core-minutes, against about 20 s and 656 before, but a lone conversion runs
       at about 6.8 s a cycle on both circuits, so most of that gain is not the rework's and its
       cause was not found. The budget of 160 is still not met and stays listed.
     - convert's ``cycles``, ``cpu_s_per_cycle`` and ``cpu_core_min`` at every corner; the
       clean-clone CI run's CPU time in the README.
   * - DR28
     - Macro runs stopped just after the strobe, with qc_clkgen's g2c pulled 0.14 V below VSS
       through the long devices' gate capacitance while a 0.15u/7.5u device drove it.
     - serious
     - Each delay is one current-limited stage into a MIM capacitor, squared by one inverter;
       every node stays within 24 to 28 mV of the rails at tt, ss_cold and ff_hot and within 30 mV
       at the crossings (schematic).
       The strobe follows CLK about 10 ns late on both edges, clear of CLK's edge and of p1's
       fall, and every MIM of the cell has its top plate on VSS (Design failures).
     - Row ``clkgen_excursion`` (at most 50 mV, every corner), ``strobe_lead``; ``make
       crossings``; convert's ``reruns``.
   * - DR29
     - reltol 1e-3 and XSPICE's trtol of 7 each cut the Newton iterations, but were not checked
       against tighter settings on the same circuit.
     - serious
     - Checked on a 12-cycle deck against reltol 1e-5: the sign-off's settings drift about
       +3 uV a cycle on the final circuit (43 uV after 13 cycles, the same 12 bits); on a draft of
       the reworked clock generator xtrtol 7 put OUT1 5 to 18 mV off and reltol 1e-3 changed the
       second bit, so neither was taken (Design failures).
     - The settings' check runs named in Design failures.
   * - DR30
     - The datasheet says that the 96-cycle trim serves every length, with no run behind it.
     - minor
     - The model bench prints the largest mean error at each length with the die's 96-cycle
       coefficients (``trim_err_96_fF`` to ``trim_err_1024_fF``: at most 0.69 fF, within 0.05 fF
       of the 96-cycle figure at every length, clean-clone CI run on 33249ed), and the
       datasheet's table cites it.
     - The model bench at every corner.
   * - DR31
     - The model took OTA1's input capacitance as a constant 0.5 pF in C_VG.
     - minor
     - Read from an AC run of qc_int1 at its trip point at each condition (``ota1_cin_pF``,
       1.005 / 0.939 / 1.000 pF at tt / ss_cold / ff_hot on
       the extraction, clean-clone CI run on 33249ed).
     - The model bench at every corner.
   * - DR32
     - The trim's coefficients lived only inside the convert bench, so a user could not trim
       once and measure, and a file made on other netlists would go unnoticed.
     - minor
     - ``make trim`` writes BASE, gain and offset with the SHA-256 of the netlists that it ran;
       ``make measure`` refuses a missing, garbled or foreign file, a length other than 96,
       256, 512 or 1024 and an element outside 1.9 to 2.1 pF before any simulation.
     - ``tests/test_user.py``; the README's commands.
   * - DR37
     - The comparator's SR latch holds its decision on nodes of a few fF, less charge than
       ngspice's charge tolerance, and a long time step let it change state (simulation only).
     - serious
     - 20 fF MIM capacitors on na and nb (top plate on VSS). The gate NANDs of the output latch
       take en next to their output, which moved their stack nodes only from -188 to -155 mV
       (12-cycle deck, tt); the NANDs' stack nodes of both latches still reach -155 to -195 mV
       and are open for the comparator's redesign.
     - convert's ``reruns``, ``cmp_high0_mV`` and ``cmp_low1_mV`` at every corner;
       ``cmp_decide``.
   * - DR38
     - ``signoff sim`` and the report label the convert and model rows as judged on the
       schematic, while their netlist carries qc_int1's extraction.
     - minor
     - Listed in the pending list with a reason that starts with 'tool:'; the README's table,
       which names each row's source, stands in.
     - The README's Results table.
   * - DR39
     - ``exc_drive``'s net charge changes sign between the wcs and bcs cap corners (-194 and
       +195 fF; about -195 and +195 fF in the crossing run of 2026-12-22, schematic).
     - minor
     - None needed: it is the MIM baseline moving 10 % against the bench's ideal element, which
       the trim's choice of BASE absorbs on a die; the bench's comment says so.
     - ``exc_drive`` at the crossings.

Review of the fourth landing: chopping
--------------------------------------

A review of the simulation-cost landing read the reworked clock generator, comparator and bias,
the benches and the pending list, tried the user's flow, and read the plan's chopping with one
reviewer. Each case below is covered by the run named; "the CI run" is the clean-clone CI run on
80a2e23 that the README's Results section names.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR40
     - Chopping as first planned adds nine 96-cycle conversions to CI, about 100 core-minutes at
       6.8 s a cycle, on top of 242 against a budget of 160.
     - serious
     - In CI only the chopped trim conversions and one chopped test point (2.08 pF) at each
       corner; 1.92 and 2.00 pF chopped run outside CI (``make chopped-points``). The chopped trim
       took a second point (DR36's check below), so CI adds three chopped conversions a corner.
     - convert's ``cpu_core_min`` and ``cycles`` in the CI run; the README's CI section.
   * - DR41
     - Checks finer than a quantisation residue cannot pass or fail on the circuit: one flipped
       decision moves a 96-cycle decoded value by up to about 0.2 fF (0.4 fF a half chopped).
     - serious
     - convert prints each conversion's residue-free x (``xfree_*``) from U2 at the end of each
       half (OUT2 - REF2 just before the edge that fires the half's last strobe, in units of
       VDD Cref2), and U1 beside it; the chopped model agreement and the choice of a second
       chopped trim point use them. The specification's rows judge the decoded value.
     - ``tests/test_decoder.py`` and ``tests/test_convert.py`` (x to 1e-12 on the ideal loop's own
       end states); ``model_agreement_chopped`` in the CI run.
   * - DR42
     - A row on the chopped flicker corner could not fail: one output a conversion shows no
       spectrum above half the conversion rate, and the auto-zero already takes OTA1's flicker
       down by (2 pi f 2.45 us)^2.
     - serious
     - No such row. The model draws OTA1's noise as one seeded series through the auto-zero and
       prints the Allan deviation of 4096 consecutive 1024-cycle conversions in both modes; the
       datasheet states where the corner lies.
     - The model bench at every corner (``adev_*``); ``tests/test_model.py`` (the record finds a
       corner where there is one).
   * - DR43
     - A larger Cint1 for OTA1's gain at ss, 1.08 V, 105 C halves g unless Cs2 follows.
     - serious
     - Not changed here: no change to Cint1 or Cs2 was made, and the case stays listed with that
       crossing (``crossing_ss_hot_low_gain``) until it is taken up, before qc_int2 is drawn.
     - ``ota1_ac`` at the crossing; the pending list.
   * - DR44
     - A drawn top level simulated with the flow's gates as transistors costs about ten times a
       cycle.
     - serious
     - Not reached here (the top is not drawn); the logic stays in d_cosim in every bench.
     - The top's own configuration, when it is drawn.
   * - DR45
     - INV changed outside the half-way reset cycle, or within a p2, starts the second half from
       a state that is not reset or applies the new sense within a transfer; with INV the plate's
       edge kicks VG the other way.
     - minor
     - The sequencer raises INV with the half-way int_rst and drops it with DONE; qc_exc takes it
       through a latch open only while p2d is low, into transmission-gate multiplexers that swap
       p1d and p2d for the element and the baseline alike. int1_settle steps in both senses and
       judges the worse.
     - The logic bench (INV's edges, BUSY through the half-way reset); ``exc_inv``'s
       ``inv_hold_mV``; ``int1_settle``'s ``err_inv1_mV`` at every corner in the CI run.
   * - DR46
     - int1_settle took its final value from a second fixture, which in a mismatch sample is
       another die.
     - serious
     - One fixture: after the 200 kHz transient, alterparam lengthens the phases and a second
       transient gives the final value with the sample's own mismatch.
     - ``int1_settle`` with four samples at tt (0.30 to 0.31 mV; within each sample the four runs'
       auto-zero levels agree to 0.039 mV), and with four at each crossing in ``make crossings``
       on 29865a7 (0.14 to 0.65 mV; two samples at ss_cold_bcs stopped, listed in the pending
       list).
   * - DR47
     - At ss_cold a test point's conversion stopped at p2's rise and restarted from t = 0.
     - serious
     - 100 fF on the clock generator's squared enables p1xn and p2xn, so that their last step
       before the phase-2 burst holds more charge than the step control's tolerance (Design
       failures, Chopped mode).
     - The stopped decks of the three test points at ss_cold (no stop); convert's ``reruns`` in
       the CI run.
   * - DR36 (check)
     - The chopped offset with the gain shared, where the two modes' slopes differ.
     - serious
     - The residue-free values at tt showed 0.25 fF at the 2.08 pF chopped point with the shared
       gain, against the plan's 0.1 fF, so the chopped trim takes 2.10 pF too and a gain of its
       own.
     - ``free_chop_err_208_fF`` in the CI run; ``tests/test_trim.py``.
