Model of errors and noise
=========================

``querycap.model`` runs the two integrators cycle by cycle as difference equations, in units of
VDD Cref for the first state and VDD Cref2 for the second:

.. code-block:: text

   d[k]    = +1 if U2[k] > theta else -1
   U1[k+1] = (1 - lambda) U1[k] + (1 - eps) (x - d[k]) + n1[k]
   U2[k+1] = U2[k] + g U1[k+1] - d[k] + n2[k]

with x = (Cx + Rx and VG leakage as capacitance - Coff) / Cref on the die's own capacitors. The
comparator bits are decoded by ``querycap.decoder`` with g = 1, exactly as the transistor benches
are. The noise of the clocked circuit is an estimate from .noise, since ngspice has no periodic
noise analysis.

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
OTA1 noise          C_VG^2 times the .noise spectrum weighted by         ota1_noise with qc_bias in the deck
                    abs(2 sin(pi f T))^2, T = 2.45 us, up to pi/2 fu
second integrator   2 kT Cs2 and OTA2 as 2 (2/3) kT (Cs2 + Cref2)        formula
comparator offset   theta = Vos Cint2 / (VDD Cref2)                      qc_cmp, OUT2 stepped through REF2
capacitor mismatch  g = Cs2 Cref / (Cint1 Cref2), Cref and Coff(BASE)    the cells' cap_cmim, one deck a seed
Rx leak             (VDD - trip) / Rx for 2.4 us                         trip point from ota1_ac
leakage into VG     I_leak for 2.4 us                                    ota1_ac, VG held at the trip point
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
extraction at tt the deck reads 1.005 pF, within 0.1 % of its value at 1 kHz. About 0.1 pF of
that is extracted wiring, most of it to VSS, VDD and the cascode bias lines. The schematic reads
1.014 pF, since the kit's pre-layout devices carry larger overlaps in place of the wiring. The
plan's budget took 0.5 pF, which the model used until this deck replaced it.

Mismatch comes from the kit itself. The corner header's MOS and MIM libraries are swapped for
their mismatch variants at fixed seeds 1 to 3. The kit's cap_cmim scales each instance by
1 + N(0, 0.01) / sqrt(W L / 1 um^2), so every group of MIM units (Cint1, Cref, Cs2, Cint2, Cref2,
the fixed baseline and each BASE bit) is rebuilt from the cells' own instances and measured by an
AC analysis. The comparator's threshold is read from OUT2 stepped through REF2 in 4 mV steps, both
driven through 100 kOhm, so REF2's own offset from OTA2's trip point is not in it.

Trim and resolution
-------------------

Each die is trimmed by ``querycap.trim`` on the model's own conversions at the tester's
conditions (1.2 V, 27 C), with OTA1's parameters simulated there. The trimmed die then converts
21 values of Cx from 1.90 to 2.10 pF, 16 times each with fixed noise seeds, at the corner's
conditions. Resolution is the rms of these conversions about their best straight line against
Cx, so the trim's own error of gain and offset (accuracy) is left out, while noise, quantisation
residue and any bend stay in. The worst of the three dies is reported. Each source's share is the
rise in variance when it alone is switched on, over the ideal loop's.

The same conversions, decoded with each die's 96-cycle coefficients, give the trim's accuracy
at every length, at no extra cost. ``trim_err_N_fF`` is the largest error of the mean of the 16
conversions at one Cx over the 21 elements, worst of the three dies. It holds the trim's own
noise (each coefficient comes from two single 96-cycle conversions) and, away from the tester's
conditions, the drift of OTA1's gain and leakage. So the claim that the 96-cycle coefficients
serve every length is read as the figure at 256, 512 and 1024 cycles against the 96-cycle one
at the same corner.

Results
-------

Figures from the model bench at commit 592a136 (``signoff sim signoff/querycap.toml model
--corner tt``, then ``--corner ss_cold`` and ``--corner ff_hot``, one corner a run, 2026-12-21,
qc_int1 extracted, the other cells schematic). Every figure is the model's, with its parameters
from those block simulations. C_VG is given at Cx = 2.00 pF on the worst die's BASE.

