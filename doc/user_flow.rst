The user's flow: trim once, then measure
========================================

``make trim`` trims one die at the tester's conditions and writes its coefficients, and ``make
measure`` converts one element with them. Both run the sign-off's own transistor conversions at
tt (qc_int1 extracted, the other cells schematics with estimated wire loads) as command benches
of ``user/querycap.toml`` through ``signoff sim``, print a line as each conversion starts and
ends (make follows the bench's log under ``build/user/`` as it grows), and end with signoff
sim's line of figures.

Trim
----

The tester trims each die at 1.2 V and 27 C with two known capacitances, 1.90 and 2.10 pF, on
the element's pins (``querycap.trim``):

#. Convert each of them for 32 cycles at BASE = 30 (the first 32 bits of the 96-cycle sequence,
   LEN = 0).
#. From the probes that stay within the loop's range, estimate the die's MIM scale and take the
   code nearest to centring 2.00 pF (``trim.choose_base``).
#. At that code, convert both capacitances for 96 cycles and fit gain and offset so that
   Cx = offset + gain x (``trim.fit``). The result does not depend on the order of the two points.
#. At the same code, convert both capacitances chopped (CHOP = 1) for 96 cycles and fit the
   chopped mode's own gain and offset (``trim.fit_chopped``), again in either order.
#. Store BASE and both pairs of coefficients for the die.

The chopped mode takes a gain of its own because the shared gain left 0.25 fF at the 2.08 pF
chopped test point at tt, on residue-free values, against 0.02 fF unchopped (convert at tt on the
circuits of 87491d4, 2026-12-22, qc_int1 extracted, the other cells schematic): the chopped and
unchopped slopes differ by about 0.13 %. The same coefficients serve every length, because the
decoder has no term in 1/N (the datasheet's table of the 96-cycle trim at each length, model).

Commands
--------

::

    make trim
    make measure CX=2.031
    make measure CX=2.031 CHOP=1

``make trim`` runs the probes side by side, then the four 96-cycle conversions side by side. It
writes BASE, gain, offset, the chopped gain and the chopped offset to
``build/trim/coefficients.json`` (``COEFFS=FILE`` names another), with the die (process,
passives, seed) and the SHA-256 of each netlist that it ran: the sign-off's netlist of the six
leaf cells, qc_int1 extracted, without its comment lines (``grep -v '^\*' FILE | sha256sum``),
``spice/querycap.spice``, ``spice/qc_logic.spice``, the kit's standard cells and the compiled
logic with Icarus's memory addresses renumbered, so that a rebuild of the same RTL keeps its
identity.

``make measure CX=2.031`` converts that element at tt with the file's BASE and decodes it at its
own length with the file's gain and offset; ``CHOP=1`` converts it chopped and decodes it with the
chopped ones. CP1 and CP2 (pF, default 5), RX (GOhm, default 10), LEN (96, 256, 512 or 1024
cycles, default 96), CHOP (0 or 1, default 0) and COEFFS may be given. It prints the decoded Cx
(``cx_pF``), its error against CX (``err_fF``), x and its residue-free value (``x_free``), the
BASE, the supply current over the conversion (``idd_uA``) and the CPU time of its ngspice run
(``cpu_core_min``), with the RTL decoder's word (``dout``) against the Python decoder's
(``dout_diff``).

Before any simulation, either command stops with an error on a missing, truncated or garbled
coefficient file, one made on other netlists or another die, a length other than those four, a
CHOP other than 0 or 1, an element outside 1.9 to 2.1 pF, Cp above 5 pF or Rx below 10 GOhm, and
``CHOP=1`` on a file without the chopped coefficients (``tests/test_user.py``).

Last run
--------

In a clean clone of the commit that mended the model bench (the circuits of 80a2e23) with an empty
HOME, 2026-12-22, 09:35 to
10:05, on 8 cores beside nothing of weight: ``make trim`` took 17.0 minutes and 58.3 core-minutes
(BASE 30, MIM scale 1.0008, gain 0.21808 pF, offset 2.0015 pF, chopped trim points at
x = -0.46599 and 0.45238, ``dout_diff`` 0, no rerun); then ``make measure CX=2.031 CHOP=1`` took
12.6 minutes and 12.6 core-minutes and read 2.03093 pF, an error of -0.07 fF, with x = 0.1352
(residue-free 0.13644), 13.13 uA and ``dout_diff`` 0 (transistors, qc_int1 extracted, the other
cells schematic).
