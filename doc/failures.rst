Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that stands.
Figures here come from single-bench runs (``signoff sim`` or plain ngspice) made while designing
on 2026-12-20 and 2026-12-21, on the schematics unless an entry names the extracted qc_int1.

Circuits
--------

- **MOS capacitors leaked.** Thin-oxide gate capacitors drew microamperes at ff_hot and added
  noise. Cause: gate tunnelling. Fix: every capacitor is a cap_cmim.
- **Three probe codes could not trim every die.** A die with MIM at 0.95 kept BASE 30 and put
  C_hi at x = 1.05. Cause: the trim chose among the three probe codes only. Fix: the MIM scale is
  estimated from the unsaturated probe points and the nearest of all 64 codes is taken.
- **OTA2's trip point sat too high.** With a 2u/1u PMOS the trip reached 0.97 V at ff_hot and the
  gain fell to 22 dB at +0.2 V. Cause: the PMOS was too strong for 1 uA. Fix: PMOS 1u/4u and NMOS
  4u/2u, which place the trip at 0.42 to 0.74 V over the corners.
- **OTA2 settled slower with its virtual rail decoupled.** A 1 pF capacitor on vn2 put a doublet
  near crossover; OUT2 was 10 mV off 0.5 us into p2. Cause: the N input's gm appears only above
  gm_n/C. Fix: no capacitor; the steps into Cint2 need no class-AB current.
- **REF2 sat 16 to 22 mV off OTA2's trip.** Cause: halving the replica's width brought in the
  narrow-width effect. Fix: the replica is halved by length (PMOS 1u/8u), 0 to 16 mV off.
- **The comparator repeated its last decision.** Cause: the StrongARM outputs drove the NAND
  latch directly, whose gate load depends on its state. Fix: an inverter pair on each output.
- **Kickback decided 2 mV inputs wrongly.** Cause: the input pair's channel charge, about 6 mV
  on OUT2 against 2 mV on REF2. Fix: half-size dummy devices whose channels empty at the same
  edge.

- **The comparator decided on a disturbed OUT2.** In a 24-cycle conversion at tt the strobe
  rose 22 ns after p2 fell, and inputs 1 to 10 mV above REF2 were decided 0. Cause: CLK's rise
  reached p2 through fewer gates than the strobe, so Cint2's switch was open and OUT2 was an
  open-loop inverter output moving tens of mV. Tried: the strobe on CLK's rise, p2 ending on
  CLK delayed by three long-L stages (strobe 26 to 28 ns ahead of p2's fall, clkgen_timing at
  tt, ss_cold and ff_hot), and qc_cmp holding its bit in a latch that opens only while p2 and
  p2d are both low. The latch stays; the clock generator was taken back (below), so the case
  is open.
- **VG dipped 107 mV at the p2 edge.** int1_settle at tt (new clock, schematic). Cause: CXD's
  0.5u/0.13u P and 0.3u N took tens of nanoseconds for Cx + Cp1 = 7 pF, while the baseline's
  minimum drivers switch 1.4 to 2 pF in a few. Fix: P 2u and N 0.5u, sized for 7 pF. VG now
  moves 17 to 35 mV at either edge at the three corners, OUT1 no longer overshoots its
  auto-zero level, and int1_settling is unchanged (0.26, 0.14, 0.56 mV). In a 24-cycle
  conversion at tt (Cx = 2.00 pF, BASE 30) the worst dip at the p2 edge fell from 152 to 80 mV
  and OUT1's peak from 0.894 to 0.737 V, with the same bits. What is left comes from Cref's
  plate, whose fast switch in qc_int1 steps 240 fC in either direction with the bit; a 4u P
  turned the dip into a 69 mV rise in those cycles.
- **Kickback set the comparator's threshold once OTA2 held OUT2.** With half-size dummies the
  threshold sat +5.5, +0.3 and +7.7 mV above REF2 at tt, ss_cold and ff_hot (cmp_decide).
  Cause: OUT2 is held through Cint2 and Cs2, about 0.4 pF at nanosecond scale, against
  REF2's 1 pF, so the same kick moved OUT2 about 5 mV and REF2 under 1 mV. Fix: dummies of
  1u, two thirds of M1, which leave -0.3, -2.4 and +1.7 mV. With the strobe back after p2's
  fall, cmp_decide strobes the comparator from its own source again, with OUT2 from a resistor,
  and no longer gives this threshold.
- **With the strobe on CLK's rise, the macro's runs stopped on CLK edges.** 24-cycle
  conversions stopped with "timestep too small" a few nanoseconds into a CLK edge under every
  simulator setting tried (see the entry on those stops). Cause: tied to that clock generator,
  not found further. At the failing settings (SPARSE, trtol 1, abstol 1 pA), with the first
  landing's qc_clkgen and every other cell as now, three 24-cycle runs (1.92, 2.05, 2.08 pF)
  went through, and two more with the first landing's comparator and excitation too; with the
  new clock generator and the first landing's qc_exc, two of three stopped (67.5, 112.5 us).
  Fix then: qc_clkgen was the first landing's again, the strobe about 23 ns after p2's fall
  (since mended otherwise; see the entry on DR10 below).
