Model of errors and noise
=========================

``querycap.model`` runs the two integrators cycle by cycle as difference equations, in units of
VDD Cref for the first state and VDD Cref2 for the second:

.. code-block:: text

   d[k]    = +1 if U2[k] > theta else -1
   U1[k+1] = (1 - lambda) U1[k] + (1 - eps) (x - d[k]) + n1[k]
   U2[k+1] = U2[k] + g U1[k+1] - d[k] + n2[k]

with x = (Cx - Coff + e + Rx leak) / Cref on the die's own capacitors. The offset e is the charge
each cycle that does not follow the plates' sense: the leakage into VG and OTA1's residual offset
after auto-zero. The comparator bits are decoded by ``querycap.decoder`` with g = 1, exactly as
the transistor benches are. The noise of the clocked circuit is an estimate from .noise, since
ngspice has no periodic noise analysis.

Terms
-----

=================== ==================================================== =========================================
term                model                                                source of its parameter
=================== ==================================================== =========================================
capacitance on VG   C_VG = Cx + Coff(BASE) + Cref + Cp2 + C_in           C_in: the model's own AC deck at the trip
finite gain         lambda = C_VG / (A Cint1)                            ota1_ac, lowest gain over OUT1 +-0.2 V
settling            eps = exp(-2.4 us / tau), tau = 1 / (2 pi fu)        ota1_ac, transfer loop with Cp2 = 5 pF
AZ sampling of VG   kT C_VG                                              formula
driven plates       kT (Cx + Coff + Cref)                                formula
OTA1 noise          C_VG times the .noise spectrum's series through      ota1_noise with qc_bias in the deck
                    the auto-zero, 1 - exp(-j 2 pi f T), T = 2.45 us,
                    up to pi/2 fu (below)
second integrator   2 kT Cs2 and OTA2 as 2 (2/3) kT (Cs2 + Cref2)        formula
comparator offset   theta = Vos Cint2 / (VDD Cref2)                      qc_cmp, OUT2 stepped through REF2
capacitor mismatch  g = Cs2 Cref / (Cint1 Cref2), Cref and Coff(BASE)    the cells' cap_cmim, one deck a seed
Rx leak             (VDD - trip) / Rx for 2.4 us, (0 - trip) / Rx with   trip point from ota1_ac
                    INV
leakage into VG     I_leak for 2.4 us, in e                              ota1_ac, VG held at the trip point
OTA1 offset         C_VG vos each cycle, in e                            int1_offset, nominal die
=================== ==================================================== =========================================

The OTA1 noise term carries the OTA's own thermal noise at both samples and the flicker that the
auto-zero leaves. The kT/C terms are those of the switches on VG and on the driven plates.
OTA2's noise and settling are not simulated, since the first integrator shapes both.

C_VG is the capacitance from VG to the nodes that do not follow it in p2: the element, the
selected baseline units, Cref, Cp2 (5 pF) and qc_int1's own, C_in (``ota1_cin_pF``). Cint1 is not
in it: it is the integrator's feedback. The model takes C_in from a deck of its own at each
condition (``CIN_DECK`` in ``querycap.model``). One copy of qc_int1 auto-zeroes to find the trip
point, and a second copy, in the transfer phase, has VG held at that level by a source that also
carries 1 V of AC at 100 kHz. OUT1 and oa (and through Cint1's switch its plate) and bs and bsb
(and through Cref's switch its plate) carry the same AC, so that Cint1, Cref and the wiring
beside them carry no current and are not counted twice. The source on VG then sees OTA1's input
devices, the gates of the switches on VG and VG's wiring to the rails and bias lines. On the
extraction at tt the deck reads 1.005 pF, within 0.1 % of its value at 1 kHz.

OTA1's residual offset vos is read from ``bench/int1_offset.sp`` on the nominal die (no mismatch
seed), run with the header of each condition, and enters as C_VG vos of charge each cycle, 8.5 fF
of Cx per mV at 1.2 V. That deck divides Cint1's charge by its own C_VG of about 4.2 pF (no Cp2,
no OTA input), so if vos were purely the switches' injected charge, the model's charge would be
about 2.4 times too large. Either way, vos and the leakage into VG each have a value at the
tester's conditions and one at the corner's, so the unchopped trim removes the first and leaves
the drift.

