Run time
========

Cost of a step
--------------

Every whole-transistor run of the project is sized from the cost of one transient
step, which we measure on a kit-sized circuit. The circuit is a 51-stage inverter
ring (nmos_rvt and pmos_rvt, 2 fins, l = 20n, 0.15 fF of wire on every node), so
it holds 102 BSIM-CMG devices, about a quarter of the whole loop. It runs for 2 ns
of simulated time with trap integration, once with a maximum step of 1 ps and once
with 4 ps, in ngspice 45 on one thread at tt. The counts come from ngspice's own
``rusage all`` and the CPU time is the transient analysis time it reports.

The table was made by ``make step-cost`` (``python3 -m mbatspc.step_cost``) on
2026-12-21. Each case was run twice because the machine is shared with other jobs.
A second invocation a minute later gave 2.73 and 2.76 s at 1 ps and 0.99 and 0.93 s
at 4 ps, so the figures move by about 5 % with the load on the machine.

.. list-table::
   :header-rows: 1

   * - Maximum step
     - Run
     - Timepoints
     - Iterations
     - CPU (s)
     - Per device-step (µs)
     - Per device-iteration (µs)
     - Ring period (ps)
   * - 1 ps
     - 1
     - 2008
     - 6563
     - 2.65
     - 12.9
     - 3.95
     - 457.5
   * - 1 ps
     - 2
     - 2008
     - 6563
     - 2.50
     - 12.2
     - 3.73
     - 457.5
   * - 4 ps
     - 1
     - 508
     - 2484
     - 1.04
     - 20.1
     - 4.11
     - 477.2
   * - 4 ps
     - 2
     - 508
     - 2484
     - 1.00
     - 19.2
     - 3.93
     - 477.2

The simulator takes exactly the maximum step it is given (a mean step of 0.996 ps
and 3.94 ps, with no rejected points), because some edge of the ring is always in
flight. One device-iteration costs about 4 µs of CPU, and more than 90 % of that is
the evaluation of the device model. A 4 ps step needs 4.9 Newton iterations a step
against 3.3 at 1 ps, so it saves a factor of 2.5 rather than 4, and it lengthens the
ring period by 4.3 %. That is too coarse for anything that measures frequency or phase.

For the whole transistor loop of about 400 devices this gives:

.. list-table::
   :header-rows: 1

   * - Step
     - CPU per µs simulated
     - Loop bench (0.5 µs)
     - Agreement run (0.26 µs)
   * - 1 ps
     - 4900 to 5400 s
     - 41 to 45 min
     - 21 to 23 min
   * - 4 ps
     - 1800 to 2050 s
     - 15 to 17 min
     - 8 to 9 min

A loop bench at a 1 ps step therefore exceeds 30 minutes a corner on its own, and
each whole-transistor job must be planned with about 5000 s of CPU per simulated
microsecond.

Whole-loop runs
---------------

The real analog top is larger than the estimate above. The ring alone holds 283
devices, 120 of them the band switches, and the whole top with its bench drivers
costs about 3.4 ms per Newton iteration. An open-loop run of 28 ns at tt took
297 s of analysis (28,095 time points, 3.0 iterations each), which is about
10,600 s of CPU per simulated microsecond, twice the figure for 400 devices.

We sized the loop bench from that. Its operating point is computed with vctrl
and C1 held by ``.ic``, so the bias needs no start-up time, and the ring's
frequency is steady 6 ns after the start. Two open-loop runs of 20 ns read the
ring at the preset and 4 mV above it, side by side, and the lock run then
covers 8 ns of start, one divided cycle and 50 reference cycles after the phase
step, about 0.22 µs.

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated
     - Wall time
   * - Open-loop trial at band 3 (28 ns, tt)
     - 28 ns
     - 297 s
   * - Loop trial with 35 cycles after the step (tt)
     - 0.16 µs
     - 1862 s in all, 1660 s of it the lock run
   * - Swap stage 4, transistor divider in the behavioural loop (tt)
     - 0.19 µs
     - about 7 min

The whole CI run (``.ci/run`` on a clean clone of commit 83c8648, 2026-12-22,
8 cores) took 3304 s of wall time, with the loop bench at a 1 ps step setting
the length (3221 s, 2678 s of it the lock run).

The next whole CI run (clean clone of commit b3012c2, 2026-12-22, 8 cores,
wire = 2) took 1727 s of wall time, with the model and logic benches added and
the loop bench at a 2 ps step. Each bench's own time, as it printed it:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt (s)
     - ss (s)
     - ff (s)
   * - loop (whole, 1309 s the lock run)
     - 1563
     -
     -
   * - divider (five grid inputs)
     - 1264
     - 1117
     - 1457
   * - model (16 ring bands, pump, PFD, fit, model runs)
     - 753
     - 763
     - 711
   * - osc
     - 521
     - 668
     - 483
   * - divider_ends
     - 471
     - 463
     - 474
   * - logic (no corner)
     - 447
     -
     -