========================= ======== ======== ========
figure                    tt       ss_cold  ff_hot
========================= ======== ======== ========
resolution, 96 cycles     62.3 aF  66.0 aF  59.0 aF
resolution, 256 cycles    25.6 aF  23.0 aF  26.0 aF
resolution, 512 cycles    18.0 aF  16.2 aF  18.7 aF
resolution, 1024 cycles   13.0 aF  11.6 aF  13.7 aF
ENOB (200 fF range)       13.91    14.07    13.83
trim error, 96 cycles     0.109 fF 0.168 fF 0.691 fF
trim error, 256 cycles    0.147 fF 0.130 fF 0.685 fF
trim error, 512 cycles    0.157 fF 0.129 fF 0.679 fF
trim error, 1024 cycles   0.156 fF 0.127 fF 0.688 fF
OTA1 noise share          64.4 %   57.0 %   62.3 %
AZ sampling share         24.9 %   29.8 %   23.2 %
driven plates share       10.4 %   12.3 %   9.6 %
finite gain share         0.3 %    0.7 %    4.7 %
OTA1 input capacitance    1.005 pF 0.939 pF 1.000 pF
C_VG                      10.21 pF 10.16 pF 10.19 pF
OTA1 gain                 64.3 dB  59.7 dB  51.6 dB
lambda                    0.21 %   0.32 %   1.00 %
tau                       72 ns    94 ns    78 ns
OTA1 white input noise    10.8 nV  10.2 nV  12.7 nV
OTA1 noise after CDS      32.3 uV  24.5 uV  37.1 uV
leakage into VG           0.14 nA  0.04 nA  0.49 nA
largest comparator offset 11.7 mV  12.0 mV  8.0 mV
g, highest of three seeds 1.012    1.014    1.010
CPU, core-minutes         0.80     1.70     1.12
========================= ======== ======== ========

The 1024-cycle figure meets the specification's 20 aF at every corner and misses the 10 aF
stretch row. The variance is the OTA's and the switches' sampled noise. The comparator's
offset, the mismatch, Rx and the leakage into VG each take a share below 0.1 %, since the trim
or the second-order loop removes what they do. ss_cold costs more, because OTA1 is simulated
there and again at the tester's conditions.

With C_in at the plan's 0.5 pF (commit a1b5cdf, the same bench) the resolution at 1024 cycles
read 12.5 / 11.2 / 13.2 aF and lambda 0.20 / 0.30 / 0.95 % at tt / ss_cold / ff_hot. The
measured C_in, twice that, adds about 5 % to C_VG. The OTA noise term goes as C_VG squared and
the AZ sampling as C_VG, so the resolution rises by 4 % and lambda by 5 %.

At each corner the trim error at 256, 512 and 1024 cycles lies within 0.05 fF of the 96-cycle
figure, so the 96-cycle coefficients serve every length. At ff_hot all four lengths read about
0.69 fF, the drift from the tester's conditions that a trim at 27 C cannot take out. OTA1's
gain falls from 58.0 dB at 1.2 V and 27 C to 51.6 dB, which tilts the mean error of the worst
die (seed 3) from +0.69 fF at 1.90 pF to -0.42 fF at 2.10 pF. The leakage into VG also rises,
from 0.35 to 0.49 nA. Two checks ran apart from the bench, on the same commit and with its functions.
The figures of the tilt come from the model's block simulations at both conditions on the ff_hot
header. At tt with C_in at 0.5 pF, seed 1 alone gives 0.071, 0.081 and 0.080 fF at 256, 512 and
1024 cycles.

The CPU figures are the bench's own count (``cpu_core_min``) on an 8-core machine shared with
other work. On the same machine the bench at commit 49e5444, before C_in was measured, counted
0.72 to 0.76 / 1.51 / 1.08 core-minutes. The new deck takes 0.7 s of one core at each condition,
and the trim error reuses the resolution's conversions. The difference lies within the spread
of the machine's load (0.74 and 0.80 in two runs at tt). Most of the bench is ota1_ac, about
30 s of one core at each condition.

Planted fault
-------------

``tests/faults/ota1_triode_gate_on_vp.patch`` ties the gate of OTA1's P-side triode device to
its drain. The model bench on a patched copy read 99.2 aF at tt (gain 19.8 dB, lambda 33 %, on
commit c9a7b7a), and 98.3 aF at ss_cold (9.1 dB) and 89.7 aF at ff_hot (21.1 dB) on commit
a1b5cdf, so the resolution row fails at every corner. Slips that only raise the OTA's noise
density do not move the figure (Design failures, Benches and netlists).