Mismatch comes from the kit itself. The corner header's MOS and MIM libraries are swapped for
their mismatch variants at fixed seeds 1 to 3. The kit's cap_cmim scales each instance by
1 + N(0, 0.01) / sqrt(W L / 1 um^2), so every group of MIM units (Cint1, Cref, Cs2, Cint2, Cref2,
the fixed baseline and each BASE bit) is rebuilt from the cells' own instances and measured by an
AC analysis. The comparator's threshold is read from OUT2 stepped through REF2 in 4 mV steps, both
driven through 100 kOhm, so REF2's own offset from OTA2's trip point is not in it. The bench runs
at most two ngspice processes at a time.

OTA1's noise as one series
--------------------------

The auto-zero samples OTA1's input noise v(t) at the end of p1 and the transfer samples it again
T = 2.45 us later, so each cycle puts C_VG (v(t) - v(t - T)) into Cint1. Over a 5 us clock
period this difference is mostly white, but its low-frequency part, the flicker that the
auto-zero leaves, correlates from cycle to cycle and from one conversion to the next. The model
therefore draws one Gaussian series for each set of conversions by an inverse FFT from the .noise spectrum (log-log
interpolation, the first decade's slope extended below 1 kHz), with both samples of every cycle
in each frequency bin through the factor 1 - exp(-j 2 pi f T). One sample a cycle carries the
band below half the clock rate (100 kHz). Conversions run back to back in the series, at their
real places: an N-cycle conversion spans N + 1 clock periods (its reset cycle and N busy cycles),
a chopped one N + 2. The series is at least 4096 cycles long, so a single short conversion also
carries flicker from below its own length's frequency.

The noise above 100 kHz, up to the noise bandwidth pi/2 fu, has no correlation left from one
cycle to the next. It enters each cycle independently, with the variance that the spectrum gives
over that band through the same CDS weight. The two parts add up to the variance that the model
used before it had the series (``cds_variance`` over the whole band), and a test checks this to
3 %. On the extraction at tt the series carries 4.3 uV rms of the 32.3 uV after the CDS, about
2 % of the variance: most of what the auto-zero leaves lies above 100 kHz, where the CDS passes
both the white noise and the flicker near OTA1's own corner.

Chopped conversions
-------------------

With CHOP = 1 an N-cycle conversion is two incremental conversions of M = N / 2 cycles, each from
its own reset cycle. The model runs the first half with x and the second with

.. code-block:: text

   x_inv = (Coff - Cx + e + Rx leak with INV) / Cref

from U1 = U2 = 0, and decodes x = (D1 - D2) / (M (M + 1)), each half's sum with the weights
M - j + 1 of an M-cycle conversion. The bits are the first half's M, then the second's; the
half-way reset cycle's decision belongs to neither. Nothing else changes: the same noise series
runs on through the half-way reset cycle, the comparator's threshold stays, and Cref keeps its
sense.

What cancels and what does not:

- e cancels: OTA1's residual offset and its drift, the leakage into VG and its drift, and the
  low-frequency part of OTA1's noise series.
- The comparator's threshold cancels too, since each half's residue U2 / (M (M + 1) / 2) hovers
  about the same threshold.
- The gain does not cancel. Finite gain scales both halves alike, and the MIM scale is the die's,
  so the chopped mode shares the unchopped trim's gain.
- The Rx leak does not cancel. CXD sits at VDD in p2 without INV and at VSS with it, so the halves
  see (VDD - trip) / Rx and -trip / Rx and the chopped value keeps their half difference,
  VDD / (2 Rx) over 2.4 us: 0.120 fF at 10 GOhm at every corner, against 0.087 to 0.147 fF
  unchopped.
- The quantisation residue is larger. With e = 0 the inverted half mirrors the first, so the two
  residues add: over x within +-0.55 at 96 cycles the largest is 0.61 fF (0.22 fF rms) against
  0.14 fF (0.055 fF rms) unchopped, on Cref = 200 fF.

``convert_states`` returns the bits and U2 after the last cycle of each half, in units of VDD
Cref2 as OUT2 - REF2 at that half's last strobe. With g = 1 the residue-free value is
decode + U2 / (N (N + 1) / 2) unchopped and (D1 + U2a - D2 - U2b) / (M (M + 1)) chopped
(``residue_free``). On the model's ideal loop both give x to 1e-9. With white noise sigma on U1
they scatter about x by sigma sqrt(sum of m^2, m = 1 .. N) / (N (N + 1) / 2), or
sigma sqrt(2 sum of m^2, m = 1 .. M) / (M (M + 1)) chopped, which a test checks to 12 % over 300
conversions.

The trim's chopped gain and offset come from chopped 96-cycle conversions of 1.90 and 2.10 pF at
the tester's conditions (``trim.fit_chopped``). ``model.trim_die`` takes them on the model's own
conversions. A first version took the offset from 1.90 pF alone with the unchopped gain shared;
on the transistors that left 0.25 fF at the 2.08 pF chopped test point at tt on residue-free
values, where the gain alone can be at fault, so the chopped mode has a gain of its own.

Trim and resolution
-------------------

Each die is trimmed by ``querycap.trim`` on the model's own conversions at the tester's
conditions (1.2 V, 27 C), with OTA1's parameters simulated there. The trimmed die then converts
21 values of Cx from 1.90 to 2.10 pF, 16 times each with fixed noise seeds, at the corner's
conditions, in both modes. Resolution is the rms of these conversions about their best straight
line against Cx, so the trim's own error of gain and offset (accuracy) is left out, while noise,
quantisation residue and any bend stay in. The worst of the three dies is reported, in each mode.
Each source's share is the rise in variance when it alone is switched on, over the ideal loop's.

The same conversions, decoded with each die's 96-cycle coefficients of the mode, give the trim's
accuracy at every length. ``trim_err_N_fF`` and ``trim_err_chop_N_fF`` are the largest error of
the mean of the 16 conversions at one Cx over the 21 elements, worst of the three dies. They hold
the trim's own noise and residue and, away from the tester's conditions, the drift of OTA1's gain,
leakage and offset. ``trim_chop_residue_fF`` is the larger quantisation residue of the two chopped trim
conversions, the largest of the three dies. ``offset_drift_fF`` is what the
unchopped trim leaves of e at 2.00 pF on the worst die, and what chopping removes
(``vg_leak_drift_fF`` and ``vos_drift_fF`` are its two parts).

Allan deviation and the flicker corner
--------------------------------------

The bench converts 2.031 pF 4096 times back to back on the worst die at 1024 cycles, in each mode,
with OTA1's noise as one series over the whole record (about 21 s of the circuit's time). It
prints the overlapping Allan deviation of the decoded Cx at 1, 2, 4, ... 256 conversions
(``adev_1024_tauN_aF`` and ``adev_chop_1024_tauN_aF``). 256 is a sixteenth of the record, where
the estimate of a white record scatters by 15 % (one sigma) and passes sqrt(2) times its true
value in 0.25 % of records.