All these ran side by side, with a load of 6 to 14 on 8 cores. A submission
of the same tree before it failed in CI after 4359 s; what failed there was
not printed in the part of its output that could be read, and the run on a
clean clone above, on this 8-core machine, passed. The run's total CPU time was
not recorded; a machine with fewer cores would take longer in proportion.

A 2 ps step
-----------

A 2 ps maximum step serves every whole-transistor run at N = 10, where the
ring runs at 2.5 GHz. On the loop bench at tt with wire = 1 it gave the same
phase-error trace as 1 ps within 0.13 ps over 51 cycles (lock error
10.868 ps against 10.819 ps) in half the analysis time, and the loop bench now
runs at 2 ps (``--step-ps``).

Before using it where the ring runs at 4.5 GHz we ran the power bench at tt
(wire = 2, N = 18, band 11, vctrl 0.3745 V, 32 ns) once at each step on
2026-12-22 (``benches/power.py --corner tt --step-ps 1`` and ``--step-ps 2``).

.. list-table::
   :header-rows: 1

   * - Step
     - Ring frequency (GHz)
     - Power (mW)
     - Analysis time (s)
   * - 1 ps
     - 4.4974
     - 2.8341
     - 660
   * - 2 ps
     - 4.4964
     - 2.8341
     - 393

The frequency moves by 0.02 % and the power not at all, so the 2 ps step also
serves at 4.5 GHz for frequency and power. The signed-off power row ran at
1 ps until the cuts at the end of this page, and now runs at 2 ps. The two
runs shared the machine with other jobs, so the times carry the load of that
moment.

Split lock, agreement and model runs
------------------------------------

The lockc and agree benches each fit only what their runs need (the ring bands
around the N = 10 lock point, the pump and the detector) and run the whole
transistor top at a 2 ps step, two runs side by side. Single runs on
2026-12-22 (``python3 benches/lockc.py --corner C --jobs 2`` and the same for
``agree.py``, wire = 2, no other load on the machine beyond the other benches
being designed) took:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt (s)
     - ss (s)
     - ff (s)
   * - lockc (settling run 661 to 672 s, offset runs 265 to 286 s)
     - 1207
     - 1349
     - 1338
   * - agree (each transistor run 1290 to 1380 s of analysis)
     - 1602
     - 1733
     - 1802

The model bench now also runs the mismatch of the detector and pump at every
corner (ten seeds, 676 s at ss with two processes) and the noise budget at tt
(376 s with two processes, fit excluded). Their bench time-outs (90 minutes
for model and lockc, 110 for agree) leave room for the load of a whole CI run,
in which every bench and corner runs side by side.

Longer steps on the whole top
-----------------------------

To shorten the agree runs we ran the agree bench at tt with maximum steps of
3 and 4 ps (``benches/agree.py --corner tt --step-ps 3`` and ``--step-ps 4``,
2026-12-22, wire = 2) beside the 2 ps run of ``doc/agreement.rst``, and one
20 ns open-loop run of the whole top at tt at each step under
``/usr/bin/time``:

.. list-table::
   :header-rows: 1

   * - Step
     - Open-loop run, CPU (s)
     - Largest change of the transistors' e(k) against 2 ps (ps)
     - transistors_residual_ps
     - peak_error_pct, residual_error_pct
   * - 2 ps
     - 124
     -
     - 1.894
     - 4.96, 14.26
   * - 3 ps
     - 89
     - 0.08
     - 1.926
     - 6.75, 15.84
   * - 4 ps
     - 73
     - 0.17
     - 1.734
     - 1.52, 6.62

At tt both longer steps pass the 0.3 ps test of the plan. At ff, though, the
3 ps plain run stopped 54 ns in with "timestep too small" at the reference
driver, so every whole-top run keeps 2 ps (``--step-ps`` stays for such
trials). The residual moves by up to 8 % of itself between steps that all
pass that test, which is worth keeping in mind beside the 20 % limit of the
agreement rows.

Oversubscription costs wall time, not CPU
-----------------------------------------

