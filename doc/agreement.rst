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
later. Each run goes on until 42 divided edges have followed the step. With k
counted from the divided edge that pairs with the first moved reference edge,

    e(k) = (div_step(k) - div_plain(k)) - (ref_step(k) - ref_plain(k)),

so e(0) = -20 ps and e(k) settles to zero. The peak is the largest value of
e(k) past zero for k below 42, and the residual is e(40). Up to the CI run of
56d90d3 the runs went on to 61 edges and the peak was taken below 60; it lay at
k = 34 to 41 on both sides at every corner there (at ff the transistors' e(k)
stood within 0.01 ps of its peak from k = 39 to 43), so 46 edges held it and
saved a quarter of each transistor run. In the CI run of 33bff0d, with 46 edges,
the peaks lay at k = 40 (transistors) and 36 (model) at tt, 40 and 36 at ss,
and 32 and 40 at ff, and every side's e(k) was lower at k = 41 than at its
peak, so the runs now stop after 42 edges. Both the transistor top and the
model run at a fixed maximum step, so the shorter runs repeat the first 42
edges of the longer ones and give the same peak and residual; the next whole CI
run shows whether they did. The error figures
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

With the replica-balanced pump (runs of 2026-12-22), both sides agreed within 0.2 ps up to k = 30 at every corner.
After that the transistors' e(k) stays 0.4 to 0.5 ps above the model's until
k = 60, which sets most of the residual error. A detector and pump run at tt
with pin offsets from -31.5 to -1.5 ps gave the same 12.24 µA of charge per
phase error as the wide offsets, so the pump's gain near zero error is not the
cause.

With the main-branch balanced pump the model's figures moved by up to 20
points between maximum steps of 50, 10, 5 and 3 ps, and at 2, 3 and 5 ps
single divided edges of the model landed 2 to 6 ps off their neighbours.
``doc/model.rst`` gives the three causes that were found in the model deck and
mended (merged breakpoints, short steps after each ring crossing, a time point
at the end of each pump ramp) and the fitted divider delay. We then ran the
model side alone against the transistor e(k) of the CI run of 75fba57 at each
corner (its ``agree`` folders, copied, with the same header and netlist for
the pump, detector and divider runs, and the ring cubic read again from its
ring runs), at several maximum steps. Each cell is peak_error_pct,
residual_error_pct; the model's own peak and e(40) are in ps.

.. list-table:: Model side against the transistors of the CI run of 75fba57 (2026-12-23)
   :header-rows: 1

   * - Corner (transistor peak, e(40))
     - 10 ps
     - 5 ps
     - 2 ps
     - 1 ps
   * - tt (1.574, 1.574 ps)
     - 6.54, 7.69 (1.677, 1.453)
     - 15.00, 9.57 (1.810, 1.725)
     - 19.98, 17.10 (1.889, 1.844)
     - 24.47, 20.19 (1.960, 1.892)
   * - ss (2.525, 2.525 ps)
     - 5.56, 0.81 (2.665, 2.545)
     - 6.77, 0.31 (2.695, 2.517)
     - 8.59, 1.89 (2.741, 2.572)
     - 9.65, 2.23 (2.768, 2.581)
   * - ff (1.975, 1.873 ps)
     - 18.23, 18.75 (1.615, 1.522)
     - 10.67, 5.80 (1.765, 1.764)
     - 6.52, 1.60 (1.847, 1.843)
     - 3.11, 0.95 (1.914, 1.891)

No stray edge is left: e(k) is smooth at every step. The figures are still
not converged. At 10 ps and above they agree with 50 ps to 0.01 ps, they jump
by about 0.25 ps between 10 and 5 ps, and below 5 ps the model's tail still
rises by about 0.05 ps at each halving of the step, at every corner. The
difference between steps grows after k = 30, and the plain runs alone settle
to a static phase error of -0.83 ps at 50 ps, -1.11 ps at 5 ps and -1.27 ps
at 1 ps (tt), with vctrl differing by up to 6 uV, so the drift is a charge or
frequency error in the quiet part of each cycle that we have not found. A
tighter reltol (1e-5) and gear integration moved nothing.

As the step shrinks the model's tail moves toward the transistors at ff and
away from them at tt, where at 1 ps it misses both 20 % rows. The transistors'
e(k) now lies up to 1.1 ps below the model's from k = 10 to 30 at tt and ss,
and crosses it at ff, so the 0.4 to 0.5 ps offset of the earlier pump is gone
and a new difference in the loop's early response took its place; its cause
was not traced. The bench keeps 5 ps (``lockrun.AGREE_STEP``), which is a
setting, not a converged result, so agree-model-step stays listed in
``signoff/pending``.

Since then the model's ring takes its short steps only at the crossings that
can launch a divided edge (``doc/model.rst``). On the same transistor e(k) at
5 ps this left tt and ss unchanged and gave 11.22, 6.36 (1.754, 1.754 ps) at
ff, a change of 0.01 ps in the model's e(k).

We then looked for the early difference on the benches. In the first 20
cycles the model pulls in faster than the transistors at every corner, by up
to 1.2 ps at tt and ss, as a loop with about 10 % more gain would.

The detector and pump of the CI run of 75fba57 at tt (code 2, the fit's
drivers) ran in two set-ups. With vctrl held at the 0.383 V preset, six
cycles at -16.5 ps pin offset were followed by 34 at +3.5 ps. With vctrl free
on ``spice/lpf.sp`` (gear, chgtol = 1e-16 C), 30 cycles near zero offset were
followed by 40 at +19.8 ps, against a run that stayed near zero, and the
charge per cycle was read from C1 and C2. Neither showed any memory of the
step: the charge stood within 0.8 % from the first cycle after it to the
40th, while the balance loop's vbp moved by 24 µV. The balance loop therefore
plays no part. What differs is the pump's gain near zero on the down side.
Between +3.5 and +23.5 ps the charge fell by 10.8 µA per unit phase error
with vctrl held and by 10.9 µA with vctrl free, whereas the fit, a straight
line through -16.5, +23.5 and +103.5 ps, gives 12.03 µA, and from +23.5 to
+103.5 ps the slope is 12.24 µA. The 20 ps step works on the down side
between 20 ps and zero, so the model pulled in about 10 % faster there. The
runs took 379 s and twice 700 s of CPU (2026-12-23, scripts outside the
tree).

With the model's down current scaled by 0.902 (10.85 / 12.03) and nothing
else changed, the model side at 5 ps followed the transistors' e(k) within
0.11 ps up to k = 33 at tt, where it had been up to 1.2 ps off, and the
figures became tt 18.22, 16.11, ss 2.36, 2.58 and ff 0.17, 0.43 (peak_error_pct,
residual_error_pct). At tt the tail past k = 33 then ends 0.36 ps above the
transistors at k = 45, which is the step-dependent drift described above.
The scale was read at tt and applied at every corner, so this is a trial,
not a fit. The cause is in the pump fit's offsets (``fit.PFD_OFFSETS`` in
``mbatspc/fit.py``, used by ``lockrun.pump_fit``): they should include the
offsets of the step (0 to ±20 ps) and fit each side's gain there, so that
each corner's model carries the gain that its step actually sees.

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