A record of white density h0 and flicker h1 / f has sigma^2 = h0 / (2 tau) + 2 ln2 h1. We take
the output's corner as the shortest tau at which the deviation has risen to sqrt(2) times the
white line through tau = 1, where the two terms are nearly equal (that line holds a little of
the flicker too), at a frequency 1 / (4 ln2 tau T_conv).
Where the deviation falls as 1/sqrt(tau) up to the longest tau, ``corner_found`` is 0 and
``corner_Hz`` is the bound: the corner lies below it.

The record can only show so much. One output a conversion has no spectrum above half the
conversion rate, about 98 Hz at 1024 cycles. In that band the auto-zero has already taken OTA1's
flicker down by (2 pi f T)^2, about -50 dB at 195 Hz, and what it leaves rises with frequency as
f (K / f times f^2). The corner of the decoded output is therefore not set by OTA1's flicker in
either mode. The model's own tests show what the record would show otherwise. OTA1's flicker
at the transfer instants alone, without the auto-zero's difference, gives the flat Allan
deviation sqrt(2 ln2 K) of a 1/f record, and a slow drift of e moves the unchopped output fully
while the chopped one does not move.

Results
-------

Figures from the model bench in the clean-clone CI run on commit 58f0d7b (``bash .ci/run`` with
an empty HOME, 2026-12-22, 16:00 to 17:04 UTC, qc_int1 extracted, the other cells schematic). Every
figure is the model's, with its parameters from that run's block simulations. C_VG is given at
Cx = 2.00 pF on the worst die's BASE.

