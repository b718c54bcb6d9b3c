Lock on transistors and agreement with the model
================================================

The whole transistor loop runs from a preset only at tt (the loop bench,
1563 s in the CI run of commit b3012c2), so lock at every corner is shown by
two split runs (the ``lockc`` bench), and the fitted model is compared with the transistors on a 20 ps
reference step (the ``agree`` bench). Both benches work at N = 10 (2.5 GHz),
use the pump code that the trim rule gives for the gain they measure, and
measure every block they need at their own corner before anything else, so
nothing is carried over from another bench or corner. The code is in
``mbatspc/lockrun.py`` (runs), ``mbatspc/paired.py`` (measurements) and
``mbatspc/top.py`` (the whole-top deck, shared with the loop bench).

Set-up shared by both benches
-----------------------------

Each bench first finds its band. The ring bench's own run (``ring.run_band``,
the ring with its loop loads and the bias block) is made at 0.20, 0.275,
0.35, 0.425 and 0.50 V for the nominal band and its two neighbours, and more
bands are added until the band whose curve passes 2.5 GHz nearest vmid has
both of its neighbours measured. A least-squares cubic through that band's
five points (``fit.fit_band``) gives a first guess of the lock point.

The bench then runs the loop bench's own open-loop pair on
``spice/mbatspc.sp``: vctrl and C1 are preset by ``.ic`` at the guess and
4 mV above it, the detector is held off, and each run lasts 20 ns. The pair
gives the preset (interpolated to 2.5 GHz), the ring's gain there, the
divided edge times at the preset and the delay of the reference driver. The
pump code is ``trim.code_for_gain`` of that gain, as in the loop bench.

Every closed-loop run of the whole top starts from that preset, enables the
detector 0.5 ns after the first divided edge past 8 ns, and places each
reference edge at the detector's pin on a divided edge that the pair
predicts, so it starts in lock. The reference is a PWL source with 20 ps
edges through 1 kOhm and two inverters, and the maximum step is 2 ps
(``doc/run_time.rst``). Every run has a folder of its own.

Split lock runs (lockc)
-----------------------

Settling run
~~~~~~~~~~~~

The settling run keeps the ring and the divider behavioural and puts the
detector, the pump and the bias on transistors:

