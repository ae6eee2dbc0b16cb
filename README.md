# querycap

querycap is a capacitance-to-digital macro on IHP SG13G2 for industrial humidity and pressure
sensors. It reads a 1.9 to 2.1 pF capacitive element, with up to 5 pF of parasitic on each plate,
from a 1.08 to 1.32 V supply at -40 to 105 C, with a 200 kHz clock and a 1 uA bench bias. The
converter is a second-order incremental delta-sigma charge balancer. Its first integrator is a
cascoded, current-starved, class-AB inverter OTA whose auto-zeroed virtual ground cancels its
offset and flicker noise. A production trim at the tester chooses the baseline code of the die and
writes its offset and gain. A CHOP pin converts in chopped mode: two halves from reset, the second
with the element's and the baseline's sense inverted, so that every charge that does not follow the
plates cancels.

The whole modulator converts as transistors, with the logic's RTL (sequencer and decoder)
running inside ngspice. The first integrator is drawn and passes DRC and LVS, and every bench
simulates its extraction; the other cells are schematics with estimated wire loads. A Python
model of errors and noise, with its parameters from block simulations at each corner, predicts
the resolution against conversion length, and the logic goes through OpenROAD's stock flow. The
datasheet is `doc/datasheet.rst`.

## Block diagram

```
 CLK ---> qc_clkgen ---> p1 p1d p2 p2d (and bars), strobe -----------------------------+
 IBIAS -> qc_bias ------> nb, nbf (filtered), pb: starving and cascode biases          |
                                                                                       v
 CXD <--- qc_exc: plate driver of the element, baseline Coff = 1.40 pF + BASE x 20 fF   |
             |                                                                          |
 CXS = VG ---+--> qc_int1: Cref 200 fF (plate from bs), AZ switch, OTA1, Cint1 3 pF --> OUT1
                  qc_int2: Cs2 0.5 pF from OUT1, Cref2 33 fF (plate from bsb),
                           OTA2 with AZ, Cint2 1.5 pF, REF2 replica ----------------> OUT2, REF2
                  qc_cmp:  StrongARM on OUT2 against REF2, SR and output latches -----> bs --> BS
 START, LEN, CHOP, RSTN, bs --> qc_logic: sequencer (int_rst, INV, BUSY, DONE through kit buffers)
                          and decoder (DOUT[20:0], DVALID); INV reverses qc_exc's plates
```

| Cell | Content | Source |
|---|---|---|
| qc_bias | 1 uA diode (nb), PMOS bias (pb), OTA1's starving gate filter (nbf, in while BUSY is high) | `xschem/qc_bias.sch` |
| qc_exc | plate driver of CXD, 6-bit baseline array, INV's latch (open while p2d is low) and phase selection | `xschem/qc_exc.sch` |
| qc_int1 | OTA1, AZ, Cint1 and its switch, reset, Cref | `xschem/qc_int1.sch`, drawn by `layout/qc_int1.py` |
| qc_int2 | OTA2, AZ, Cs2, Cint2, Cref2, REF2 replica, 1 pF on OUT2 and on REF2 | `xschem/qc_int2.sch` |
| qc_cmp | StrongARM, SR latch with 20 fF hold capacitors, output latch open while p2 and p2d are low | `xschem/qc_cmp.sch` |
| qc_clkgen | non-overlapping phases and the strobe, about 21 ns before p2 falls; each delay one current-limited stage into a MIM capacitor | `xschem/qc_clkgen.sch` |
| querycap | the macro, leaves joined, estimated wire loads | `spice/querycap.spice` |
| qc_logic | sequencer and decoder RTL in d_cosim, kit buffers on the outputs into the analog | `rtl/qc_ctrl.sv`, `rtl/qc_dec.sv`, `rtl/qc_logic.sv`, `spice/qc_logic.spice` |

Macro pins: VDD, VSS, IBIAS, CLK, RSTN, START, LEN1, LEN0, BASE5 to BASE0, CXD, CXS, BS, BUSY,
DONE, DVALID, DOUT20 to DOUT0, CHOP. LEN selects 96, 256, 512 or 1024 cycles (0 to 3). OTA1's gate filter is bypassed while the
macro is idle, so the bias settles about 10 us after VDD and IBIAS come up; START should follow
no earlier than that.

## Operation

Each clock cycle starts on CLK's rising edge with p1, the auto-zero phase, and ends with p2, the
transfer phase. In p2 the element's driven plate rises, the selected baseline units fall and Cref's
plate moves by -VDD (2 bs - 1), so Cint1 receives VDD (Cx - Coff - d Cref). About 15 ns after
CLK's rise, while p2 is still high and OTA2 holds OUT2, the comparator is strobed; p2 falls about
21 ns later, then p2d, then p1 begins about 42 ns after p2d; bs = 1 when OUT2 > REF2. The bit
passes an output latch that is open only while p2 and p2d are both low, so the reference plates
never take a new bit within a p2. A conversion starts with one reset cycle. The bit applied in
cycle k (k = 1 to N) is the decision taken at the end of cycle k - 1, the first being the reset
cycle's. With d = 2 bs - 1 the decoder is

    D = sum over j = 0 .. N-1 of (N - j + 1) d_j,   x = D / (N (N + 1) / 2),   Cx = offset + gain x