================================ ========== ========== ==========
figure                           tt         ss_cold    ff_hot
================================ ========== ========== ==========
resolution, 96 cycles            66.7 aF    63.1 aF    61.5 aF
resolution, 256 cycles           26.1 aF    22.8 aF    25.7 aF
resolution, 512 cycles           18 aF      15.9 aF    18.5 aF
resolution, 1024 cycles          13 aF      11.5 aF    13.6 aF
resolution chopped, 96 cycles    129 aF     164 aF     125 aF
resolution chopped, 256 cycles   29.9 aF    28.8 aF    31.7 aF
resolution chopped, 512 cycles   17.4 aF    16.5 aF    18.5 aF
resolution chopped, 1024 cycles  12.4 aF    11.1 aF    13.1 aF
ENOB (200 fF range)              13.91      14.08      13.84
trim error, 96 cycles            0.103 fF   0.191 fF   0.603 fF
trim error, 256 cycles           0.112 fF   0.173 fF   0.576 fF
trim error, 512 cycles           0.113 fF   0.175 fF   0.573 fF
trim error, 1024 cycles          0.111 fF   0.172 fF   0.568 fF
trim error chopped, 96 cycles    0.411 fF   0.526 fF   0.705 fF
trim error chopped, 256 cycles   0.219 fF   0.260 fF   0.606 fF
trim error chopped, 512 cycles   0.237 fF   0.255 fF   0.607 fF
trim error chopped, 1024 cycles  0.231 fF   0.254 fF   0.589 fF
chopped trim point's residue     0.209 fF   0.259 fF   0.481 fF
offset drift left by the trim    0          +0.024 fF  +0.114 fF
  of it, leakage into VG         0          -0.026 fF  +0.185 fF
  of it, OTA1 offset             0          +0.050 fF  -0.071 fF
vos at the corner                0.101 mV   0.056 mV   0.237 mV
vos at the tester's conditions   0.101 mV   0.056 mV   0.223 mV
vos as Cx at the corner          0.86 fF    0.52 fF    1.83 fF
leakage into VG, corner          0.14 nA    0.04 nA    0.49 nA
leakage into VG, tester          0.14 nA    0.06 nA    0.35 nA
trim offset                      2.00082 pF 1.99745 pF 2.00432 pF
chopped offset                   2.00179 pF 1.99794 pF 2.00694 pF
OTA1 noise share                 63.9 %     55.9 %     61.4 %
AZ sampling share                25.3 %     30.3 %     23.4 %
driven plates share              10.6 %     12.5 %     9.7 %
finite gain share                0.1 %      1.0 %      5.3 %
OTA1 input capacitance           1.005 pF   0.939 pF   1.000 pF
C_VG                             10.21 pF   10.16 pF   10.19 pF
OTA1 gain, corner                64.3 dB    59.7 dB    51.6 dB
OTA1 gain, tester                64.3 dB    62.1 dB    58.0 dB
tau                              72 ns      94 ns      78 ns
OTA1 white input noise           10.8 nV    10.2 nV    12.7 nV
OTA1 flicker corner              89 kHz     32 kHz     79 kHz
OTA1 noise after CDS             32.3 uV    24.5 uV    37.1 uV
  of it, series below 100 kHz    4.3 uV     3.3 uV     5.1 uV
largest comparator offset        11.7 mV    12.0 mV    8.0 mV
CPU, core-minutes                1.31       2.54       2.03
================================ ========== ========== ==========

The 1024-cycle figure meets the specification's 20 aF at every corner in both modes and misses
the 10 aF stretch row. The 96-cycle figures differ from the earlier runs (62.3 / 66.0 / 59.0 aF at
592a136) by the noise seeds alone: at tt on the worst die, twenty seeds give 62 to 68 aF with the
series and 62 to 69 aF with white noise. Chopped, the 96-cycle figure roughly doubles, since the halves'
residues add. From 512 cycles on, the two modes lie within 5 % of each other.

Allan deviation of 2.031 pF over 4096 consecutive 1024-cycle conversions (aF):

