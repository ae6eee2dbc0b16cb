# querycap

querycap is a capacitance-to-digital macro on IHP SG13G2 for industrial humidity and pressure
sensors. It reads a 1.9 to 2.1 pF capacitive element, with up to 5 pF of parasitic on each plate,
from a 1.08 to 1.32 V supply at -40 to 105 C, with a 200 kHz clock and a 1 uA bench bias. The
converter is a second-order incremental delta-sigma charge balancer. Its first integrator is a
cascoded, current-starved, class-AB inverter OTA whose auto-zeroed virtual ground cancels its
offset and flicker noise. A production trim at the tester chooses the baseline code of the die and
writes its offset and gain.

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
 START, LEN, RSTN, bs --> qc_logic: sequencer (int_rst, BUSY, DONE through kit buffers) and
                          decoder (DOUT[20:0], DVALID)
```

| Cell | Content | Source |
|---|---|---|
| qc_bias | 1 uA diode (nb), PMOS bias (pb), OTA1's starving gate filter (nbf, in while BUSY is high) | `xschem/qc_bias.sch` |
| qc_exc | plate driver of CXD, 6-bit baseline array | `xschem/qc_exc.sch` |
| qc_int1 | OTA1, AZ, Cint1 and its switch, reset, Cref | `xschem/qc_int1.sch`, drawn by `layout/qc_int1.py` |
| qc_int2 | OTA2, AZ, Cs2, Cint2, Cref2, REF2 replica, 1 pF on OUT2 and on REF2 | `xschem/qc_int2.sch` |
| qc_cmp | StrongARM, SR latch with 20 fF hold capacitors, output latch open while p2 and p2d are low | `xschem/qc_cmp.sch` |
| qc_clkgen | non-overlapping phases and the strobe, about 21 ns before p2 falls; each delay one current-limited stage into a MIM capacitor | `xschem/qc_clkgen.sch` |
| querycap | the macro, leaves joined, estimated wire loads | `spice/querycap.spice` |
| qc_logic | sequencer and decoder RTL in d_cosim, kit buffers on the outputs into the analog | `rtl/qc_ctrl.sv`, `rtl/qc_dec.sv`, `rtl/qc_logic.sv`, `spice/qc_logic.spice` |

Macro pins: VDD, VSS, IBIAS, CLK, RSTN, START, LEN1, LEN0, BASE5 to BASE0, CXD, CXS, BS, BUSY,
DONE, DVALID, DOUT20 to DOUT0. LEN selects 96, 256, 512 or 1024 cycles (0 to 3). OTA1's gate filter is bypassed while the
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

The trim (`querycap.trim`) takes two 32-cycle probes of 1.90 and 2.10 pF at BASE 30, estimates
the MIM scale of the die from the probe that stays within the loop's range, chooses the BASE code
that centres 2.00 pF, then fits offset and gain from two 96-cycle conversions of 1.90 and 2.10 pF
at the tester's conditions (1.2 V, 27 C).

## Results

Every figure below comes from the clean-clone CI run on commit 33249ed (`bash .ci/run` with an
empty HOME, 2026-12-22, 00:21 to 01:03, SIGNOFF PASS on both configurations), unless its line
says otherwise. The rows that the specification judges extracted stand on the extraction of the
drawn qc_int1, with every other cell a schematic with estimated wire loads for the top level.
The model's figures are the model's, with its parameters from block simulations that the model
bench ran at each corner in that run (`doc/model.rst` has its terms, parameters and shares).
Rows marked listed stand in `signoff/pending` with their reason. The datasheet's tables
(`doc/datasheet_tables.rst`) are generated from the same run.

| Row | Limit | tt | ss_cold | ff_hot | Source | Status |
|---|---|---|---|---|---|---|
| Whole modulator at typical, worst of 1.92, 2.00, 2.08 pF after the die's trim (function_typical) | <= 4 fF | 0.047 | | | qc_int1 extracted, rest schematic | met |
| The same at every corner (function_corners) | <= 4 fF | 0.047 | 0.61 | 0.64 | qc_int1 extracted, rest schematic | met |
| Supply current over the 2.00 pF conversion (supply_current) | <= 40 uA | 13.1 | 8.6 | 15.1 | qc_int1 extracted, rest schematic | met |
| OTA1 lowest DC gain over OUT1 +-0.2 V (ota1_gain) | >= 42 dB | 64.3 | 59.7 | 51.6 | extracted | met |
| The same, stretch (ota1_gain_stretch) | >= 50 dB | 64.3 | 59.7 | 51.6 | extracted | met |
| OTA1 input noise at 100 kHz, bias and its filter included (ota1_noise) | <= 20 nV/rtHz | 15.2 | 11.9 | 17.7 | extracted | met |
| OUT1 error at the end of p2 after a full-scale step, Cp2 = 5 pF (int1_settling) | <= 1 mV | 0.31 | 0.17 | 0.66 | extracted | met |
| The full-scale step against its capacitor ratio (int1_step, the project's own row) | 0.9 to 1.1 | 0.998 | 1.017 | 0.969 | extracted | met |
| Residual offset after auto-zero, 20 seeds (int1_offset) | within +-1 mV | 0.100 to 0.109 | 0.052 to 0.058 | 0.210 to 0.256 | extracted | met |
| Offset drift from the tester's conditions, same 20 seeds (printed beside it) | plan: 0.1 mV | 0 | -0.009 to -0.007 | -0.006 to 0.006 | extracted | within the plan |
| OTA1 loop margin in transfer, Cp2 0 and 5 pF (ota1_stability_transfer) | >= 60 deg | 98.0 | 91.8 | 98.1 | extracted | met |
| OTA1 loop margin in auto-zero (ota1_stability_autozero) | >= 60 deg | 99.0 | 92.6 | 98.9 | extracted | met |
| OTA2 loop margin, worst phase (ota2_stability) | >= 60 deg | 90.3 | 90.6 | 90.3 | schematic | met |
| Comparator strobe ahead of p2's fall (strobe_lead, the project's own row) | >= 5 ns | 23.1 | 34.9 | 18.5 | schematic | met |
| Largest excursion of any qc_clkgen node beyond the rails (clkgen_excursion, the project's own row) | <= 50 mV | 25.4 | 24.2 | 27.8 | schematic | met |
| Start-up after a 10 us supply ramp (startup) | <= 50 us | 4.98 | 4.98 | 4.98 | schematic, qc_int1 extracted | met |
| Logic testbench failures, reset unknowns, sequencer and decoder (logic_bench, logic_reset) | 0, 0 | 0, 0 | | | RTL (Icarus) | met |
| RTL decoder's word on the live BS stream against the Python decoder, trim and test conversions (decoder_live, the project's own row) | 0 | 0 | 0 | 0 | transistors and RTL | met |
| OTA1 DC gain on qc_int1 alone (signoff/qc_int1.toml) | >= 42 dB | 64.7 | 59.3 | 52.2 | extracted | met (SIGNOFF PASS) |
| Resolution over 1024 cycles, Cp1 = Cp2 = 5 pF, worst of three mismatch seeds (resolution) | <= 20 aF | 13.0 | 11.6 | 13.7 | model | met |
| The same, stretch (resolution_stretch) | <= 10 aF | 13.0 | 11.6 | 13.7 | model | missed (listed) |
| Model against transistors, decoded Cx at the three test points, each die trimmed alike (model_agreement) | <= 1 fF | 0.090 | | | model and transistors | met |
| Logic flow: worst setup or hold slack at slow and fast, 5% derate (flow_slack) | >= 0 ns | 0.125 | | | OpenROAD, routed | met |
| Logic flow: routing DRC, antenna, slew, capacitance and fanout violations (flow_violations) | 0 | 0 | | | OpenROAD, routed | met |

The trim chose BASE 30 at tt (MIM scale 1.001 from the probes), 21 (MIM scale 1.094) at ss_cold and
40 (0.908) at ff_hot. At ss_cold two test points' conversions stopped with "timestep too small"
at p2's rise, three stops in all, and went through when run again at a 100 and a 50 ns largest step
(`reruns` = 3); tt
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
into VG with VG at its trip (`vg_leak_nA` in ota1_ac) reads 0.14 / 0.04 / 0.49 nA, mostly the P
input's gate tunnelling; the AZ switch measures 28.7 kOhm over trip +-0.2 V at ss_cold (1.5 kOhm
at tt), with both margins above 91 degrees there. The noise bench ranks its contributors: at tt
the P input gives 12.6 nV/rtHz, the eight starving-source units 7.6, the triode P device 2.0 and
the gate filter's resistor 2.0 (the CI run on 5c344c3; the CI run on 33249ed reads the same 15.2 nV/rtHz). The start-up figure is the first sample
after the ramp, so it says only that every level had settled within one clock cycle.

## Layout of the first integrator

`make layout` draws qc_int1 with the kit's PCells in KLayout (`layout/qc_int1.py`, which takes
every device's size from the schematic's netlist) and writes `build/gds/qc_int1.gds`. Cint1 is 60
units of the 5.72 um Cref unit in an 8 x 8 array, with Cref's four units at its centre and a ring
of 36 dummies on vss. The transistors stand in an NMOS and a PMOS row, joined by straight stubs to
one Metal2 track a net in the channels between them.

![qc_int1 layout](doc/qc_int1_layout.png)

`signoff/qc_int1.toml` signs the layout off on its own: DRC, LVS, the extraction (capacitance only)
and one row on qc_int1 alone, OTA1's DC gain over OUT1 +-0.2 V of its auto-zero level
(`bench/int1_gain.sp`, with a diode for each bias line). In the CI run above it ended SIGNOFF PASS:
zero DRC errors, an LVS match, a cell of 155.6 x 291.4 um (45,332 um2) and 921 fF of extracted
wiring (`qc_int1.wiring_fF`). The macro's configuration simulates qc_int1's extraction in every
bench, convert included.

Four planted faults stand in the macro's configuration. `tests/faults/cref_unit_off_plate.patch` leaves one Cref
unit off its plate in the layout script and must fail LVS. `tests/faults/cxd_gate_on_p2d.patch`
labels the gate of the element's plate driver PMOS p2d in place of p2db, so the plate floats in
p2, and must fail the full-scale step row (int1_step) at every corner.
`tests/faults/ota1_triode_gate_on_vp.patch` ties the gate of OTA1's P-side triode device to its
drain, which takes OTA1's gain down to 9 to 21 dB; the model's leak term carries it into the
resolution, which must fail at every corner (99.2 / 98.3 / 89.7 aF at tt / ss_cold / ff_hot on a
patched copy, model). `tests/faults/dec_weight_one_short.patch` gives the decoder's weights one
too little, so the logic bench must count failures (76 on a patched copy). In the CI run above the sign-off's
fault check caught all three of the macro's configuration and the layout fault of qc_int1's.

## Crossings

`make crossings` runs each block's shortest bench once at the five crossings of the
specification's ranges (`crossings/querycap.toml`: ss and ff at 105 C and 1.08 V, ff at -40 C and
1.32 V, ss with the passives at bcs, ff with them at wcs) and writes `doc/crossings.rst`. Its last
run (2026-12-22, on the circuits of 33249ed, at low priority beside the clean-clone CI run) ran
every bench at every crossing, each with four mismatch samples besides the nominal run. At ss,
1.08 V and 105 C OTA1's lowest gain over OUT1 +-0.2 V is 37.1 dB, below the 42 dB row (three
sizings tried, see Design failures); that case is listed in `signoff/pending`. Everything else
that ran holds its row at the crossings: OTA1's margins at least 91.3 degrees, its noise at most
18.1 nV/rtHz, settling at most 0.65 mV on the nominal runs, offset within 0.24 mV, OTA2's margins
at least 90.3 degrees, the strobe 12.3 to 47.3 ns ahead of p2's fall, the non-overlap gaps 25 to
84 ns, no clock generator node more than 30 mV beyond a rail, start-up 4.98 us. The nominal
start-up runs at ss_cold_bcs and ff_hot_wcs did not finish within the bench's 20 minutes in that
run, so the sign-off's table marks the start-up row not measured there; their four mismatch
samples each read 4.98 us. In the mismatch samples `int1_settle`'s error reaches 1.7 to 2.7 mV
at every crossing, against at most 0.65 mV on the nominal runs that the row judges; this was not
examined. In some of the mismatch samples `cmp_decide` decides its +-2 mV inputs one way
(`cmp_ok` 0): the comparator's offset there exceeds the bench's 2 mV, which the loop tolerates
as an offset at its quantizer. `exc_drive` prints a net charge (`cnet_fF`) of about -195 fF at
the wcs cap corner and +195 fF at bcs: the MIM baseline moves 10 % against the bench's ideal
2 pF element, which the trim's choice of BASE absorbs on a die.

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

The user's flow: trim the die once at the tester's conditions, then measure elements with its
coefficients:

    make trim
    make measure CX=2.031

`make trim` runs the production trim of `querycap.trim` on the convert bench's own transistor
conversions at tt, 1.2 V and 27 C: the two 32-cycle probes of 1.90 and 2.10 pF side by side,
then two 96-cycle conversions of them at the chosen BASE side by side. It writes BASE, gain and
offset to `build/trim/coefficients.json` (`COEFFS=FILE` names another), with the die (process,
passives, seed) and the SHA-256 of each netlist that it ran: the sign-off's netlist of the six
leaf cells, qc_int1 extracted, without its comment lines (`grep -v '^\*' FILE | sha256sum`),
`spice/querycap.spice`, `spice/qc_logic.spice`, the kit's standard cells and the compiled logic
with Icarus's memory addresses renumbered, so that a rebuild of the same RTL keeps its identity.
`make measure CX=2.031` converts that element at tt with the file's BASE and decodes it at its
own length with the file's gain and offset. CP1 and CP2 (pF, default 5), RX (GOhm, default 10),
LEN (96, 256, 512 or 1024 cycles, default 96) and COEFFS may be given. It prints the decoded Cx
(`cx_pF`), its error against CX (`err_fF`), the BASE, the supply current over the conversion
(`idd_uA`) and the CPU time of its ngspice run (`cpu_core_min`), with the RTL decoder's word
(`dout`) against the Python decoder's (`dout_diff`). Both run as command benches of
`user/querycap.toml` through `signoff sim`, print a line as each conversion starts and ends (make
follows the bench's log under `build/user/` as it grows), and end with signoff sim's line of
figures. A missing, truncated or garbled coefficient file, one made on other netlists or another
die, a length other than those four, an element outside 1.9 to 2.1 pF, Cp above 5 pF or Rx below
10 GOhm stops either command with an error before any simulation (`tests/test_user.py`).

Their cost, from `/usr/bin/time -v make trim` and then `make measure CX=2.031` in a clean clone
of commit 33249ed with an empty HOME (2026-12-22, 01:10 to 01:35, at tt with qc_int1 extracted
and the other cells schematics with estimated wire loads, on 8 cores beside a crossing run):
`make trim` took 14.0 minutes and 27.5 core-minutes (BASE 30, MIM scale 1.001, gain 0.21808 pF,
offset 2.00145 pF, `dout_diff` 0, no rerun); `make measure CX=2.031` took 11.3 minutes and 11.3
core-minutes, and read 2.03087 pF, an error of -0.13 fF, with BASE 30 and 13.11 uA. The
measurement ran at 6.8 s of one core a clock cycle, the trim at 6.2. The trim never runs more
than two ngspice processes at once and a measurement one, so on a 2-core machine with nothing
else running they would take about as long (an estimate). A run of N cycles simulates N + 2.6
clock periods, so from the measured rate of 6.8 s a cycle, LEN=256, 512 and 1024 would take
about 29 minutes, 58 minutes and 1.9 hours of one core (an estimate from that rate, not a run).
The same commands on commit 3b5a889, before the clock generator's rework, took 15.3 and 11.1
minutes.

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

The clean-clone CI run on commit 33249ed (`HOME=$(mktemp -d) CI=true /usr/bin/time -v bash
.ci/run`, 8 cores, 2026-12-22 00:21 to 01:03, nothing else of weight running) took 42 minutes and
ended SIGNOFF PASS on both configurations. `/usr/bin/time` counted 14,402 s user and 126 s
system, 242 core-minutes in all, against 656 in the run on 5c344c3. The budget of 160
core-minutes is not met, by 82 (listed as `ci_cpu_budget`).

| Share | tt | ss_cold | ff_hot | Total |
|---|---|---|---|---|
| convert, its own count of its ngspice runs (`cpu_core_min`) | 64.4 | 82.4 | 61.6 | 208 |
| convert's rate, one core a clock cycle (`cpu_s_per_cycle`, 562 cycles a corner) | 6.8 s | 8.8 s | 6.6 s | |
| model bench (`cpu_core_min`) | 0.8 | 1.7 | 1.1 | 3.7 |
| everything else: tests, qc_int1's sign-off, block benches, flow, three faults | | | | about 30 |

tt's count includes the model's block simulations that convert runs for `model_agreement`;
ss_cold's includes two conversions run again after three stops (`reruns` = 3, Design failures).
In the CI run on 5c344c3 convert's conversions ran at about 20 s of one core a cycle; here they
ran at 6.6 to 8.8 s. The rework of the clock generator and the comparator does not explain most
of that: alone, a 96-cycle conversion at tt runs at 6.8 s a cycle on this circuit (`make
measure` below) and ran at 6.7 s on the landed one (`make measure` on 3b5a889), and a 12-cycle
deck needs 79,531 Newton iterations against 87,043. Running conversions side by side does not
explain it either: sixteen copies of a 12-cycle deck on the 8 cores took 69 s of user time each,
against 65 s for eight copies and 64 s alone (2026-12-21). The cause of the earlier rate was not
found.

The lever left is the circuit's own switching: the excitation's 64 and the comparator's 53 MOS
switch every cycle, and the stops at ss_cold cost a rerun each. Three settings were tried and
not taken, each against tighter settings on the same deck (Design failures): XSPICE's trtol of
7 (1.4 times fewer iterations on a draft of the reworked clock generator, but OUT1 5 to 18 mV
off), reltol 1e-3 (1.6 times, the second bit changed) and chgtol 1e-15 (no stop, but 52 % more
iterations). Convert's 100
core-minutes would need about 3.2 s of one core a cycle. On a 2-core machine this CI would take
about two hours, at CI's limit of 120 minutes (an estimate from the CPU time above, not a run).
