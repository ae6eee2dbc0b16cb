querycap datasheet
==================

querycap is a capacitance-to-digital macro on IHP SG13G2 for humidity and pressure sensor
elements of 1.9 to 2.1 pF. It is a second-order incremental delta-sigma charge balancer that
runs from 1.08 to 1.32 V at -40 to 105 C with a 200 kHz clock and a 1 uA bias current. Its
first integrator is a cascoded, current-starved, class-AB inverter OTA whose auto-zeroed
virtual ground cancels its offset and flicker noise. A conversion takes 96, 256, 512 or 1024
clock cycles and ends with a 21-bit word. A production trim at the tester chooses the die's
baseline code and writes its gain and offset.

Every figure below names the run that made it and says whether it comes from the model, from
the schematics (with estimated wire loads for the top level, which is not drawn) or from the
extraction of the drawn first integrator (qc_int1), which every transistor bench simulates.

Pins
----

=============  =========  ==================================================================
Pin            Direction  Function
=============  =========  ==================================================================
VDD, VSS       supply     1.08 to 1.32 V
IBIAS          input      1 uA bias current into the macro
CLK            input      200 kHz clock, 50 % duty cycle
RSTN           input      asynchronous reset of the logic, active low
START          input      starts a conversion, sampled on CLK's rising edge while idle
LEN1, LEN0     input      conversion length: 0 = 96, 1 = 256, 2 = 512, 3 = 1024 cycles
CHOP           input      1 converts chopped (two halves, the second inverted), sampled with START
BASE5..BASE0   input      baseline code: Coff = 1.40 pF + BASE x 20 fF, from the trim
CXD            output     driven plate of the element (Cp1 up to 5 pF)
CXS            input      sensed plate of the element, the first integrator's virtual ground
                          (Cp2 up to 5 pF)
BS             output     comparator bit of each cycle
BUSY           output     high during the N cycles of a conversion (N + 1 chopped, with the
                          half-way reset)
DONE           output     high from the end of a conversion until the next start is taken
DOUT20..DOUT0  output     the conversion's word D, two's complement
DVALID         output     DOUT holds a finished conversion
=============  =========  ==================================================================

Operation
---------

Each clock cycle begins on CLK's rising edge with p1, the auto-zero phase, and ends with p2, the
transfer phase. In p1 the first integrator's OTA sits at its own trip point with VG tied to its
output, and the driven plates return to their rest levels. In p2 the element's plate rises, the
selected baseline units fall and the reference capacitor's plate moves by -VDD (2 bs - 1), so the
integrating capacitor receives VDD (Cx - Coff - d Cref). The second integrator samples the first
one's output through Cs2. The comparator is strobed 16.3 / 25.6 / 12.5 ns after CLK's rise
at tt / ss_cold / ff_hot, while p2 is still high and OTA2 holds OUT2, and p2 falls 23.1 / 34.9 /
18.5 ns later (``clkgen_timing`` in the CI run named under Characteristics, schematic). The new bit reaches the
reference plates only after p2d has fallen, so it is applied from the next p1.

A conversion starts on the first rising edge of CLK with START high while the macro is idle.
That edge begins one reset cycle, in which both integrating capacitors are shorted. BUSY then
stays high for N cycles. On the edge that ends the last one, BUSY falls, DONE rises, and DOUT
and DVALID take the new word. DVALID falls when the next conversion's reset cycle ends; DOUT
holds its value until the next conversion ends. LEN and CHOP are sampled with START only.

With d = 2 bs - 1 and d_0 the decision of the reset cycle, the word is

    D = sum over j = 0 .. N-1 of (N - j + 1) d_j,    x = D / (N (N + 1) / 2),

and the element is Cx = offset + gain x, with the trim's coefficients. At N = 1024 |D| is at most
525,824, inside 21 bits.

Chopped mode
------------

With CHOP high a conversion of N cycles is two incremental conversions of M = N / 2 cycles, each
from its own reset cycle, so it takes N + 2 cycles. Through the second half INV is high inside
the macro, and the excitation drives the element's plate and the charged baseline units with the
opposite sense on the same phases (CXD falls in p2 where it otherwise rises), while the reference
capacitor keeps its sense. The first half balances x + e and the second -x + e, where e is every
charge that does not follow the plates: OTA1's residual offset, the leakage into VG, the switches'
charge injection on VG and the low-frequency noise that the auto-zero leaves. INV rises on the
edge that starts the half-way reset cycle and reaches the plates through a latch that is open
only while p2d is low, so the plates take the new sense inside the reset cycle. BUSY stays high
through that cycle. The word is

    DOUT = D1 - D2,    x = (D1 - D2) / (M (M + 1)),

with D1 and D2 each half's sum with the weights above over M cycles, and Cx = chopped offset +
chopped gain x. e cancels; the MIM scale of the die and the quantisation residue do not, and the
residue of a chopped 96-cycle conversion is larger than an unchopped one's, since the two halves'
residues add (up to about 0.6 fF against 0.14 fF, model).

After VDD and IBIAS come up, the bias and both auto-zero levels settle within 4.98 us
(``startup`` in the same CI run, schematic with qc_int1 extracted, read to one clock cycle),
since OTA1's gate filter is bypassed while the macro is idle. START should follow no earlier
than 10 us after VDD and IBIAS come up.

Trim
----