.. list-table::
   :header-rows: 1

   * - Part
     - Source
   * - Ring
     - ``model/ring_phase.va`` with the matched cubic (below)
   * - Prescaler and counters
     - the XSPICE divider of ``model/loop.sp`` (93 ps from the ring's crossing to div_d)
   * - Detector, pump, bias
     - ``spice/pfd.sp``, ``spice/cp.sp``, ``spice/bias.sp``, with the ring's iosc diode as the bias load
   * - Filter
     - ``spice/lpf.sp``
   * - Drivers
     - ref_d through 1 kOhm and two inverters, div_d through two inverters, each bridge with 10 ps edges

The deck is ``model/loop.sp`` with the model's pump source taken out of
``fit.sp`` and the transistor blocks added to ``control.sp``, so the
model's own detector is left driving nothing. The ring runs on the band's
cubic moved by a straight line, so that it passes 2.5 GHz at the pair's
preset with the pair's gain there (the matched cubic). Only that band is
fitted, and the fixed codes never select another.

The run starts with vctrl and C1 at the lock point and the first reference
edge 100 ps ahead of a divided edge at the pins, which an open-loop run of
the same deck places. It then runs 120 reference cycles, and
``lock_error_ps`` is the largest phase error over the last ten, read at the
detector's pins. With the transistor pump on vctrl, maximum steps of 50, 10
and 5 ps each stopped some trial run with "timestep too small" at the end of
a pump pulse, with trap or gear integration at the default charge tolerance,
so the run first stepped at 2 ps like the transistor runs. It now runs with
gear integration, chgtol = 1e-16 C (near the node charges, as the divider
bench does) and a 10 ps maximum step: on the first 140 ns (28 cycles) of the
settling deck of the CI run of 56d90d3 at ss, its phase errors lay within
0.15 ps of trap at 2 ps, and 5 ps gave the same within 0.15 ps, while the
analysis took 94 s against 211 s at 2 ps (one run each, 2026-12-23, on a
machine with about five other processes).

Ten cycles on transistors
~~~~~~~~~~~~~~~~~~~~~~~~~

From the same preset the whole top runs twice for ten reference cycles, with
every reference edge moved 20 ps later (+d) in one run and 20 ps earlier (-d)
in the other, so the two decks are identical up to the first reference edge.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``count_error``
     - largest \|ring cycles between consecutive divided edges - 10\| over both runs, every divided edge after 8 ns; a ring rise in (d[k], d[k+1]] counts for the interval ending at d[k+1]
   * - ``charge_plus_fc``, ``charge_minus_fc``
     - net pump charge, C1 times the change on C1's node plus C2 times the change on vctrl (both times cscale), from 2 ns before the first reference edge to half a cycle after the tenth
   * - ``sign_ok``
     - 1 when charge(+d) - charge(-d) is negative

A late reference leaves the divided clock ahead, so the pump must pull vctrl
down to slow the ring. The charge is read between the same two instants in
both runs, and the start's own drift cancels in the difference.

Agreement with the model (agree)
--------------------------------

The transistor top and the model each run twice from one state in lock, once
as is and once with every reference edge from the third one on moved 20 ps
later. Each run goes on until 46 divided edges have followed the step. With k
counted from the divided edge that pairs with the first moved reference edge,

    e(k) = (div_step(k) - div_plain(k)) - (ref_step(k) - ref_plain(k)),

so e(0) = -20 ps and e(k) settles to zero. The peak is the largest value of
e(k) past zero for k below 46, and the residual is e(40). Up to the CI run of
56d90d3 the runs went on to 61 edges and the peak was taken below 60; it lay at
k = 34 to 41 on both sides at every corner there (at ff the transistors' e(k)
stood within 0.01 ps of its peak from k = 39 to 43), so 46 edges hold it and
save a quarter of each transistor run. The error figures
are \|model - transistors\| / \|transistors\| x 100. The bench fails when
the two runs of a side differ by more than 0.05 ps at any divided edge before
the step.

On transistors, edges are the linearly interpolated vdd/2 crossings of the
2 ps time points at the detector's pins. A cubic through the four points
around each crossing moved e(k) by at most 0.006 ps at every corner. In the model the
edges are the divider's digital events, which the known-answer test of
``doc/model.rst`` puts within 0.1 ps.

Model fit
~~~~~~~~~

The fit follows what the loop sees rather than the static figures alone.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
     - Fit
   * - Ring
     - ring bench at five points (above) and the top's own open-loop pair
     - the matched cubic
   * - Pump
     - DC sweeps of ``fit.pump_static``, then ``fit.detector_pump`` at the preset vctrl and the trim code
     - the DC currents scaled to the charge per unit phase error at that point
   * - Reset width
     - the same detector run
     - delay of the model's reset gate
   * - Filter
     - none
     - ``spice/lpf.sp`` itself

The model runs from its own lock point, with the reference placed on the
divided edges of an open-loop model run. The bench also runs the model with
the ring bench's cubic unmatched and prints that peak and residual as a
comment, to show what the match changes.

Design review L6 found the transistor loop faster than a linear loop built
from static figures. ``doc/model.rst`` traced that case to a C1 preset about
0.2 mV from lock, and the paired runs cancel such a start. The static
figures themselves came close to what the loop sees. The ring bench's cubic
gave 2.1158, 1.9154 and 2.5668 GHz/V at the preset against 2.1039, 1.9241
and 2.5251 GHz/V from the top's own pair (tt, ss, ff), and the pump's charge
per phase error was within 0.8 % of its DC current at every corner. The match
therefore moved the model's figures by at most 0.06 ps, and at ff it moved
them away from the transistors (see the last column below).

Both sides agree within 0.2 ps up to k = 30 at every corner in these runs.
After that the transistors' e(k) stays 0.4 to 0.5 ps above the model's until
k = 60, which sets most of the residual error. A detector and pump run at tt
with pin offsets from -31.5 to -1.5 ps gave the same 12.24 µA of charge per
phase error as the wide offsets, so the pump's gain near zero error is not the
cause.

With the main-branch balanced pump the ff run missed both rows (peak and
residual 20.50 and 20.22 %, ``python3 benches/agree.py --corner ff``,
2026-12-23, with the model at its usual 50 ps step). The model side of that
run and of the tt and ss runs of the same day was then run again on the same
fits and against the same transistor e(k) at other maximum steps (a script
outside the project, not committed, calling ``lockrun.model_step_error``):

.. list-table:: peak_error_pct, residual_error_pct against the model's maximum step (2026-12-23)
   :header-rows: 1

   * - Corner (transistor peak, e(40))
     - 50 ps
     - 10 ps
     - 5 ps
     - 3 ps
   * - tt (1.574, 1.574 ps)
     - 12.78, 11.81
     - 5.42, 12.71
     - 8.80, 4.56
     - 21.09, 19.99
   * - ss (2.525, 2.525 ps)
     - 0.97, 3.94
     - 1.55, 12.48
     - 4.18, 1.33
     - 6.59, 0.78
   * - ff (1.975, 1.873 ps)
     - 20.50, 20.22
     - 21.01, 23.23
     - 14.37, 10.07
     - 0.73, 1.32

The model's figures are not converged in its step. Between 50 and 3 ps its
tail at ff rose by 0.4 ps, about the gap that the transistors held above the
model in the runs above, while at tt it rose past the transistors. At 2, 3
and 5 ps single divided edges of the model land 2 to 6 ps off their
neighbours (tt at 2 ps, k = 27, and at 3 ps, k = 35; ss at 3 ps, k = 42, and
at 5 ps, k = 6; ff at 3 ps, k = 38), the same kind of event as the time
reversals that d_cosim reports. The agreement's model runs now step at 5 ps
(``lockrun.AGREE_STEP``), where no such edge fell on the peak or on e(40) in
these runs, and every other model run keeps 50 ps. This is a setting chosen
from the table, not a converged result, so the step error and the stray edges
stay listed in ``signoff/pending`` (agree-model-step).

Results
-------

Each row below is one run of ``python3 benches/<bench>.py --corner <corner>
--jobs 2``, made on 2026-12-22 with wire = 2.

.. list-table:: lockc
   :header-rows: 1

   * - Corner
     - Band
     - Preset (V)
     - Kvco (GHz/V)
     - Code
     - Settling: first error, within 20 ps after
     - lock_error_ps
     - charge +d / -d (fC)
     - count_error
     - sign_ok
   * - tt
     - 4
     - 0.3830
     - 2.104
     - 2
     - 100.1 ps, 63.9 ns
     - 7.17
     - -1.802 / 2.212
     - 0
     - 1
   * - ss
     - 8
     - 0.3452
     - 1.924
     - 4
     - 100.0 ps, 67.9 ns
     - 6.92
     - -1.759 / 2.230
     - 0
     - 1
   * - ff
     - 0
     - 0.3096
     - 2.525
     - 0
     - 99.9 ps, 59.9 ns
     - 6.90
     - -1.837 / 2.177
     - 0
     - 1

.. list-table:: agree
   :header-rows: 1

   * - Corner
     - Band
     - Code
     - Peak, transistors / model (ps)
     - Residual e(40), transistors / model (ps)
     - peak_error_pct
     - residual_error_pct
     - Unmatched model: peak / residual (ps), errors (%)
   * - tt
     - 4
     - 2
     - 1.978 / 1.880
     - 1.894 / 1.623
     - 4.96
     - 14.26
     - 1.885 / 1.595, 4.7 / 15.8
   * - ss
     - 8
     - 4
     - 2.867 / 2.878
     - 2.595 / 2.446
     - 0.40
     - 5.75
     - 2.890 / 2.459, 0.8 / 5.2
   * - ff
     - 0
     - 0
     - 1.912 / 1.626
     - 1.910 / 1.568
     - 14.99
     - 17.92
     - 1.680 / 1.598, 12.1 / 16.3

.. image:: plots/agree_tt.png

The plot shows e(k) of the tt run above, drawn from its table
(``build/run/agree/tt/agree_tt.csv``) by ``python3 -m mbatspc.plot_agree
build/run/agree/tt/agree_tt.csv doc/plots/agree_tt.png``.

Run time
--------

The runs above went two benches at a time, each with two ngspice processes,
beside other jobs on the machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt (s)
     - ss (s)
     - ff (s)
   * - lockc, wall
     - 1207
     - 1349
     - 1338
   * - lockc, each offset run's analysis
     - 265
     - 270
     - 286
   * - lockc, settling run's analysis
     - 661
     - 670
     - 672
   * - agree, wall
     - 1602
     - 1733
     - 1802
   * - agree, each step run's analysis
     - 1297
     - 1288
     - 1379

At ss the band search ran eight bands before it reached band 8, two at a time. With the default of
three processes the settling run goes beside the two offset runs, and the
model side beside the two step runs.