- **OTA1 read 29.7 / 16.0 / 34.2 nV/rtHz at 100 kHz (tt / ss_cold / ff_hot) with its bias
  diode in the deck.** Cause: at 100 kHz the 4 pF rail capacitor does not ground the N input's
  source, so the diode's noise on nb, mirrored into the starving source, and the starving source's
  own noise reach the input through the P side's gm alone; per device at tt, the diode gave
  21.4 nV, the P input 16.0 and the starving source 10.3. Fix: qc_bias filters OTA1's starving gate
  (32 MOhm rhigh, 10 pF, bypassed while the macro is idle), the starving source carries 8 uA, and
  the P input is 160u/1u. Now 15.2 / 11.9 / 17.7 nV/rtHz (schematic, ``ota1_noise``, 2026-12-21).
- **The cascode bias noise doubled when OTA1's current rose to 8 uA.** The MPCD and MNCSK share
  went from 4.1 and 3.6 to 7.7 and 6.9 nV/rtHz at tt. Cause: MPCAS's Vsg grew with the current
  while its gate diode's stayed, so the P input kept 94 mV of Vds, and its gds let vcasp's noise
  into oa. Fix: the diode is 0.5u/8u, which gives the P input 0.17 V; the share is now 2.1 nV.
- **A 20 pF gate filter capacitor left the settling bench 34 mV off.** Cause: the 1 uA diode
  charges the capacitor in about 16 us, and the bench's sequence started 1 us after the supply,
  so the filter engaged on an unsettled gate and then moved for 0.2 ms. Fix: 10 pF with 32 MOhm
  (the same fp/C, so the same noise) settles in 9 us; the filter is bypassed while the macro is
  idle (busy low), and the block benches start their sequence 10 us after the supply.
- **The leakage into VG rose with the wider P input.** 0.70 nA at ff_hot with VG at its trip
  (0.48 nA with the 80u/1u input), of which the input's gate tunnelling, mostly at its overlaps,
  is 0.57 nA and the AZ PMOS's junction 0.08 nA. Its slope on OUT1 (0.2 mV/us) makes up about
  0.55 mV of ``int1_settle``'s error at ff_hot, because the reference copy's phase is 2.5 us
  longer. Fix, in part: the reset switch is 1u N and 2u P (0.64 nA); the error is 0.92 mV.
  The input stays: 120u/1.5u reads 18.9 nV/rtHz at ff_hot against 17.7.
- **A 2u AZ PMOS cut the leakage to 0.58 nA but moved the offset drift to -0.11 mV** from the
  trim conditions to ff_hot (20 seeds; -0.015 mV with 6u). Cause: its injection no longer
  balances the 3u NMOS's. Fix: the AZ PMOS stays 6u.
- **OTA1's gain over OUT1 +-0.2 V read 37.1 dB at ss, 1.08 V, 105 C** (``ota1_ac`` at
  ss_hot_low through crossings/querycap.toml, extracted; 45.7 at ff_hot_low; runs of
  2026-12-21). Cause: at the range's low end (OUT1 = trip - 0.2 V = 0.30 V) the three N devices
  share 0.30 V. MNCAS has
  38 mV of Vds against a Vdsat of 154 mV, MNIN 153 against 211 and MNS 111 against 183 (PSP's
  vdss, schematic operating point). The gain there is 37.0 dB, against 63.9 at the high end,
  where the P side still has 0.18 V against 0.15. The room below the range is Vgs(MNIN) - 0.2 V
  above vn, and MNS sits at vn = VDD - Vsg(MPIN) - Vgs(MNIN) = 0.115 V. MNCD, a strong-inversion
  diode, holds vcasn - vn at 0.47 to 0.48 V from -40 to 105 C while MNCAS's own Vgs falls by
  0.09 V, so at 105 C MNIN gets the 0.19 V and MNCAS is left with nothing at the low end. Tried,
  ``ota1_ac`` at ss_hot_low with the schematic: MNCD 0.4u/4u, which tracks MNCAS in
  temperature, 39.4 dB; MNCAS 80u/1u with MNCD 3u/4u, 42.3; MNCAS 160u/1u with MNCD 5u/4u,
  42.9. Each takes gain from the trip point (t_lf_xfer_dB 42.8 falls to 28.6, 31.4 and 32.4).
  Plain-ngspice DC sweeps of the same open-loop fixture (schematic) give the rest: those three
  read 48.8, 55.8 and 57.1 dB at ss_cold against 59.5; an ideal vcasn gives at most 39.6 dB
  with the 10u/0.5u cascode; a wider MNS (8 times) reads 38.9 dB and a 16u/2u MNIN 40.6 with
  an ideal vcasn, the shortage moving to the other devices. Open: the N side needs more room
  below the range, that is a higher trip point at ss_hot_low, which only a lower Vsg(MPIN)
  gives (640u/1u: 42.1 dB with the present cascode bias).
- **With OTA2 holding OUT2 the comparator still decided +11.1 mV as 0.** In a 24-cycle
  conversion at tt (2.05 pF, BASE 30, extracted qc_int1, the clock generator that strobes
  before p2 falls), OUT2 - REF2 at each strobe against its bit placed the threshold between
  +11.1 mV (highest decided 0) and +15.1 mV (lowest decided 1). Cause: the comparator's
  kickback. As the strobe rises, OUT2 moves +8.9 mV and then -11.7 mV within 0.3 ns, while
  the decision is made, and recovers in 1 ns; REF2, on its 1 pF MIM, moves 0.2 mV. Fix: OTA2's
  output carries the same 1 pF MIM as REF2; the same conversion then gives -4.3 mV (highest decided
  0) and +0.2 mV (lowest decided 1). OTA2's unity-gain frequency falls from 1.67 to 0.53 MHz at
  tt in the transfer phase (``int2_ac``), a time constant of 0.3 us against p2's 2.45 us, and
  its margins stay above 90 degrees (90.3 to 90.8 at tt, ss_cold and ff_hot).