The tester trims each die at 1.2 V and 27 C with two known capacitances, 1.90 and 2.10 pF, on
the element's pins:

#. Convert each of them for 32 cycles at BASE = 30 and decode x from the first 32 bits of the
   96-cycle sequence (LEN = 0).
#. From the probes that stay within the loop's range, estimate the die's MIM scale and take the
   code nearest to centring 2.00 pF (``querycap.trim.choose_base``).
#. At that code, convert both capacitances for 96 cycles and fit gain and offset so that
   Cx = offset + gain x (``querycap.trim.fit``). The result does not depend on the order of the
   two points.
#. At that code, convert both capacitances chopped for 96 cycles and fit the chopped gain and
   offset the same way (``querycap.trim.fit_chopped``).
#. Store BASE and both pairs of coefficients for the die.

The chopped mode has a gain of its own because its slope differs from the unchopped one by about
0.13 % (0.25 fF at 2.08 pF with the unchopped gain, residue-free values, tt; the user's flow
note has the run).

The same coefficients serve every length, because the decoder's definition has no term in 1/N.
The model checks this at each corner. It decodes the conversions behind its resolution figure
with each die's 96-cycle coefficients, at 96, 256, 512 and 1024 cycles. The largest mean error
over 1.90 to 2.10 pF at each length is in the table "Accuracy of the 96-cycle trim at each
conversion length" under Characteristics, from the run named there.

Characteristics
---------------

The table below is generated from the sign-off run that it names. A row marked n/a is judged at
fewer corners (the supply current and the model's agreement at tt, the logic at one corner).
The notes under the table say where each figure comes from.

.. include:: datasheet_tables.rst

- Resolution, ENOB, energy per step and the trim's accuracy at each length come from the
  model (``querycap.model``), whose parameters come from block simulations at the same corner
  (OTA1's gain, bandwidth, input capacitance and input noise spectrum by .noise, the
  comparator's threshold and the capacitors at three mismatch seeds). ngspice has no periodic noise analysis, so the noise of the clocked circuit is an
  estimate from .noise. The resolution is the worst of the three seeds.
- OTA1's gain, noise, settling, offset and margins come from the extraction of qc_int1.
- The whole-modulator rows, the supply current, the strobe's lead, the clock generator's
  excursion beyond the rails, OTA2's margin and start-up come from the schematics with qc_int1's
  extraction.
- The logic rows come from the RTL in Icarus, and the flow rows from OpenROAD's stock flow on
  the sequencer and decoder (slow and fast Liberty, 5 % derate).

Flicker corner. OTA1's own flicker corner, from its .noise spectrum, lies at 32 to 89 kHz over
the three corners. The auto-zero samples that noise 2.45 us before each transfer, and the
difference takes its low-frequency part down by (2 pi f T)^2, about -50 dB at 195 Hz. The
decoded output's corner is read from the Allan deviation of 4096 consecutive 1024-cycle
conversions of one element: in both modes it still falls as 1/sqrt(tau) at 256 conversions, so
the output's corner lies below 0.27 Hz, against a conversion rate of 195 Hz (the table "Flicker
corners" above; model). At these lengths chopping therefore removes no noise that the auto-zero
has left; its worth is the offset drift that it cancels (Model of errors and noise, Results).

Supply current by block. Of the 13.1 uA at tt (the table "Supply current by block", one
96-cycle conversion with each block's supply behind a source of its own; transistors), OTA1
with its bias draws 9.0 uA, 69 %. The excitation draws 2.2 uA, of which charging the 5 pF of
parasitic on the driven plate takes about 1.2 uA (5 pF x 1.2 V x 200 kHz), OTA2 1.5 uA, and
the clock generator, the comparator and the logic's output buffers together under 0.5 uA. The
current can therefore fall by little unless OTA1's does: everything else comes to 4.1 uA, and
the plate's 1.2 uA of it is set by the element's parasitic, not by the macro.

Energy per conversion is VDD times the supply current over the 2.00 pF test point times
(N + 1) clock periods, the reset cycle included. ENOB is log2 of the 200 fF range over the rms
resolution, and energy per step is the energy divided by 2^ENOB.

Plots
-----

.. figure:: resolution.png

   Resolution against conversion length at each corner, Cp1 = Cp2 = 5 pF (model, the model bench of
   the run that the table above names).

.. figure:: allan.png

   Allan deviation of consecutive 1024-cycle conversions of one element on the worst die, against
   the averaging time, unchopped and chopped, at each corner (model, the same run).

.. figure:: trim_error.png

   Error after the die's trim across 1.90 to 2.10 pF over 96 cycles: the model at tt over the
   whole range, and the transistors' three test points and the chopped 2.08 pF point at each
   corner (convert in the run that the table above names; the model's curve from its block
   simulations at tt on the same commit).

.. figure:: qc_int1_layout.png

   Layout of the first integrator, qc_int1: 155.6 x 291.4 um, zero DRC errors and an LVS match
   (``signoff run signoff/qc_int1.toml`` in the same CI run).

Limitations
-----------

- At ss, 1.08 V and 105 C, a crossing outside the three sign-off corners, OTA1's lowest gain over
  OUT1 +-0.2 V is 37.1 dB against the specification's 42 dB (extracted; Crossings).
- Only qc_int1 is drawn. The other cells are schematics, with estimated wire loads for the top
  level.
