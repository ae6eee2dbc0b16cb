CI's cost
=========

CI's budget is 160 core-minutes for the whole ``signoff run`` (convert at most 100 of them),
because machines of this kind may have 2 cores and CI must end within 120 minutes. We measure
CPU time, user plus system of every child of ``.ci/run`` (``/usr/bin/time -v``), since the same
deck has run three times slower on one machine than on another. The README's CI section has the
last clean-clone run; this note keeps the history and the levers.

History
-------

============  ===================  ==============  ======================================================
Commit        Core-minutes         convert, s a    Change
              (user + system)      cycle at tt
============  ===================  ==============  ======================================================
5c344c3       656                  about 20        qc_int1 extracted, model, flow and decoder in CI
33249ed       242                  6.8             clock generator reworked; most of the saving is not
                                                   the rework's (below)
80a2e23       429                  8.1             chopped mode: four chopped conversions a corner; run
                                                   beside runs at nice 19, ended SIGNOFF FAIL
58f0d7b       439                  8.8             exc_inv and int1_step in decks of their own; exc_drive
                                                   left out of the sign-off; run beside one ngspice
                                                   run at nice 19 on another machine, SIGNOFF PASS
29865a7       443                  8.7             the int1 fixture's sense levels ramp with the supply;
                                                   run beside make crossings, SIGNOFF PASS
============  ===================  ==============  ======================================================

The run on 29865a7 (8 cores, 2026-12-22 18:32 to 19:57 UTC, beside ``make crossings``) counted
26,382 s user and 204 s system, with convert at 124.7 / 135.2 / 128.0 core-minutes and the same
two reruns. The run on 58f0d7b (8 cores, 2026-12-22 16:00 to 17:04 UTC) counted 26,138 s user and 191 s
system. convert's own counts were 126.8 / 137.0 / 130.1 core-minutes at tt / ss_cold / ff_hot,
394 of the 439, over 861 cycles a corner (8.8 / 9.5 / 9.1 s of one core a cycle, one rerun at
ss_cold and one at ff_hot included); the model bench counted 1.3 / 2.5 / 2.0. exc_drive, which
no row reads since exc_inv_symmetry moved to exc_inv, no longer runs in the sign-off (it took
about 8 core-minutes at ss_cold alone). The rate a cycle rose from 8.1 to 8.8 s at tt with no
change in what convert simulates (only other benches' decks and comments changed), so the
difference is the machine's or its load's; two settings are compared only on one machine in one
run.

The run on 33249ed (8 cores, 2026-12-22 00:21 to 01:03, nothing else of weight running) counted
14,402 s user and 126 s system. Its shares:

===============================================================  =====  =======  ======  =====
Share                                                            tt     ss_cold  ff_hot  Total
===============================================================  =====  =======  ======  =====
convert, its own count of its ngspice runs (``cpu_core_min``)    64.4   82.4     61.6    208
convert's rate, one core a clock cycle (562 cycles a corner)     6.8 s  8.8 s    6.6 s
model bench (``cpu_core_min``)                                   0.8    1.7      1.1     3.7
tests, qc_int1's sign-off, block benches, flow, three faults                             about 30
===============================================================  =====  =======  ======  =====

In the run on 5c344c3 convert's conversions ran at about 20 s of one core a cycle; on 33249ed
they ran at 6.6 to 8.8 s. The rework of the clock generator and the comparator does not explain
most of that: alone, a 96-cycle conversion at tt runs at 6.8 s a cycle on 33249ed (``make
measure``) and ran at 6.7 s on 3b5a889, and a 12-cycle deck needs 79,531 Newton iterations
against 87,043. Running conversions side by side does not explain it either: sixteen copies of a
12-cycle deck on the 8 cores took 69 s of user time each, against 65 s for eight copies and 64 s
alone (2026-12-21). The cause of the earlier rate was not found.

Levers
------

- **Simulator settings.** Three were tried against tighter settings on the same deck and not
  taken (Design failures): XSPICE's trtol of 7 (1.4 times fewer iterations on a draft of the
  reworked clock generator, but OUT1 5 to 18 mV off), reltol 1e-3 (1.6 times, the second bit
  changed) and chgtol 1e-15 (no stop, but 52 % more iterations). reltol 1e-3 on whole 96-cycle
  conversions was measured apart from the project (shared tool notes, "Simulation cost": trimmed
  test points about 2 fF off at tt and a stop at ff_hot), so no run of the convert bench at 1e-3
  was made to decide it again; the sign-off keeps reltol 1e-4.
- **16-cycle probes.** Not taken. On the ideal loop (``querycap.loop``) over MIM scales 0.90 to
  1.10 in steps of 0.25 %, 16-cycle probes chose another BASE than 32-cycle ones on 8 of 81 dies,
  up to 0.64 of a code from the centring code (MIM 0.9675: 34 against the real-valued 33.36),
  beyond the trim's half a code and its budget of |x| <= 0.6. The three sign-off corners' dies
  (MIM 1.001, 1.094, 0.908) chose the same code at both lengths, but the trim serves every die.
  They would save 2 x 16 cycles a corner, about 11 core-minutes in all at 6.8 s a cycle.
- **Stops that restart a whole run.** A stop at ss_cold restarts its conversion from t = 0 at a
  smaller largest step. The stop at p2's rise (tool notes, "Simulation cost") was mended in the
  clock generator (Design failures, "The stop at p2's rise at ss_cold").
- **The circuit's own switching.** The excitation's and the comparator's devices switch every
  cycle; convert's 100 core-minutes would need about 3.2 s of one core a cycle with the
  unchopped conversions alone.