=========== ======= ======= ======= ======= ======= ======= ======= ======= =======
tau         1       2       4       8       16      32      64      128     256
=========== ======= ======= ======= ======= ======= ======= ======= ======= =======
tt          12.49   8.70    6.08    4.37    3.00    2.17    1.61    1.11    0.80
tt chopped  12.49   8.86    6.14    4.43    3.23    2.27    1.51    1.01    0.68
ss_cold     11.12   7.73    5.40    3.88    2.67    1.93    1.43    0.99    0.72
  chopped   11.07   7.80    5.49    3.97    2.88    2.01    1.32    0.90    0.66
ff_hot      12.82   8.91    6.23    4.48    3.08    2.23    1.66    1.15    0.83
  chopped   12.74   9.00    6.27    4.50    3.25    2.30    1.53    1.02    0.74
=========== ======= ======= ======= ======= ======= ======= ======= ======= =======

Both modes fall as 1/sqrt(tau) at every corner (the white line at 256 is 0.78, 0.70 and 0.80 aF)
and show no corner within the record. The decoded output's flicker corner therefore lies below
0.27 Hz in both modes, against a conversion rate of 195 Hz, while OTA1's own lies at 32 to 89 kHz.
At these lengths chopping changes nothing in the noise, because the auto-zero leaves nothing at
low frequency for it to remove.

Chopping's worth is then in accuracy, and at these corners it is small. The offset drift that the
unchopped trim leaves, and chopping removes, is at most 0.11 fF (ff_hot). The ff die's leakage at
the tester's conditions is already 0.35 nA, so its drift to 0.49 nA at 105 C and 1.32 V is
0.18 fF, not the 0.64 fF that a leakage of 0.14 nA at the tester would give. The 0.6 fF at
ff_hot is OTA1's gain drift, 58.0 dB at the tester against 51.6 dB at the corner: lambda moves
from 0.48 % to 1.0 %, a gain error of 0.5 % that tilts the error from about +0.5 fF at 1.90 pF to
about -0.5 fF at 2.10 pF. Chopping cannot remove it, since the two modes share the gain. The
chopped errors are larger than the unchopped at every corner because the chopped offset carries
the residue of its one 96-cycle conversion, 0.21 to 0.48 fF here. A check apart from the bench
(the model's functions on commit e0b89ca, 2026-12-22, with block parameters simulated at the three
corners by ``block_parameters``) took the chopped offset once from that conversion's residue-free
value and once from a 1024-cycle chopped conversion: the chopped errors at 1024 cycles then lay
within about 0.1 fF of the unchopped at every corner and die, and the 96-cycle point as the trim
takes it shifted them by up to about 0.5 fF. The same check put the ff_hot tilt on the gain: with
the finite gain switched off, the unchopped errors at ff_hot fell to within 0.21 fF and the chopped
ones, with the residue-free point, to within 0.19 fF.

The CPU figures are the bench's own count (``cpu_core_min``) in that CI run, on an 8-core
machine that ran the sign-off's other benches beside it (load average about 25). The bench alone
at commit d22f88b counted 1.71 / 2.57 / 2.21 core-minutes. The chopped grid, the Allan records and the series add about
4 s of one core. The int1_offset runs (two transients each, 12 s of one core at tt and 17 s at
ss_cold) add one run at tt and two at the other corners.

Planted fault
-------------

``tests/faults/ota1_triode_gate_on_vp.patch`` ties the gate of OTA1's P-side triode device to
its drain. The model bench on a patched copy read 99.2 aF at tt (gain 19.8 dB, lambda 33 %, on
commit c9a7b7a), and 98.3 aF at ss_cold (9.1 dB) and 89.7 aF at ff_hot (21.1 dB) on commit
a1b5cdf, so the resolution row fails at every corner. With chopped mode the bench's Allan
record at ss_cold, where the gain is 9.0 dB, decoded the same code in all 4096 conversions; the
bench stopped on that record until a constant record was let state no corner
(``adev_1024_constant = 1``), and then read 105.75 aF at ss_cold on a patched copy of 8274260
(2026-12-22, Design failures, Chopped mode). On such a die the 96-cycle figure reads 0 aF: every
conversion of the grid decodes one code, so nothing scatters about the best line, while the
trim error at 96 cycles reads 228 fF. Slips that only raise the OTA's noise density do not move
the figure (Design failures, Benches and netlists).