where d_0 is the reset cycle's decision. `rtl/qc_dec.sv` takes decision j on the rising edge
that ends busy cycle j (BS changes only after p2d falls, tens of ns after that edge), and DOUT and
DVALID rise with DONE.

With CHOP high a conversion of N cycles is two conversions of N/2 cycles, each from its own reset
cycle (N + 2 cycles in all); through the second half the plates step the other way, and
DOUT = D1 - D2, x = (D1 - D2) / (M (M + 1)) with M = N/2. The trim (`querycap.trim`, the user's
flow note `doc/user_flow.rst`) chooses BASE from two 32-cycle probes and fits gain and offset in
each mode from 96-cycle conversions of 1.90 and 2.10 pF at the tester's conditions.

## Results

Every figure below comes from the clean-clone CI run on commit 29865a7 (`bash .ci/run` with an
empty HOME, 2026-12-22, 18:32 to 19:57 UTC, beside `make crossings`), unless its line says
otherwise. That run ended
**SIGNOFF PASS** on both configurations (qc_int1's and the macro's), with every row met at every
corner it is judged at and all four planted faults caught. Rows judged on qc_int1's extraction say
so; every other cell is a schematic with estimated wire loads. Model figures are the model's
(`doc/model.rst`).

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| Whole modulator at typical, worst of 1.92, 2.00, 2.08 pF after the die's trim (function_typical) | <= 4 fF | 0.047 | | | qc_int1 extracted, rest schematic | met |
| The same at every corner (function_corners) | <= 4 fF | 0.047 | 0.61 | 0.64 | qc_int1 extracted, rest schematic | met |
| Chopped, 2.08 pF after the die's trim (function_chopped, project's row) | <= 4 fF | 0.00 | 0.40 | 0.25 | qc_int1 extracted, rest schematic | met |
| Error at 2.08 pF, unchopped beside chopped, decoded (fF) | | -0.05 / 0.00 | +0.49 / +0.40 | -0.64 / -0.25 | qc_int1 extracted, rest schematic | |
| The same, residue-free (fF) | | +0.02 / -0.17 | +0.49 / +0.52 | -0.63 / -0.52 | qc_int1 extracted, rest schematic | |
| Supply current over the 2.00 pF conversion (supply_current) | <= 40 uA | 13.1 | 8.6 | 15.1 | qc_int1 extracted, rest schematic | met |
| OTA1 lowest DC gain over OUT1 +-0.2 V (ota1_gain; stretch 50 dB) | >= 42 dB | 64.3 | 59.7 | 51.6 | extracted | met |
| OTA1 input noise at 100 kHz (ota1_noise) | <= 20 nV/rtHz | 15.2 | 11.9 | 17.7 | extracted | met |
| OUT1 error at the end of p2 after a full-scale step (int1_settling) | <= 1 mV | 0.30 | 0.16 | 0.66 | extracted | met |
| Full-scale step against its capacitor ratio, sense further from 1 (int1_step) | 0.9 to 1.1 | 1.038 | 1.052 | 0.969 | extracted | met |
| Net charge with INV high plus with INV low, against the element's (exc_inv_symmetry, project's row) | <= 1 % | 0.063 | 0.023 | 0.150 | schematic | met |
| Model against transistors (model_agreement), chopped on residue-free values (model_agreement_chopped) | <= 1 fF | 0.167 / 0.215 | | | model and transistors | met |
| RTL decoder on the live BS stream, both modes (decoder_live) | 0 | 0 | 0 | 0 | transistors and RTL | met |
| Resolution over 1024 cycles, worst of three dies (resolution; stretch 10 aF) | <= 20 aF | 12.95 | 11.55 | 13.62 | model | met; stretch missed |
| Logic bench and reset (logic_bench, logic_reset) | 0, 0 | 0, 0 | | | RTL (Icarus) | met |
| Logic flow slack and violations (flow_slack, flow_violations) | >= 0 ns, 0 | 0.123, 0 | | | OpenROAD, routed | met |