Benches and netlists
--------------------

- **xschem wrote the leaf as a top level.** Cause: two ``--tcl`` options; only the last one
  counts. Fix: one ``--tcl`` with both settings.
- **A subcircuit parameter named ``ln`` broke the excitation netlist.** Cause: it clashes with
  the logarithm function. Fix: renamed.
- **The OTA1 loop gain read -11 at 10 Hz.** Cause: the copies of the bench shared their bias
  and static phase nets, and the current-injected copy swings about 1e5 times more than the
  others. Fix: every copy is its own fixture with its own bias diode and phase levels.
- **The transfer-phase operating point railed OUT1 at 52 mV.** Cause: with the AZ switch open,
  VG's DC level rests on leakage, and junction leakage outweighs the open switch. Fix: the bench
  puts 1 GOhm (OTA1) or 100 MOhm (OTA2) across the open AZ switch; the pole lies far below
  crossover.
- **With 1 GOhm across the open AZ switch, OUT1 sat at 0.474 V against a 0.854 V trip at
  ff_hot.** Cause: about 0.38 nA of leakage through the resistor, so the transfer margin was
  taken off the operating point. Fix: 10 GH across the switch in ``ota1_ac`` and ``int2_ac``,
  a short at DC and open above a few hertz; both print OUT's DC offset from the trip
  (under 0.02 mV at every corner).
- **The settling bench stopped at ss_cold 0.18 us into its 0.5 us supply ramp** with
  "timestep too small" on the reset buffer's output, once qc_bias carried the gate filter and
  its bypass inverter. Cause: the step control during the ramp, with the logic undecided at
  0.4 V. Fix: the supply ramps in 1 us, as in the convert bench.
- **A three-cycle clock bench took 112 s.** Cause: ngspice takes the ``.tran`` step as its
  largest step, and 0.2 ns was given. Fix: 20 ns steps with a 200 ns ceiling; the edges are
  still resolved by the step control.
- **The macro stopped with "timestep too small" at the bias node.** Cause: reltol = 1e-3,
  tried for speed, 117 us into a 32-cycle probe. Fix: the header's reltol = 1e-4 for every
  conversion. Letting XSPICE keep trtol = 7 (``xtrtol``) was faster but gave wrong bits (1111
  where 0101 is right at x = 0), so the forced trtol = 1 stays.
- **Two of five 96-cycle conversions stopped 157.5 us in.** ngspice reported "timestep too
  small" with a step of 2.5e-19 s on a clock edge, naming the bias node. Cause: the PULSE clock's
  breakpoints drift by rounding over many periods and collide with a neighbour. The 1 TOhm shunt
  did not help. Fix: the convert bench lists every clock edge in a PWL source.
- **The full-scale step of the settling bench shrank to 35 mV at ss_cold.** Cause: an ideal
  2.03 pF element against a baseline 10 % larger at the wcs cap corner. Fix: the element is a
  cap_cmim in that bench, so the charge is a ratio of MIM capacitors at every corner.
- **The offset bench moved Cref's plate.** Cause: bs and bsb were held at opposite levels, so
  the plate stepped by VDD every cycle. Fix: both at 0 while measuring the offset.
- **The comparator latch flipped by itself while holding, in simulation only.** Cause:
  ngspice's default chgtol is larger than the charge on those few-fF nodes. Fix: the
  comparator's bench set chgtol = 1e-16 while it held bits for microseconds; cmp_decide now
  reads each bit 0.4 us after its decision and runs at the default (below).
- **cmp_decide could not time a decision from bs.** When the new bit equals the held one, bs
  does not move and the measure failed. Fix: the decision time runs from the strobe to the
  point where the SR latch's inputs qa and qb part by half the supply, which happens at every
  decision.
- **A ramp through the threshold with OTA2 in the deck was too slow.** With chgtol = 1e-16 the
  fixture took about 15 s of one core a cycle, and a ramp fine enough for a threshold needs
  dozens of cycles. Fix: ten bisection runs of 6.5 us each, at the default chgtol; each run
  reads bs 0.4 us after its decision, about 100 s a corner.
- **The start-up run stopped 67.5 us in.** ngspice reported "timestep too small" on a clock
  edge, naming the bias node, after the strobe moved onto CLK's rise (tt, schematic). Taken then
  for the drifting PULSE breakpoints of the convert bench, so the start-up bench lists every
  clock edge in a PWL source; the later stops on listed edges show that the strobe's clock
  generator was the cause (below).

- **The settling row passed with no step at all.** With the AZ switch's PMOS on p1 in place of
  p1b, OUT1 stepped 0.0008 mV and err_mV read 0.0001 mV; with Cint1's switch on the inverse
  phases, OUT1 ran to the rail in both copies and err_mV read 0.017 mV at tt and 2.3 mV only at
  ff_hot (int1_settle, schematic). Cause: the row compares OUT1 with its own final value, which
  a dead integrator reaches at once. Fix: int1_settle also prints ``step_ratio``, OUT1's step
  over VDD times its capacitor ratio, and a row of its own (int1_step, 0.9 to 1.1) holds it;
  the design reads 0.988 / 1.007 / 0.959 at tt / ss_cold / ff_hot on the extracted qc_int1.
