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
auto-zero leaves. The kT/C terms are those of the switches on VG and on the driven plates. The
OTA1 input capacitance is taken as 0.5 pF, and OTA2's noise and settling are not simulated, since
the first integrator shapes both.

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

Results
-------

Figures from the model bench at commit a1b5cdf (``signoff sim signoff/querycap.toml model``,
2026-12-21, qc_int1 extracted, the other cells schematic): tt and ss_cold in one run, ff_hot in
another. Every figure is the model's, with its parameters from those block simulations.

========================= ======= ======= =======
figure                    tt      ss_cold ff_hot
========================= ======= ======= =======
resolution, 96 cycles     59.9 aF 64.7 aF 58.8 aF
resolution, 256 cycles    25.0 aF 22.4 aF 25.2 aF
resolution, 512 cycles    17.2 aF 15.6 aF 17.8 aF
resolution, 1024 cycles   12.5 aF 11.2 aF 13.2 aF
ENOB (200 fF range)       13.97   14.12   13.88
OTA1 noise share          62.9 %  55.2 %  60.6 %
AZ sampling share         25.5 %  30.6 %  23.9 %
driven plates share       11.2 %  13.1 %  10.3 %
finite gain share         0.3 %   0.8 %   5.1 %
OTA1 gain                 64.3 dB 59.7 dB 51.6 dB
lambda                    0.20 %  0.30 %  0.95 %
tau                       72 ns   94 ns   78 ns
OTA1 white input noise    10.8 nV 10.2 nV 12.7 nV
OTA1 noise after CDS      32.3 uV 24.5 uV 37.1 uV
leakage into VG           0.14 nA 0.04 nA 0.49 nA
largest comparator offset 11.7 mV 12.0 mV 8.0 mV
g, highest of three seeds 1.012   1.014   1.010
CPU, core-minutes         2.1     4.2     2.3
========================= ======= ======= =======

The 1024-cycle figure meets the specification's 20 aF at every corner and misses the 10 aF
stretch row. The variance is the OTA's and the switches' sampled noise. The comparator's
offset, the mismatch, Rx and the leakage into VG each take a share below 0.1 %, since the trim
or the second-order loop removes what they do. ss_cold costs more, because OTA1 is simulated
there and again at the tester's conditions.

Planted fault
-------------

``tests/faults/ota1_triode_gate_on_vp.patch`` ties the gate of OTA1's P-side triode device to
its drain. The model bench on a patched copy read 99.2 aF at tt (gain 19.8 dB, lambda 33 %, on
commit c9a7b7a), and 98.3 aF at ss_cold (9.1 dB) and 89.7 aF at ff_hot (21.1 dB) on commit
a1b5cdf, so the resolution row fails at every corner. Slips that only raise the OTA's noise
density do not move the figure (Design failures, Benches and netlists).
