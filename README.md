# querycap

querycap is a capacitance-to-digital macro on IHP SG13G2 for industrial humidity and pressure
sensors. It reads a 1.9 to 2.1 pF capacitive element, with up to 5 pF of parasitic on each plate,
from a 1.08 to 1.32 V supply at -40 to 105 C, with a 200 kHz clock and a 1 uA bench bias. The
converter is a second-order incremental delta-sigma charge balancer. Its first integrator is a
cascoded, current-starved, class-AB inverter OTA whose auto-zeroed virtual ground cancels its
offset and flicker noise. A production trim at the tester chooses the baseline code of the die and
writes its offset and gain.

The whole modulator converts at typical as transistors (schematics with estimated wire loads), with
the sequencer's RTL running inside ngspice. Corners, mismatch, the layout of the first integrator,
the model, the decoder RTL and its flow follow.

## Block diagram

```
 CLK ---> qc_clkgen ---> p1 p1d p2 p2d (and bars), strobe -----------------------------+
 IBIAS -> qc_bias ------> nb, pb: starving and cascode biases                          |
                                                                                       v
 CXD <--- qc_exc: plate driver of the element, baseline Coff = 1.40 pF + BASE x 20 fF   |
             |                                                                          |
 CXS = VG ---+--> qc_int1: Cref 200 fF (plate from bs), AZ switch, OTA1, Cint1 3 pF --> OUT1
                  qc_int2: Cs2 0.5 pF from OUT1, Cref2 33 fF (plate from bsb),
                           OTA2 with AZ, Cint2 1.5 pF, REF2 replica ----------------> OUT2, REF2
                  qc_cmp:  StrongARM on OUT2 against REF2, SR latch ------------------> bs --> BS
 START, LEN, RSTN --> qc_logic: sequencer RTL (int_rst, BUSY, DONE) through kit buffers
```

| Cell | Content | Source |
|---|---|---|
| qc_bias | 1 uA diode (nb), PMOS bias (pb) | `xschem/qc_bias.sch` |
| qc_exc | plate driver of CXD, 6-bit baseline array | `xschem/qc_exc.sch` |
| qc_int1 | OTA1, AZ, Cint1 and its switch, reset, Cref | `xschem/qc_int1.sch` |
| qc_int2 | OTA2, AZ, Cs2, Cint2, Cref2, REF2 replica | `xschem/qc_int2.sch` |
| qc_cmp | StrongARM, SR latch | `xschem/qc_cmp.sch` |
| qc_clkgen | non-overlapping phases and strobe | `xschem/qc_clkgen.sch` |
| querycap | the macro, leaves joined, estimated wire loads | `spice/querycap.spice` |
| qc_logic | sequencer RTL in d_cosim, kit output buffers | `rtl/qc_ctrl.sv`, `spice/qc_logic.spice` |

Macro pins: VDD, VSS, IBIAS, CLK, RSTN, START, LEN1, LEN0, BASE5 to BASE0, CXD, CXS, BS, BUSY,
DONE. LEN selects 96, 256, 512 or 1024 cycles (0 to 3).

## Operation

Each clock cycle starts on CLK's rising edge with p1, the auto-zero phase, and ends with p2, the
transfer phase. In p2 the element's driven plate rises, the selected baseline units fall and Cref's
plate moves by -VDD (2 bs - 1), so Cint1 receives VDD (Cx - Coff - d Cref). The comparator decides
in the gap after p2, and bs = 1 when OUT2 > REF2. A conversion starts with one reset cycle. The bit
applied in cycle k (k = 1 to N) is the decision taken at the end of cycle k - 1, the first being the
reset cycle's. With d = 2 bs - 1 the decoder is

    D = sum over j = 0 .. N-1 of (N - j + 1) d_j,   x = D / (N (N + 1) / 2),   Cx = offset + gain x

where d_0 is the reset cycle's decision.

and the trim (`querycap.trim`) takes two 32-cycle probes at three BASE codes, estimates the MIM
scale of the die, chooses the BASE code that centres 2.00 pF, then fits offset and gain from two
96-cycle conversions of 1.90 and 2.10 pF at the tester's conditions (1.2 V, 27 C).

## Results

Figures from `signoff sim signoff/querycap.toml BENCH --corner C` on the schematics with estimated
wire loads, run on 2026-12-20, unless the row says otherwise. Rows marked pending stand in
`signoff/pending` with their reason.

RESULTS_TABLE

## Commands

One conversion at typical on the default element (Cx = 1.92, 2.00 and 2.08 pF, Rx = 10 GOhm,
Cp1 = Cp2 = 5 pF), after the die's trim; it prints each decoded Cx (`cx_192_pF` and so on), the
errors, the chosen BASE and the supply current:

    make convert

The tests, which `.ci/run` calls:

    make test

`.ci/run` builds the netlists and the sequencer's cosimulation model, runs the tests, then
`signoff run` on every configuration in `signoff/` and prints `signoff/pending`.

## Tools

The project needs `signoff`, the sign-off command installed on the machine. Only SIGNOFF PASS, its
last line, is signed off; SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`. It also needs ngspice 45 with the kit's OSDI models, xschem, Icarus Verilog 13,
the IHP SG13G2 kit under `PDK_ROOT`, and Python 3 with NumPy and pytest.

CI_TIME