signoff gives each bench one core and starts as many benches as there are
cores, while lockc, agree and model run two or three ngspice processes each,
so a whole CI run keeps 10 to 20 processes on 8 cores. Twelve copies of a
10 ns open-loop run of the whole top side by side on the 8 cores each used
68 to 71 s of CPU against 68 s alone (2026-12-22), and took 96 to 110 s of
wall time. The CPU work does not grow with the load, so the CI wall time is
set by the sum of the benches' CPU time over the cores, and each bench now
prints its own as ``cpu_s`` (its process and every ngspice run it waited for).

The whole CI run of the split lock, agreement, mismatch and noise work
(clean clone of commit 39aa0d3, 2026-12-22, 8 cores, nothing else running)
took 5003 s of wall time and ended ``SIGNOFF OPEN``. Each bench's own wall
and CPU time as it printed them (``run_s`` or ``wall_s``, and ``cpu_s``;
the prescaler and power benches print no wall time):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt wall / CPU (s)
     - ss wall / CPU (s)
     - ff wall / CPU (s)
   * - osc
     - 627 / 521
     - 772 / 629
     - 574 / 487
   * - prescaler
     - - / 125
     - - / 107
     - - / 145
   * - divider
     - 1382 / 1072
     - 1143 / 924
     - 1953 / 1371
   * - divider_ends
     - 995 / 557
     - 737 / 515
     - 623 / 542
   * - loop
     - 2321 / 1703
     -
     -
   * - power
     - - / 534
     -
     -
   * - model
     - 2519 / 2942
     - 1961 / 2275
     - 1890 / 2151
   * - lockc
     - 1359 / 1830
     - 1918 / 2161
     - 1853 / 2228
   * - agree
     - 2719 / 3998
     - 2635 / 3974
     - 2548 / 4092
   * - logic
     - 533 / 606
     -
     -

The benches' CPU times add up to 
35489 s, so the 8 cores were busy for
most of the run; the agree runs, which signoff starts late in its list, set
its end.

The whole CI run of the flow, faults and fractional work (clean clone of
commit 56d90d3, 2026-12-23, 8 cores, nothing else running) started at 02:43 UTC.
Every bench had finished by 04:34, 111 minutes in, with all 34 rows of the
spec check met. The faults check then took 1972 s, rerunning the model bench one
corner after another for the filter fault, and the run ended ``SIGNOFF PASS``
after 8605 s, past the 7200 s that CI allows. Each bench's own wall and CPU
time as it printed them (the prescaler and power benches print no wall time):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt wall / CPU (s)
     - ss wall / CPU (s)
     - ff wall / CPU (s)
   * - osc
     - 753 / 628
     - 912 / 747
     - 694 / 578
   * - prescaler
     - - / 147
     - - / 127
     - - / 164
   * - divider
     - 1665 / 1288
     - 1414 / 1107
     - 2413 / 1619
   * - divider_ends
     - 1095 / 689
     - 971 / 646
     - 1018 / 679
   * - divider_frac
     - 934 / 697
     - 696 / 600
     - 915 / 844
   * - loop
     - 3187 / 2080
     - 
     - 
   * - power
     - - / 650
     - 
     - 
   * - model
     - 2170 / 3773
     - 2150 / 2885
     - 2070 / 2757
   * - lockc
     - 1600 / 2217
     - 2721 / 2634
     - 2685 / 2685
   * - agree
     - 3781 / 4918
     - 3675 / 5149
     - 3264 / 5321
   * - logic
     - 685 / 796
     - 
     - 
   * - flow
     - 1119 / 1122
     - 
     - 

The benches' CPU times add up to 
47547 s, against 35,489 s in the run of
39aa0d3.

Cutting the CI run below 7200 s
-------------------------------

The run of 56d90d3 was CPU-bound for its first 111 minutes (47,547 s of bench
CPU on 8 cores) and then spent 1972 s in the faults check, where the filter
fault reran the model bench at all three corners, two at a time. These
changes followed, each measured on its own before the next whole run:

- **One ngspice a core over every bench.** ``sim.ngspice`` and the model's
  runs now wait for one of as many slots as the machine has cores (lock files
  under the temporary folder, so a fault's copy shares them). A 4 ns
  open-loop deck of the whole top (the agree bench's plain deck at tt) took
  27.4 s of CPU alone; four copies beside three or four other ngspice runs
  took 28.6 and 29.1 s each, and sixteen copies beside them (about 20
  runnable processes on 8 cores) 31.6 and 35.6 s each (2026-12-23, two tries
  each). That is 11 to 22 % more CPU when the machine is oversubscribed, unlike
  the twelve copies of the section above, so the earlier finding does not hold
  at the loads of a whole CI run. With the slots in place the model bench
  runs its fit's ring bands six at once, which only helps where the machine
  is idle, as in the faults check.
- **Mismatch at gear, 10 ps.** Ten seeds at ss took 154 s with two processes
  against 676 s at 2 ps, every static phase within 0.69 ps and every spur
  above -120 dBc within 0.15 dB (``doc/mismatch.rst``).
- **Settling run at gear, 10 ps.** 28 cycles of the ss settling deck took
  94 s against 211 s, its phase errors within 0.15 ps (``doc/agreement.rst``).
  The lockc bench at ss then took 784 s and 1648 s of CPU, lock_error_ps
  6.904 against 6.921 in the CI run of 56d90d3 (``python3 benches/lockc.py
  --corner ss``, 2026-12-23, beside the model bench below).
- **Agreement runs of 46 edges after the step** in place of 61, which cuts
  each of the six whole-top runs of the agree bench from 263 ns to 203 ns
  (``doc/agreement.rst``).
- **The bias path's ring runs beside the kicked ring pair** in the noise
  budget, instead of after it.
- **The lock-point band search** in lockc and agree walks three bands at a
  time; at ss it had run one band after another from band 5 up to band 9.
- **The model-row fault aims at the jitter row**, which the specification
  sets at tt alone, so the faults check reruns the model bench once rather
  than at three corners. The filter fault it replaces (C1 written 7p, caught
  by peaking at 5.98 dB at ff in the run of 56d90d3) is no longer planted.
  Its replacement writes the ring's bias-filter resistor Rfix as 40 where
  40Meg is meant; on a patched copy the model bench at tt printed a jitter
  estimate of 9.885 ps (bias path 9.802 ps) with every other figure as
  before, in 648 s (``python3 benches/model.py --corner tt``, 2026-12-23).

The model bench at tt with all of these (``python3 benches/model.py
--corner tt``, 2026-12-23, beside the lockc run above) took 721 s and
2299 s of CPU against 2170 s and 3773 s in the CI run of 56d90d3, with the
same figures (jitter_ps 1.878, static_phase_ps 71.12 against 71.42, spur_dbc
-84.47 against -84.49); its fit took 234 s and its noise budget 487 s.

The agree bench at ff with the shorter runs (``python3 benches/agree.py
--corner ff``, 2026-12-23, beside the fault trial above) took 1439 s and
3002 s of CPU against 3264 s and 5321 s in the CI run of 56d90d3. Each
transistor run took 1184 to 1187 s of analysis. The transistors' e(k) was the
same to the printed digit (peak 1.912 ps, residual 1.910 ps); the model's moved
by up to 0.04 ps (peak 1.626 against 1.610 ps, residual 1.568 against
1.555 ps), so peak_error_pct read 14.99 against 15.82 and residual_error_pct
17.92 against 18.57. In the whole CI run of a57b021 below, the same bench at ff
printed 15.82 and 18.57 again, the figures of 56d90d3, so the shorter runs did
not move them there; why the single run above differed by up to 0.04 ps on the
model's side was not found.

The whole CI run with these changes (clean clone of
commit a57b021, 2026-12-23, 8 cores, nothing else running) took 5091 s of wall
time and ended ``SIGNOFF PASS``, faults included. Each bench's own wall and
CPU time as it printed them (the prescaler and power benches print no wall
time):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt wall / CPU (s)
     - ss wall / CPU (s)
     - ff wall / CPU (s)
   * - osc
     - 763 / 598
     - 991 / 715
     - 568 / 567
   * - prescaler
     - - / 138
     - - / 119
     - - / 164
   * - divider
     - 1232 / 1190
     - 1079 / 1021
     - 1606 / 1429
   * - divider_ends
     - 738 / 479
     - 788 / 467
     - 895 / 491
   * - divider_frac
     - 967 / 518
     - 662 / 443
     - 912 / 617
   * - loop
     - 1801 / 1793
     - 
     - 
   * - power
     - - / 576
     - 
     - 
   * - model
     - 1996 / 2291
     - 2542 / 1601
     - 1492 / 1532
   * - lockc
     - 858 / 1551
     - 1176 / 1798
     - 1536 / 1830
   * - agree
     - 2100 / 2759
     - 2334 / 2851
     - 2113 / 2988
   * - logic
     - 673 / 553
     - 
     - 
   * - flow
     - 605 / 811
     - 
     - 

The benches' CPU times add up to 31,890 s against 47,547 s in the run of
56d90d3. The spec check took 4426 s, with the fractional divider run at ff
alone on the machine for its last 12 minutes (signoff starts the project's own
rows last), and the faults check 635 s, the model bench at tt for the jitter
fault setting its length. The four faults run after every bench has finished,
each in its own copy of the project.

The whole CI run of the main-branch balanced pump and the divider's reset
synchroniser (clean clone of commit 75fba57, 2026-12-23, 8 cores, nothing
else running) took 5270 s of wall time and ended ``SIGNOFF PASS``: spec
check 4454 s with 38 of 38 rows met, faults 779 s with 4 of 4 caught. The new
pump bench runs at every corner, and the benches' CPU times add up to
33,120 s. Each bench's own wall and CPU time as it printed them:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt wall / CPU (s)
     - ss wall / CPU (s)
     - ff wall / CPU (s)
   * - osc
     - 541 / 533
     - 642 / 639
     - 517 / 498
   * - prescaler
     - - / 133
     - - / 111
     - - / 150
   * - divider
     - 1476 / 1189
     - 1125 / 1028
     - 1728 / 1439
   * - divider_ends
     - 653 / 487
     - 637 / 489
     - 1490 / 543
   * - divider_frac
     - 1057 / 556
     - 720 / 523
     - 785 / 736
   * - loop
     - 1762 / 1756
     - 
     - 
   * - power
     - - / 540
     - 
     - 
   * - model
     - 1713 / 2279
     - 1569 / 1600
     - 2725 / 1537
   * - lockc
     - 848 / 1583
     - 1016 / 1729
     - 1604 / 1790
   * - agree
     - 1865 / 3002
     - 2472 / 3046
     - 2504 / 3265
   * - pump
     - 793 / 431
     - 601 / 482
     - 447 / 439
   * - logic
     - 736 / 587
     - 
     - 

Cutting the CI run toward 3600 s
--------------------------------

The run of 75fba57 spent 4454 s in the spec check on 33,120 s of bench CPU and
779 s in the faults check. Each change below was measured on its own, on one
bench or one of its decks at tt, with at most three ngspice runs of ours on the
machine beside other jobs (2026-12-23). Figures were compared on the same
deck run both ways.

- **KLU in the whole-top transients.** ``top.deck`` (loop, power, lockc and
  agree) now sets ``.options klu``. The loop bench's lock deck at tt took
  1260.6 s of analysis with KLU against 1280.6 s with the default solver, at
  108,295 time points either way, and its phase-error trace agreed within
  0.0003 ps (lock_error_ps 11.1795 against 11.1797). The power deck at 1 ps
  took 384.7 s against 419.1 s with the same figures to the printed digit and
  nearly the same iterations (98,233 against 98,576), so part of that 8 % may
  be the load. On long runs at 2 ps the saving is thus about 2 %, not the
  6.5 % of the tool notes, most of which came from the operating point. A
  whole loop bench with KLU (``python3 benches/loop.py --corner tt``) printed
  lock_error_ps 11.179 (11.18 in the CI run of 75fba57) for 1612 s of CPU,
  and the agree bench (``python3 benches/agree.py --corner tt --jobs 2``)
  printed transistors_peak_ps and transistors_residual_ps 1.574, as in that CI
  run, with 1170.6 and 1168.7 s of analysis for its two step runs and 2896 s
  of CPU in all. The lockc bench (``python3 benches/lockc.py --corner tt
  --jobs 2``) printed count_error 0 and sign_ok 1 for 1551 s of CPU, with
  298 and 299 s of analysis for its offset runs. Its lock_error_ps read 3.833
  against 3.828 in that CI run. That figure comes from the split settling run,
  which KLU does not touch, and whose model files changed since.
- **The power bench at 2 ps over 10 to 22 ns.** The ring is steady 6 ns
  after the start, and on the same 32 ns runs the window of 10 to 22 ns read
  total_mw 2.8485 against 2.8487 from 20 to 32 ns, at 1 ps and at 2 ps alike
  (the 2 ps step is the one checked at 4.5 GHz above). ``python3
  benches/power.py --corner tt`` went from 544 s of CPU (total_mw 2.8487,
  fout_ghz 4.4974) to 276 s (total_mw 2.8485, fout_ghz 4.4963), its deck from
  419.1 to 136.2 s of analysis.
- **KLU in the divider decks.** The 5.5 GHz deck at tt (``python3
  benches/divider.py --corner tt --frequencies 5.5 --no-ends``) took 192 s of
  CPU against 200 s, with 34,456 time points either way, and the 2 GHz deck
  267 s against 293 s, with 45,104 points against 45,105. Both passed 23 of
  23 ratios with the same mc slack and the last divided edge within 1 fs.
- **KLU in the noise budget's ring pair**, taken out again. The clean ring
  run took 341 s against 358 s and the kicked run 305 s against 318 s, with
  every kick's delay within 1e-5 ps. In the whole CI run of 33bff0d, though,
  the jitter fault's copy (Rfix written 40) stopped in the clean run's
  operating point with "timestep too small", so the fault gave no figure
  instead of a failing one. The same deck without KLU passed its operating
  point. The ring pair and the .noise decks keep the default solver.
- **Benches ordered by CPU time** in ``signoff/mbatspc.toml``, agree, model,
  lockc and loop first, so that no long bench starts last. Whether signoff
  starts benches in the file's order has not been checked, since the whole
  CI was not run.

Three cuts were tried and not taken. KLU gave the pump bench nothing: its
match deck at tt (code 5) took 71.6 s against 70.7 s, and its balance deck
124 s against 109 s. A divider maximum step of T/25 in place of T/50 at
2 GHz cut 45,105 time points to 39,803 and saved 2 % (293 s against 287 s),
because the charge tolerance of 1e-16 C sets the step on every edge.
The bench stays at T/50. The pump's match decks let the balance settle
60 ns before each pair of pulses. In the match waveforms of an earlier run,
the idle current at ss still moved by 0.4 to 0.8 nA between 40 and 55 ns after
a vctrl step, so the settling time was not shortened.

Taken over the benches of the run of 75fba57, the power bench saves about
270 s, KLU about 190 s on the whole-top runs (about 11,800 s of their
analysis) and about 420 s on the three divider benches (6 % of 6970 s), and
the ring pair about 30 s (since taken out). That is about 880 s, which leaves the estimated bench
CPU near 32,200 s, far above the 18,000 s that a 3600 s CI run on 8 cores
needs.

The model's own step changes (``doc/model.rst``) go the other way. The short
steps after the ring crossings that can launch a divided edge, the time point
at each pump ramp's end and the 60 ps d_cosim delay made every model run with
the RTL about twice as long: the N = 18 lock run at tt took 158 s of CPU
against 63 s before them. On full benches (2026-12-24, on a copy of the
working tree beside other jobs) the logic bench took 1314 s of CPU against
639 s on the earlier model (``python3 benches/logic.py --jobs 1``), and the
model bench at ss 2652 s against 1600 s in the CI run of 75fba57 (``python3
benches/model.py --corner ss --jobs 4``), with every row figure met. That
adds about 4000 s to the estimate, so the next whole CI run is expected to
take longer than the last, not shorter.

The whole CI run of the controller, model and main-job work (clean clone of
commit 33bff0d, 2026-12-24, 8 cores, nothing else running) took 5971 s of
wall time and ended ``SIGNOFF FAIL``: the spec check took 4943 s with 37 of
38 rows met (monitor_detect read 4 µs at tt and ss, ``doc/failures.rst``),
and the jitter fault gave no figure (above). The benches' CPU times add up
to 37,206 s against 33,120 s in the run of 75fba57, the model's finer steps
outweighing the cuts. Each bench's own wall and CPU time as it printed them:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt wall / CPU (s)
     - ss wall / CPU (s)
     - ff wall / CPU (s)
   * - osc
     - 621 / 582
     - 743 / 732
     - 720 / 573
   * - prescaler
     - - / 125
     - - / 110
     - - / 146
   * - divider
     - 1246 / 1195
     - 1064 / 1058
     - 1680 / 1447
   * - divider_ends
     - 1343 / 544
     - 729 / 522
     - 706 / 600
   * - divider_frac
     - 722 / 587
     - 663 / 485
     - 732 / 714
   * - loop
     - 1569 / 1691
     -
     -
   * - power
     - - / 262
     -
     -
   * - model
     - 2881 / 3171
     - 2697 / 2444
     - 2724 / 2502
   * - lockc
     - 1085 / 1630
     - 1276 / 1621
     - 996 / 1600
   * - agree
     - 1943 / 3146
     - 3248 / 3039
     - 2663 / 3341
   * - pump
     - 497 / 440
     - 644 / 482
     - 475 / 432
   * - logic
     - 1692 / 1263
     -
     -
   * - flow
     - 538 / 722
     -
     -

The CI run of 8939000 and the logic bench's time-out
----------------------------------------------------

The next submission (commit 8939000, the monitor's watch on top of 33bff0d)
failed in CI after 6324 s. The part of its output that could be read names
only the faults check, where the lock-detector fault could catch nothing
because ``spec:logic_bench`` failed without the fault too; which spec rows
failed was not in that part. On a clean clone of 8939000 on this machine the
logic bench (``python3 benches/logic.py --jobs 2``, 2026-12-24, beside other
runs) passed all 30 cases in 885 s of wall time and 1719 s of CPU. In the CI
run of 33bff0d it had taken 1692 s of wall time against its 30-minute
time-out, so the likely cause is that time-out under the load of the whole
run; it was not confirmed, since the failing run's log is not here. The
bench's time-out is now 60 minutes and it runs three cases at once.

Cuts after the run of 33bff0d
-----------------------------

Each change was measured alone at tt on 2026-12-24, on a copy of the working
tree, with two to four other ngspice runs of ours on the machine.

- **Short model steps at one crossing a divided cycle.** The ring's ``fine``
  input is now tc and q1 and not q2, the one crossing that raises the
  prescaler's output while tc is high, instead of tc alone (three or four
  crossings). On the N = 18 lock deck of the CI run of 33bff0d this cut the
  accepted points from 1,172,105 to 724,251 and the analysis from 218 to
  158 s, with the lock flag at the same instant and every divided edge from
  lock on the same to the printed digit (``doc/model.rst``). The model bench
  at tt (``python3 benches/model.py --corner tt --jobs 3``) then gave every
  figure of that CI run again except bw_min_mhz 5.224 against 5.242,
  bw_max_mhz 5.321 against 5.333 and peaking_db 0.3909 against 0.3906, and
  detect_us 1.428 against 4 from the monitor's watch. Its model runs took
  1243 s of analysis against 1493 s, the 66 µs quiet run 448 against 544 s.
- **Agreement runs of 42 edges after the step** in place of 46
  (``doc/agreement.rst``), about 8 % of each of the six whole-top step runs,
  some 600 s of CPU over the three corners.
- **One lock-point band and open-loop pair for lockc and agree.** Both benches
  fit the same ring band around the N = 10 lock point and run the same
  open-loop pair of the whole top at a corner. Under signoff the first bench
  to reach each of them runs it under a file lock in signoff's run folder and
  the other reads its result (``sim.shared``, keyed by the arguments, the
  corner header and netlist less their comment lines, and every source file).
  Run as two processes with signoff's folders, header and netlists of the
  CI run of 33bff0d at tt, the first took 594 s of CPU for the band and the
  pair, and the second 0.8 s, with the same band 4, preset 0.383049 V and
  2.1015 GHz/V as that CI run. A bench run by hand computes its own.
- **One run of the ring's 16 bands for osc and model.** The osc bench now
  takes its rows from the model fit's ring runs (``fit.ring_runs``, shared in
  the same way), whose window floors come from bands 0, 8 and 15 rather than
  from the band below. ``python3 benches/osc.py --corner tt --jobs 3`` gave
  fmin_ghz 1.4927 and tuning_min_pct 20.53 as in the CI run of 33bff0d,
  fmax_ghz 6.6285 against 6.6283, overlap_min_pct 58.43 against 58.47,
  kvco_ghz_per_v 3.4634 against 3.4612 and power_mw 3.0071 against 3.0095.
  In CI the model bench starts after the osc bench has finished, so its fit
  no longer runs the 16 bands (fit_s 1004 s at tt in the CI run of 33bff0d).

- **The loop bench takes the same band and pair at tt.** It used to find its
  band from three-point ring runs and its first guess from a five-point run,
  then ran its own open-loop pair. It now asks for the band and the pair that
  lockc and agree use. ``python3 benches/loop.py --corner tt`` (2026-12-24,
  beside the start of a whole CI run) gave the preset 0.383049 V against
  0.383044 V, 2.1015 against 2.0969 GHz/V, code 2 as before, and
  lock_error_ps 11.358 against 11.179 in the CI run of 33bff0d. The lock run
  itself is unchanged.

- **Inputs and decks side by side in the divider and pump benches.** The
  divider benches ran their inputs one after another and the pump bench its
  thirteen decks, and divider_ends, divider_frac and pump are the last
  benches that signoff starts, so the end of the spec check waited for them
  on a machine that was otherwise idle. Each input now runs in a folder of its
  own, three at a time (``--jobs``), and the pump's decks three at a time in
  its folder, each with its own files. ``python3 benches/divider.py --corner tt
  --frequencies 5.5 --jobs 3`` (with both ends) printed the same figures as
  the divider and divider_ends benches of the CI run of 8e3d26e below (ends_ok
  46, end_low_ghz 1.4927, end_high_ghz 6.6285, mc_slack_ps 414.3, power_mw
  0.0192) in 485 s of wall time; ``python3 benches/pump.py --corner ss``
  printed every figure of that run's pump bench at ss to the digit, in 329 s
  against 670 s.

Together these are expected to save roughly 5000 s of the 37,206 s of bench
CPU of the run of 33bff0d, which still leaves the run well above 3600 s of wall
time; the next whole CI run gives the figure.

The whole CI run of these cuts but the last two (clean clone of commit 8e3d26e,
2026-12-24, 8 cores) took 7153 s of wall time and ended ``SIGNOFF PASS``: the
spec check took 5821 s with 38 of 38 rows met, and the faults check 1287 s
with 4 of 4 caught, the jitter fault's model bench at tt setting its length.
It ran within 47 s of the 7200 s that CI allows. A loop bench of ours ran
beside its first 35 minutes on one core.

The machine was slower than in the run of 33bff0d: the prescaler bench, which
no change touched, took 560 s of CPU over its three corners against 381 s,
and the agree bench's plain run at tt took 5.55 ms of CPU per Newton iteration
against 4.23 ms. Counts compare better than seconds between these two runs.
That run took 94,511 time points and 297,694 iterations against 102,559 and
322,956 with 46 edges, 7.8 % fewer, and its figures came out the same
(transistors_peak_ps and transistors_residual_ps 1.574, peak_error_pct 15.00
against 15.01). The benches' CPU times add up to 42,026 s against 37,206 s.
The ring runs of osc and model were not shared in this run: signoff gives
osc a netlist of four cells and model one of eight, so their keys differed.
The key now holds only the subcircuits that a ring deck reaches.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt wall / CPU (s)
     - ss wall / CPU (s)
     - ff wall / CPU (s)
   * - osc
     - 791 / 782
     - 1276 / 913
     - 776 / 753
   * - prescaler
     - - / 172
     - - / 173
     - - / 215
   * - divider
     - 1655 / 1531
     - 1634 / 1353
     - 1968 / 1820
   * - divider_ends
     - 1243 / 612
     - 987 / 545
     - 760 / 642
   * - divider_frac
     - 628 / 620
     - 578 / 572
     - 1017 / 890
   * - loop
     - 2320 / 2367
     -
     -
   * - power
     - - / 341
     -
     -
   * - model
     - 3043 / 3540
     - 3267 / 2556
     - 2975 / 2537
   * - lockc
     - 1528 / 1452
     - 2156 / 2182
     - 2095 / 2310
   * - agree
     - 2357 / 3176
     - 2381 / 3149
     - 2693 / 3013
   * - pump
     - 586 / 534
     - 670 / 613
     - 632 / 632
   * - logic
     - 1761 / 1065
     -
     -
   * - flow
     - 694 / 966
     -
     -

The logic bench needed 1761 s of wall time for 1065 s of CPU, its model cases
waiting for ngspice slots, past the old 30-minute time-out's margin again. The
last benches to start were divider_ends, divider_frac and pump, from 61 to 87
minutes in, and pump at ff ended the spec check alone on the machine.

The whole CI run with every cut on this page (clean clone of commit 4cae6d2,
2026-12-24, 8 cores, nothing else running) took 5171 s of wall time and ended
``SIGNOFF PASS``: the spec check took 3958 s with 38 of 38 rows met, every
figure the same as in the run of 8e3d26e, and the faults check 1174 s with 4
of 4 caught. The benches' CPU times add up to 29,768 s against 37,206 s in the
run of 33bff0d and 42,026 s in that of 8e3d26e (on a slower machine: the
prescaler bench took 387 s over its corners here against 560 s there). The
agree bench's plain run at tt took the same 94,511 time points as in the run
of 8e3d26e, in 1086 s of analysis against 1652 s. The model bench read the
osc bench's ring runs at every corner, and lockc, agree and loop shared their
band and open-loop pair. The run is still 1571 s above the hour, so the
ci-time item stays open.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt wall / CPU (s)
     - ss wall / CPU (s)
     - ff wall / CPU (s)
   * - osc
     - 608 / 534
     - 806 / 590
     - 603 / 506
   * - prescaler
     - - / 131
     - - / 107
     - - / 149
   * - divider
     - 518 / 1141
     - 434 / 969
     - 569 / 1291
   * - divider_ends
     - 1386 / 498
     - 378 / 507
     - 411 / 619
   * - divider_frac
     - 1150 / 595
     - 294 / 480
     - 647 / 700
   * - loop
     - 1657 / 1599
     -
     -
   * - power
     - - / 257
     -
     -
   * - model
     - 1665 / 2042
     - 2182 / 1294
     - 1734 / 1410
   * - lockc
     - 976 / 1059
     - 1997 / 1674
     - 1187 / 1575
   * - agree
     - 1331 / 2237
     - 1958 / 2310
     - 1974 / 2456
   * - pump
     - 341 / 395
     - 406 / 507
     - 350 / 444
   * - logic
     - 1592 / 919
     -
     -
   * - flow
     - 570 / 773
     -
     -