The other rows (offset, margins, strobe lead, clock generator excursion, start-up, qc_int1 alone)
are in `doc/datasheet_tables.rst`, generated from the same run, and `doc/verification.rst`.
Chopping did not cut the corner errors to under half: on residue-free values the 2.08 pF point
reads +0.52 fF chopped against +0.49 at ss_cold and -0.52 against -0.63 at ff_hot. The model puts
most of the ff_hot error on OTA1's gain drift, which the two modes share, and finds the output's
flicker corner below 0.27 Hz in both modes, against 195 Hz at 1024 cycles, while OTA1's own lies
at 32 to 89 kHz (`doc/model.rst`). The chopped test points at 1.92, 2.00 and 2.08 pF
(`make chopped-points`, last run on 80a2e23 at nice 19 beside a CI run, 2026-12-22; what
convert simulates has changed only in comments since) read +0.19 / +0.19 / 0.00 fF at tt, +0.40 / +0.40 / +0.40 at ss_cold and
-0.25 / -0.42 / -0.25 at ff_hot.

## Commands

One conversion at typical on the default element (Cx = 1.92, 2.00 and 2.08 pF, Rx = 10 GOhm,
Cp1 = Cp2 = 5 pF), after the die's trim; it prints each decoded Cx (`cx_192_pF` and so on), the
errors, the chosen BASE, the supply current, the comparator's threshold as the test points'
decisions bracket it (`cmp_high0_mV`, the highest OUT2 - REF2 at a strobe that gave 0, and
`cmp_low1_mV`, the lowest that gave 1) and the CPU time of its ngspice runs (`cpu_core_min`).
It also prints `dout_diff`, the largest difference between the RTL decoder's DOUT and the Python
decoder on the same bits over the trim and test conversions, and at tt `model_diff_fF`, the
largest difference between the model's decoded test points and the transistors', the model's
die trimmed by the same procedure with its parameters from block simulations that convert runs:

    make convert

The user's flow (`doc/user_flow.rst`): trim the die once, then measure, unchopped or chopped:

    make trim
    make measure CX=2.031
    make measure CX=2.031 CHOP=1

Outside CI: `make chopped-points` (the three chopped test points at three corners), `make supply`
(one conversion with each block's supply current) and `make crossings`.

The model at one corner, and the logic through OpenROAD's stock flow (`flow/run.py`, work in
`build/flow`). The model prints the resolution at each length, the largest mean error of each
die's 96-cycle trim at each length (`trim_err_N_fF`), and OTA1's input capacitance at VG from
its own AC deck (`ota1_cin_pF`), among its parameters (`doc/model.rst`):

    signoff sim signoff/querycap.toml model --corner tt
    make flow

The datasheet's tables and plots from the folder of a sign-off run (the plots need matplotlib,
and the error plot runs the model's block simulations at tt):

    make datasheet RUN=build/signoff/querycap RUN_NAME="the run's name"

The tests, which `.ci/run` calls:

    make test

`.ci/run` builds the netlists, the layout of qc_int1 and the logic's cosimulation model, runs
the tests, then `signoff run` on every configuration in `signoff/` and prints `signoff/pending`.
`make layout` draws qc_int1 alone, and `make crossings` runs the crossings outside CI.

## Tools

The project needs `signoff`, the sign-off command installed on the machine. Only SIGNOFF PASS, its
last line, is signed off; SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`. It also needs ngspice 45 with the kit's OSDI models, xschem, Icarus Verilog 13,
KLayout (which draws qc_int1 and, with Magic and netgen, serves the sign-off's DRC, LVS and
extraction), the IHP SG13G2 kit under `PDK_ROOT`, Yosys and OpenROAD with the OpenROAD flow
scripts under `FLOW_HOME` (the flow's own `make lvs` fails as installed, so the flow bench leaves
it out), and Python 3 with NumPy and pytest; the datasheet's plots also need matplotlib.

## CI

The clean-clone CI run on 29865a7 (`HOME=$(mktemp -d) CI=true /usr/bin/time -v bash .ci/run`,
8 cores, 2026-12-22 18:32 to 19:57 UTC, beside `make crossings` for most of its run) took
85 minutes and ended SIGNOFF PASS (Results). `/usr/bin/time` counted 26,382 s user and 204 s
system, **443 core-minutes** against the budget of 160 (listed as `ci_cpu_budget`). convert
counted 124.7 / 135.2 / 128.0 core-minutes at tt / ss_cold / ff_hot, 8.7 / 9.4 / 8.9 s of one
core a clock cycle over 861 cycles a corner, its reruns included: one conversion stopped at
ss_cold (test_200) and one at ff_hot (trim_210) and ran again. convert's 387.8 core-minutes are
88 % of the run (its own budget is 100); the model bench counted 1.5 / 3.4 / 2.6, and the rest,
about 48 core-minutes, is the build, the tests, qc_int1's sign-off, the block benches, the flow
and the four planted faults. The run on 58f0d7b, with only a `make supply` at nice 19 beside it on the
same machine two hours earlier, counted 439 core-minutes in 64 minutes. The history, the levers
and why reltol 1e-3 and 16-cycle probes were not taken are in `doc/ci_cost.rst`.
