Closing the loop
================

The loop was first closed on behavioural blocks around the real R, C1 and C2,
and the blocks were then swapped for transistors one at a time, each swap
locking before the next. The last step is the whole transistor top, which is
the loop bench that CI runs.

Behavioural loop and swaps
--------------------------

``make swaps`` (``python3 -m mbatspc.swaps``) runs the behavioural loop at
N = 14 (3.5 GHz) at tt. The ring is an XSPICE ``d_osc`` whose frequency rises
by Kvco = 14 x 1.7e8 Hz/V about vmid, the divider is a ``d_fdiv``, the detector
is two ``d_dff`` with a 50 ps reset delay, and the pump is a current of
15 µA. Each stage first runs open loop to find the divided edges, then enables
the detector one divided cycle ahead of a reference edge placed 100 ps before
the next divided edge, and prints the largest phase error over the last ten
reference cycles.

.. list-table::
   :header-rows: 1

   * - Stage
     - On transistors
     - Cycles after the step
     - Lock error (ps)
   * - 0
     - nothing (ideal R, C1, C2)
     - 50
     - 9.24
   * - 1
     - filter
     - 50
     - 9.38
   * - 2
     - filter, pump and bias
     - 40
     - 10.01
   * - 3
     - and the detector
     - 40
     - 12.72
   * - 4
     - and the divider
     - 40
     - 13.29

The figures come from ``make swaps`` runs at tt on 2026-12-21, stages 0 and 1
with ``--cycles 50`` and stages 2 to 4 with ``--cycles 40``. With the ring
preset exactly at lock, a 100 ps step falls below 10 ps in about 20 cycles and
then leaves a slow tail of about -9 ps near cycle 40, set by the zero at
0.26 MHz. Stage 2 did not lock at its first try, and stage 4 at first stopped
in its operating point; both are in ``doc/failures.rst``.

The ring and the output buffer went in together, as the whole transistor top.
A separate stage with the transistor ring and no buffer was not run.

Loop bench
----------

``benches/loop.py`` runs ``spice/mbatspc.sp`` whole, at N = 10 (2.5 GHz), with
the pump code chosen by the controller's trim rule from the gain that its own
open-loop pair measures (``mbatspc/trim.py``), and a 2 ps maximum step
(``doc/run_time.rst``). We chose N = 10 because the cost of a step sets the run
time (``doc/run_time.rst``) and the lowest ratio has the fewest ring edges per
reference cycle. The reference comes from a pulse with 20 ps edges through
1 kOhm and a pair of inverters, and ``clk_out`` drives 20 fF.

The bench works in three steps:

1. The band is the one whose curve, from the ring bench with its loop loads,
   passes 2.5 GHz nearest vmid, and that curve gives a first guess of vctrl.
2. Two open-loop runs of the very same deck (the detector held off) read the
   ring's frequency with vctrl and C1 preset at the guess and 4 mV above it.
   The preset is interpolated from the two, and so are the divided edge times.
   Their difference gives the ring's gain, from which the trim rule picks the
   pump code, as the controller does from its two counts.
3. The lock run starts from that preset, enables the detector after a
   divided edge, and places the first reference edge 100 ps ahead of the next
   one. It runs 50 reference cycles and prints ``lock_error_ps``, the largest
   phase error over the last ten.

Phase error is the time of a divided rising edge at the detector's ``div``
pin less that of its reference edge at the ``ref`` pin, both at vdd/2
(``mbatspc.measure``), so it is positive when the divided clock lags.

In the CI run of commit 83c8648 (2026-12-22, wire = 1, pump code 5, 1 ps
step) the bench chose band 4, preset vctrl and C1 at 0.3490 V, started with a
phase error of 100.7 ps and ended with ``lock_error_ps`` = 10.82 against the
20 ps limit.

In the CI run of commit b3012c2 (2026-12-22, wire = 2 at every net, 2 ps step)
it chose band 4 and preset vctrl and C1 at 0.3830 V (the ring read
2.5019 GHz open loop there). The open-loop pair gave 2.10 GHz/V, a count
difference of 86.0 for the controller's two 512-cycle counts, and the trim rule
chose code 2. The loop started at 100.2 ps and ended with ``lock_error_ps`` =
13.97. The error crosses zero about 21 cycles after the step, reaches its
far-side peak of -14.9 ps near cycle 35 and decays slowly after it (-11.4 ps at
cycle 50), which is the tail of the filter zero; doc/model.rst gives the cause
of that tail (C1 preset about 0.2 mV from its value in lock). The plot in
``doc/plots/lock_tt.png`` was made from that run's ``lock.csv`` by
``python3 -m mbatspc.plot_lock``.

An earlier trial of the same bench with 35 cycles after the step read 16.8 ps
over its last ten cycles, at the bottom of that tail, so the run was
lengthened to 50 cycles.