- **ota1_noise stopped on the extracted qc_int1.** Cause: it named each device's spectrum, and
  the extraction renumbers qc_int1's devices. Fix: the deck writes its noise plot and
  ``bench/noise_parts.py`` ranks every device's total at 100 kHz, grouping devices of one size
  under one parent (the extraction splits m = 8 into eight instances).
- **16-cycle probes at three codes chose BASE off the best on five dies of the trim sweep.**
  Cause: a 16-cycle conversion's residue is four times a 32-cycle one's. Fix: the probes keep
  32 cycles and run at BASE 30 only, where one of C_lo and C_hi stays within the loop's range
  from MIM 0.9 to 1.1; that halves step 1's cycles but one die of the sweep (MIM 0.93) then
  takes BASE 37 where 38 leaves |x| 0.005 lower, a listed miss.
- **Macro runs stopped with "timestep too small" at the comparator's strobe.** 24-cycle
  conversions (Cx = 2.05 pF, BASE 30, plain ngspice on the convert deck) stopped at a CLK edge
  with a 2.5e-19 s step, mostly naming the bias node, after 1 to 21 cycles. With the clock
  generator that strobed on CLK's rise every setting tried stopped in some run: the SPARSE and
  KLU solvers, trtol 1 and 7, the 1 TOhm shunt, chgtol 1e-15, minbreak 1 ps, gmin 1e-10,
  longer digital delays, vntol 10 uV and abstol 10 pA; each change moved the stop to another
  edge. With the first landing's clock generator back, the SPARSE solver at XSPICE's trtol of 1
  ran five of five such runs through, and KLU at trtol 7 with abstol 10 pA four of four, but in
  a clean-clone CI run at those last settings one probe at tt stopped twice, 52.5 and 97.5 us
  in, 26 ns after CLK's rise, where the strobe now fires. On the first landing's circuit
  reltol 3e-4 and trtol 14 stopped too, and reltol 1e-3 and trap integration ran on but lost the
  loop (wrong bits). Cause: not found beyond its place, the comparator's strobe; the last
  accepted points before a stop show only CLK ramping. What stands: the first landing's
  settings (SPARSE, reltol 1e-4, gear, XSPICE's trtol of 1), without the 1 TOhm shunt, and
  convert runs a stopped conversion again at 100 and then 50 ns largest steps and prints the
  count as ``reruns``. A stop in all three still fails the bench. XSPICE's trtol at 7 would
  have halved the time points (same bits in a 24-cycle run on the first landing's circuit).
- **At trtol 7 the first landing's clock generator stopped the macro without any XSPICE
  part.** With the sequencer's three outputs fed as listed PWL edges into the kit buffers, so
  that ngspice keeps its trtol of 7 (24-cycle runs, tt, extracted qc_int1, BASE 30), two of four
  conversions stopped with "timestep too small" ("ibias"), at 37.53 and 117.53 us, both 26.5 ns
  after CLK's rise; the two at trtol 1 ran through, with the same bits as the XSPICE run at
  2.05 pF. The stop is the same on a rerun, and 100 iterations a point (itl4) leave it where it
  is. Without the kickback devices XMK1 and XMK2 the run stopped on a CLK fall instead. The last
  accepted points before the 37.53 us stop show the clock generator's strobe path moving: g2b
  falling through mid-supply, g2c pulled to -0.14 V through the long devices' gate capacitance,
  and the NOR output sx just rising; "ibias" is the first node of the deck not held by a source,
  so it names no cause. The clock generator alone ran 200 cycles at trtol 7, and with the
  comparator 172 cycles, without a stop. Cause: not found beyond the strobe's place.
- **The clock generator sets about half of the macro's time points.** Alone, with its loads,
  it needs 520 accepted and 196 rejected time points a cycle at 5.4 Newton iterations each
  (2.1 s of one core a cycle at tt, trtol 7, schematic), in bursts of about 70 points wherever a group of
  its sharp inverters switches; the macro needs about 1,170 and 420. Not mended: the edges are
  the circuit's own.
- **The strobe after p2's fall (DR10), mended.** The strobe now comes from CLK through one
  long-channel stage and p2 falls on CLK delayed by three (``clkgen_timing``: strobe 12.1 /
  13.7 ns after CLK's rise and 15.7 / 15.6 ns ahead of p2's fall at tt / ss_cold, schematic),
  while the comparator decides in 0.8 / 1.7 ns for 2 mV (``cmp_decide``). Unlike the version
  taken back before, which strobed on CLK's rise itself, six 24-cycle macro runs with it went
  through (five at the sign-off's settings, at tt, ss_cold and ff_hot, and one at trtol 7), and
  three 96-cycle runs at tt at those settings were past 107 us without a stop when they were
  ended. At XSPICE's trtol of 7 two 96-cycle runs were past 167 us when ended, but a third
  stopped 14.8 ns after a CLK rise, just after the strobe, so the sign-off keeps trtol 1.

- **The model bench cost 19 core-minutes at tt.** ``signoff sim ... model --corner tt`` on the
  first draft of ``querycap/model.py`` (2026-12-21, extracted qc_int1). Cause: each comparator
  threshold was read from 120 strobes in 0.5 mV steps, 4.5 core-minutes a seed at four seeds.
  Fix: 20 strobes in 4 mV steps at 2 MHz and three seeds, 40 s a seed; a threshold read to 2 mV
  moves the loop's decision level by 0.08 of VDD Cref2. The bench then counted 3.0 core-minutes
  at tt.
- **The model's comparator deck stopped at ff_hot.** With qc_int2 holding OUT2 in its transfer
  phase, every seed stopped with "timestep too small" at a strobe edge, on the held phase gates
  (1 kOhm, then with 20 fF, then tied to the rails) and then on OTA2's bias node, even with
  2 pF on it (model bench, ff_hot, 2026-12-21). Cause not found. Fix: the threshold is read
  with OUT2 and REF2 driven through 100 kOhm, as in ``cmp_decide``, so it holds the comparator's
  own offset and not REF2's offset from OTA2's trip point.
- **OTA1's starving source at one eighth of its current did not move the model's resolution.**
  With MNS at m=1 in place of m=8 the model bench (tt, extracted qc_int1) read 13.7 aF against
  12.5 aF, with the gain at 54 dB, tau at 570 ns and the white input noise at 33 nV/rtHz. Cause:
  the sampled noise of the OTA is set by kT over its load, as its density rises with 1/gm while
  its bandwidth falls with gm; settling scales input and reference charge alike. A gate filter
  bypassed while converting (13.2 aF) or a filter capacitor at 0.1 pF (13.0 aF) fell to the
  auto-zero's CDS. Fix: the planted circuit fault for the model is a gate label that takes
  OTA1's gain itself (MPT's gate on vp), which the leak term carries into the resolution.
- **The model took OTA1's input capacitance as 0.5 pF, half of what the circuit presents.** The
  model's own AC deck at the trip point (``signoff sim signoff/querycap.toml model``, commit
  592a136, 2026-12-21, extracted qc_int1) reads 1.005 / 0.939 / 1.000 pF at tt / ss_cold / ff_hot
  at VG, besides Cint1 and Cref. Cause: the figure was the plan's budget and was never simulated.
  The 160u/1u input PMOS alone has 160 um2 of gate, and the extraction adds about 0.1 pF of
  wiring. Fix: the model measures it at each condition and carries it in C_VG. The resolution at
  1024 cycles rose from 12.5 to 13.0 aF at tt (11.2 to 11.6 at ss_cold, 13.2 to 13.7 at ff_hot).

- **The trim's 32-cycle probes ran for 98 cycles.** Once convert read the decoder's word at the
  end of each run, the run's length followed the sequencer's 96 cycles for every conversion, so
  each probe cost three times its own length (seen in a clean-clone CI run on e920b6a, which was
  stopped). Fix: a run ends after its own decoded cycles, and only a conversion of the
  sequencer's whole length measures DOUT and DVALID.

- **The clock generator's delay stages drove their own outputs beyond the rails.** With the
  clock generator alone and its loads (``clkgen_timing``'s deck, every node saved, tt,
  2026-12-21), the long-channel stages of the landed version went 0.51 to 0.58 V below VSS (u1,
  g1a, kd1) and up to 0.54 V above VDD, and the stages behind them 0.14 to 0.19 V (g1c, p1x,
  ckd). Cause: a 0.15u/5u or 0.15u/7.5u device that switches dumps several fC of channel charge
  into a node that only another long device drives, a few fF in all. Fix: each delay is one
  current-limited stage into a MIM capacitor of 25 to 180 fF, squared by one inverter, and the
  enables are NANDs with the gap input next to the output; every node now stays within 25 to
  29 mV of the rails at tt, ss_cold and ff_hot and within 32 mV at the five crossings
  (``excursion_mV``). A draft with NOR enables stopped at ss_cold in its operating point, and
  its pre-driver nodes bumped 50 to 85 mV beyond the rails on fast input edges until the
  internal stages were made minimum size and the drivers wider.
- **The clock generator's bursts of sharp stages cost about 45 % of the macro's Newton
  iterations.** On a 12-cycle conversion deck (Cx 2.05 pF, BASE 30, tt, qc_int1 extracted,
  XSPICE's trtol 1, reltol 1e-4, plain ngspice, 2026-12-21) the landed circuit took 87,043
  iterations and the same deck with ideal phases 47,976. Each burst of sequential stages costs
  about 85 points. Fix: one ramp and one squaring inverter a delay, and NAND enables that drive
  the phase drivers directly: 68,647 iterations on a first draft. The strobe's own delay on
  both edges and the capacitors added against the stops below took back most of it: the final
  circuit's deck takes 79,531 iterations with the same 12 bits, and a lone 96-cycle conversion
  at tt runs at 6.8 s of one core a cycle, as the landed circuit did (6.7 s).
- **The comparator's SR latch changed state in one time step, in simulation only.** With the
  sequencer's outputs fed as PWL edges (no XSPICE part, so ngspice's trtol of 7 applies) a
  12-cycle deck stopped with "timestep too small" at 17.503 us, 3 ns into a CLK edge, naming
  ibias; at trtol 50 it stopped at 17.5055 us, and the last accepted point shows na and nb
  swapped (0 to 1.16 V and 1.2 to 0.03 V) within one 0.9 ns step while both of the latch's
  inputs held it (qa, qb at 1.2 V) and the strobe had only reached 0.06 V. Cause: na and nb
  hold about 5 fC, less than ngspice's charge tolerance (chgtol, 10 fC), so the step control
  does not watch them, and a long step across CLK's edge let Newton land the latch in its other
  state. Stubbing out the comparator, or the bias, or qc_int2 removed the stop; stubbing out
  qc_exc, or the filter's resistor, did not. chgtol = 1e-16 removed it at 89,022 iterations
  against 47,678 with the fix; 1e-15 and 3e-15 moved it. Fix: 20 fF MIM capacitors on na and
  nb (24 fC): no stop at trtol 7 and trtol 1 on the same decks, the same bits. A version of the
  comparator without the SR latch, the output latch fed from the StrongARM's buffers, decided
  +48 and +77 mV as 0 in a 96-cycle conversion at ss_cold (convert, 6.3 fF), and was taken back.
- **With the strobe on CLK's edge, conversions stopped 2 to 3 ns into a CLK edge.** With the
  reworked clock generator's strobe following CLK within 1 to 2 ns on both edges, the convert
  bench at the three corners stopped in 3 of its 21 runs (4 stops: at tt 3 ns into a CLK rise,
  at ss_cold near p2's fall and rise) and, with the strobe delayed on the rising edge only, in
  3 of 21, each 2 to 3 ns into a CLK fall, where the strobe's fast reset fell together with p1
  ("cause unrecorded"; ``signoff sim`` of convert, 2026-12-21). Fix: the strobe follows CLK
  about 10 ns late on both edges (one symmetric current-limited stage, as the landed version
  had), so that neither the decision nor the precharge shares CLK's edge or p1's fall. With
  that clock generator 4 of the 7 runs at ss_cold still stopped (6 stops with their reruns), at
  the strobe, at p2's fall and at p2's rise; none at tt or ff_hot.
- **At ss_cold the runs stopped on the clock generator's MIM capacitors.** Three of those
  ss_cold stops, each run again alone from the same deck (37.55, 42.52 and 70.05 us, "cause
  unrecorded"), went through with ideal capacitors of the same value in place of the clock
  generator's six cap_cmim, and went through as well with the cap_cmim turned round. Cause: the
  kit's cap_cmim puts 55 mOhm in series with its top plate, so a ramp node driven by a few uA
  and wired to the top plate keeps no capacitance of its own, only that resistor to the
  capacitor's inner node. Turned round, two probes at ss_cold still stopped at p2's rise
  (5.05 and 85.05 us); the first went through once qc_bias's capacitors on ibias and nbf were
  turned round too (its capacitor on pb as well, or those two alone). Fix: every MIM of
  qc_clkgen, the comparator's two hold capacitors and qc_bias's capacitors on ibias and nbf have
  their top plate on VSS and their bottom plate, whose parasitic to the substrate only adds to
  a capacitance to VSS, on the node. The switched capacitors keep their top plates on the
  virtual grounds, where a bottom plate's parasitic would add to C_VG.
- **At ss_cold the runs then stopped where a slow ramp is squared.** With the capacitors turned
  round, two trim conversions at the tester's conditions on the ss die stopped at p2's rise
  (110.05 and 140.05 us), and the start-up bench at ss_cold at the strobe (62.52 us, "cause
  unrecorded"). The last accepted points show g1 (and rs) creeping through the threshold of the
  inverter that squares it, with steps of 1.6 to 2.6 ns, and the next step failing. Cause: the
  squared nodes (stb, ckdn, p1xn, p2xn) carry a few fC, less than ngspice's chgtol of 10 fC, so
  the step control did not watch them and took the whole edge, and the strobe's decision or p2's
  burst behind it, in one step. chgtol = 1e-15 let the start-up run through but cost 52 % more
  Newton iterations on the 12-cycle deck (116,591 against 76,492). Fix: 20 fF MIM capacitors on
  those four nodes (24 fC at VDD); all three runs went through from the same decks. convert
  runs a stopped conversion again at 100, 50 and then 25 ns largest steps.
- **XSPICE's trtol of 7 and reltol 1e-3 lost charge on the reworked circuit.** Against a
  reference at reltol 1e-5 and trtol 1 on the 12-cycle deck (OUT1 at the end of each p2), the
  sign-off's settings drift +4 uV a cycle (50 uV after 12 cycles). xtrtol 7 with reltol 1e-4
  put OUT1 5.1 mV off in the first transfer, because Cint1's plate was sampled 15 mV off while
  p2 fell during the reset cycle's transient, and then 5 to 18 mV off from cycle to cycle, about
  12 fF of Cx; reltol 1e-3 changed the second bit. xtrtol 7 with reltol 1e-5 stayed within
  8 uV, but at 75,314 iterations it saves nothing against 70,103. On the landed circuit xtrtol 7
  drifted only -3.6 uV a cycle. Fix: none taken; the sign-off keeps reltol 1e-4, gear and
  XSPICE's trtol of 1, and the saving comes from the circuit.

Chopped mode
------------

Figures here come from single-bench runs (``signoff sim``) made on 2026-12-22 while chopping was
added, qc_int1 extracted and the other cells schematics, on an 8-core machine shared with other
runs.

- **Stack gates in qc_exc's phase selection slowed exc_drive at ss_cold.** The first phase
  selection (AOI22 and OAI22 gates that swap p1d and p2d with INV) cost about seven times as
  much per iteration at ss_cold. Cause: a stack node behind a select held off floats between
  clock edges at -40 C, and the matrix took 117,501 fill-ins against 28,808 with those nodes
  tied. Fix: transmission-gate multiplexers, which have no internal node and half the devices;
  INV changes only in the gap where both inputs of each multiplexer are equal, so none glitches.
- **A closed sense latch was undecided at an operating point.** With p2d held high in ota1_ac's
  transfer fixture the new latch in qc_exc sat at 0.57 V with the plate drivers half on, and
  OTA1's transfer unity-gain frequency read 2.53 MHz against 2.22 MHz. A nodeset did not help.
  Fix: DC benches hold the plates with INV and p1d high, so the latch is open and driven.
- **The stop at p2's rise at ss_cold (260.057 us).** The stopped test point's deck
  (test_200, BASE 21, 200 ns largest step, circuits of 9132721) stopped at the same instant:
  g1 fell through the squaring inverter's threshold while p1xn rose ever faster, its last step
  0.13 V, about 3 fC on 20 fF, below ngspice's charge tolerance of 10 fC. An NMOS from g1 to p1d
  gated by p1xn, to snap g1 through the threshold, moved the stop to 82.6 us, at p1's rise. Fix:
  100 fF on p1xn and p2xn (13 fC for the same step, which the step control watches); the decks of
  the 1.92, 2.00 and 2.08 pF test points at ss_cold then ran all 96 cycles without a stop. The
  gaps grew from 44.4 / 60.1 / 40.9 to 48.6 / 68.8 / 43.1 ns at tt / ss_cold / ff_hot
  (clkgen_timing), and the strobe's lead and the excursion beyond the rails did not move. The
  stop was found on whole-macro decks, not in a smaller set of blocks, and the capacitors serve
  the simulator's step control as much as the circuit.
- **One chopped trim point with the unchopped gain left 0.25 fF at 2.08 pF.** The first chopped
  trim took only the offset, from a chopped conversion of 1.90 pF, and shared the unchopped gain.
  At tt (convert, circuits of 87491d4) the residue-free error of the chopped 2.08 pF test point
  read +0.254 fF against +0.019 fF unchopped. Cause: the chopped and unchopped slopes differ by
  0.13 % (residue-free x from 1.90 to 2.08 pF spans 0.826596 chopped against 0.825517), which no
  offset can take out. Fix: a second chopped trim point at 2.10 pF and a chopped gain of its own.
- **Chopped errors after the trim are larger than unchopped ones in the model.** The model bench
  with one chopped trim point (commit d22f88b) read 0.33 / 0.53 / 1.01 fF chopped against 0.11 /
  0.19 / 0.60 fF unchopped at 96 cycles (tt / ss_cold / ff_hot). Cause: a chopped 96-cycle trim
  conversion carries its quantisation residue (0.24 to 0.48 fF there) into every chopped reading,
  and the 0.6 fF at ff_hot is OTA1's gain drift (58.0 dB at the tester against 51.6 dB), which
  chopping cannot remove. Not mended: the trim takes its chopped points at 96 cycles, as the
  tester's time and CI's allow; a longer chopped trim point, or its residue-free value, brought
  the chopped errors at 1024 cycles within about 0.1 fF of the unchopped in a check apart from the
  bench (Model of errors and noise, Results).

- **The planted faults could not be judged at ss_cold.** In the post-stop CI run on 39941ca the
  sign-off's fault check caught only the logic fault. Three causes, each reproduced with
  ``signoff sim ... --corner ss_cold`` on a patched copy (2026-12-22):

  - the OTA1 triode fault: the model bench exited with "the deviations must be positive". OTA1's
    gain there is 9.0 dB, and every conversion of the 4096-conversion Allan record decoded the
    same code, so the deviation was zero at every averaging length and the corner search refused
    it. That stopped the whole bench, and resolution had no value. Fix: a constant record states
    no corner (``adev_1024_constant = 1``) and the bench goes on. The same copy then read
    resolution 105.75 aF against the 20 aF row (model).
  - the baseline left on the raw phases: exc_drive stopped with "timestep too small" at 4.95 us,
    node p1d. Its seven copies of qc_exc make a matrix of 3,133 equations, and factoring it took
    166 of the 211 s that its unpatched deck took to 4.96 us. Fix: the inverted copy and its
    reference run in a deck of their own, exc_inv, with the row's figure. The patched copy then
    read 219.2 % against the 1 % row, and the unpatched deck 0.023 % in 27 s of analysis.
  - the plate driver's gate on raise: int1_settle stopped in its fourth run (INV high, 10 us
    period) at 36.07 us, node ibias, and the stop voided the step ratio of the first and third
    runs too. Fix: those two runs also form a deck of their own, int1_step, with the step row's
    figure. The patched copy then read -3.98 at ss_cold against 0.9 to 1.1.

  Not mended: the stop itself. The fourth run alone stops at the same instant in 17 s of
  analysis. The mechanism is the one of the 260.057 us stop above: g1 ramps through the
  squaring inverter's threshold and p1xn rises 0.22 V in the last step, about 21 fC on its
  100 fF. The same deck with a largest step of 199 ns or 201 ns in place of 200 ns, or with
  reltol 0.99e-4, runs through. So do the deck with an ideal resistor in place of qc_bias's
  rhigh filter resistor and the deck without the 2 pF on ibias. A stop that a 0.5 % change of
  a tolerance removes is a property of one trajectory; these changes show where the trouble
  lies, but none of them is a fix.

- **The int1 fixture's sense levels stood above the rising supply.** ``make crossings`` on the
  circuits of 58f0d7b (2026-12-22) gave int1_settling no value at ss_cold_bcs: int1_settle's two
  INV-high runs stopped with "timestep too small" at 0.36 us, node ibias, during the fixture's
  1 us supply ramp. Cause, in part: the fixture held INV, BS and BSB at their final levels from
  t = 0, so the high one stood up to 0.7 V above VDD while VDD rose, which no logic on that
  supply does. A copy of the third run stopped at the same instant; with the three levels
  ramped with VDD it ran through. Fix: the levels ramp with the supply. The nominal runs at all
  five crossings and the three sign-off corners then ran through (int1_settling 0.2975 / 0.1648 /
  0.661 mV at tt / ss_cold / ff_hot against 0.2963 / 0.1656 / 0.6622 before; signoff sim,
  2026-12-22). Not mended: two of the four mismatch samples at ss_cold_bcs still stop, one at
  0.30 us on node ibias in the ramp and one at 21.1 us on node pb. Neither a ramped bias current
  nor a largest step of 199 ns moved the first. IBIAS from a static bench supply, as convert and
  startup feed it, let that sample run through but stopped the nominal run there at 0.30 us, and
  a 2 us ramp let it through but stopped the sign-off's own ss_cold run at 16.1 us, node pb. These stops move with the trajectory, as the
  ones above do, so nothing more was changed.
- **A stopped run gave int1_settle a settling error of 258 mV.** In the same crossings run the
  mismatch sample whose first run stopped at 21.1 us read err_inv0_mV = 258.5, and a sample whose
  INV-low runs both stopped read err_mV = 0.0036, the INV-high error alone. Cause: the deck kept
  each run's values in text variables; an empty one turned |va0 - vb| into |vb| and let a
  comparison of the two senses keep one. Fix: int1_settle and int1_step keep such values in
  parentheses, so that an empty one leaves "()", which no expression takes, and form each row's
  figure from all of its runs or none. The same samples then printed no err_mV and no
  step_ratio where a run they need had stopped.
- **exc_inv_symmetry compares two dies in a mismatch sample.** Read at review: exc_inv takes
  the INV-low and INV-high charges from two copies of qc_exc, whose MIM baselines draw their own
  mismatch in a sample (0.29 % at most in the crossings' samples against 0.19 % on the nominal
  runs, make crossings on 29865a7). Cause: the inverted copy was split out of exc_drive as it
  stood. Tried: one copy, INV raised in the second cycle's p2 and the third cycle's transfer
  taken as the inverted one; that deck stopped with "timestep too small" at 9.945 us, node
  vidd#branch, at tt, at p2d's fall, where the latch passes INV to the plates (signoff sim,
  2026-12-22). Not mended; listed in the pending list.

Logic
-----

- **A failed check voided the logic bench instead of failing its row.** With the decoder's
  weight one short (the planted logic fault) in a copy, ``signoff sim signoff/querycap.toml logic
  --corner tt`` gave logic_bench no value (RTL in Icarus, 2026-12-21). Cause: Icarus prints
  ``$error`` as a line that starts with ERROR, which the sign-off takes for a bench that could
  not run, and a run that gives no value catches no fault. The sequencer bench also ended in
  ``$fatal`` on any failure, an exit code that voids the run the same way. Fix: both benches
  print a failed check as ``check failed:`` and always finish, so the counts carry the verdict,
  and ``make logic-bench`` exits non-zero only when a bench does not compile, stops early or
  prints no single count. The same copy then read 76 failures against logic_bench.

- **CHOP's flip-flops took the clock tree one level deeper and broke fanout.** The first
  ``make flow`` with chopped mode (2026-12-22) reported one max-fanout violation: the clock
  root buffer drove 16 leaf buffers against the Liberty limit of 8. Cause: the held CHOP, the
  held LEN and INV took the tree from 56 to 60 sinks, TritonCTS's H-tree went to 16 regions of
  4, and at 100 um between buffers it put none on the intermediate branches. Fix:
  ``CTS_BUF_DISTANCE`` of 50 um; the root drives 4 buffers of 4 leaves each, no violation,
  0.123 ns of slack.

Layout
------

Figures here come from ``signoff run signoff/qc_int1.toml --only drc`` on the GDS of the first,
uncommitted draft of ``layout/qc_int1.py`` (2026-12-21); commit 82f7216 holds the fixes.

- **Nine Metal2 and twelve Metal4 shapes failed the minimum area (M2.d, M4.d, 0.144 um2).**
  Cause: a channel track reached by a single stub, and the Metal4 pad of a via stack down from
  a capacitor plate, were one 0.31 um via pad (0.096 um2). Fix: tracks at least 0.6 um long, and
  0.4 um pads on Metal3 to Metal5.
- **LU.a: the top of OTA1's 80 um input PMOS lay more than 20 um from a well tie.** Cause: the
  well taps were 2 um tall, at the foot of the PMOS row. Fix: each row's taps are as tall as its
  widest finger, taken from the netlist.
