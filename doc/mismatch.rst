Mismatch: static phase error and reference spur
===============================================

The detector and the pump set two figures that mismatch dominates: the
untrimmed static phase error, which is the reference-to-divider offset at which
the loop's net charge per reference cycle is zero, and the reference spur, which
comes from what is left of the pump current at 250 MHz once that charge is
balanced. ``mbatspc/mismatch.py`` measures both on transistors, in lock, over a
fixed list of ten mismatch draws.

Testbench
---------

The bench holds the PFD, the pump, the bias block and the filter
(``spice/lpf.sp``) exactly as the loop connects them, with the trim code and the
lock point of one ratio taken from the fitted model of that corner. vctrl and C1
start at the lock point by ``.ic``, and the deck runs its own operating point.

.. list-table::
   :header-rows: 1

   * - Part
     - How it is driven or loaded
   * - ref
     - off-chip clock with 20 ps edges through 1 kOhm (times rscale)
   * - div
     - the counter's output stage (two inverters of 1 and 2 fins)
   * - pump output
     - a 0 V source (``vsense``) into the filter and the ring's own vctrl input
       stage, copied from ``spice/vco.sp`` (``Nven``, ``Nvn``, ``Rvn``, ``Nvp``,
       ``Rvp``, ``Npb``)
   * - bias
     - the bias block with the ring's iosc diode, every tap and current on wire
   * - controls
     - trim code, presets off, ``cal`` low, pfd_en raised at 0.5 ns

Every device of the bias block, the PFD, the pump and the filter draws its own
``delvtrand`` from a normal distribution of 10 mV sigma. Each instance of a
subcircuit gets a copy of its own, so the 232 devices draw 232 values, in
netlist order, from numpy's generator seeded with the seed. The seeds are 11 to
20 (``mismatch.SEEDS``), and each seed writes its draws to ``draws.txt`` in its
run folder. The ring's input stage and the bench's drivers carry no draw.

The kit's BSIM-CMG OSDI model takes ``delvtrand`` as an instance parameter. An
operating point of one 1-fin device at \|Vgs\| = \|Vds\| = 0.35 V (tt, 25 °C,
2026-12-22) shows it acting, and a positive value lowers the threshold of
either type:

.. list-table::
   :header-rows: 1

   * - Device
     - delvtrand -10 mV
     - 0
     - +10 mV
   * - nmos_lvt, Ids (µA)
     - 5.231
     - 5.974
     - 6.756
   * - pmos_lvt, -Ids (µA)
     - 3.759
     - 4.278
     - 4.832

On ASAP7 signoff draws no samples. Its header sets ``.option seed=1`` and it
refuses mismatch models for this kit, so ``$SIGNOFF_SEED`` is empty in every
command bench. The bench never reads it and always runs its own ten seeds,
which keeps the figures the same from one run to the next.

Method
------

Each seed runs two transients, with gear integration at a 10 ps maximum step (below).

1. Three cycles at zero offset, then one cycle at each source offset of -80,
   -40, -20, -10, 0, 10, 20, 40 and 80 ps. For every cycle we read the offset at
   the PFD's pins (div's rising edge less ref's, positive when ref advances) and
   the net charge into C1 and C2 over one period starting a quarter period
   before ref's edge (``@c.xlpf.c1[i]`` plus ``@c.xlpf.c2[i]``). The charge into
   the capacitors already carries every leakage on vctrl: the pump's off state,
   its preset switches and the filter's own hold switch.
2. The zero-charge offset is interpolated between the two cycles around it,
   and the second transient holds that offset for four cycles. Its last cycle
   gives the pump current's phasor at 250 MHz and a small residual charge, and
   one step with the local slopes of the first transient moves both to the
   exact zero (under 0.21 ps in every run at 1 and 2 ps below; up to 0.69 ps
   at 10 ps, where the pin offsets read back differ a little between the two
   transients).

The ripple is that phasor times the filter's impedance at 250 MHz, with C2 and
its wire across the branch of R, the series switch (the fit's branch resistance
at 100 MHz) and C1. The Fourier component of v(vctrl) read directly from the
held cycle is printed beside it as a check. It agrees within 5 % wherever the
ripple is above 1 µV; below that the cycle's residual charge leaves a small
ramp on C2 that the direct reading picks up.

For narrow-band FM each first sideband is::

    spur = Kvco |V(fref)| / (2 fref)

with Kvco in Hz/V at the oscillator and V(fref) the peak of vctrl's component
at the reference. For example 1 GHz/V and 1 µV give 2e-6, or -114 dBc. Kvco is the gain of the fitted ring curve at the
lock point. The trim holds Kvco Icp / N about steady, so the pump's ripple,
which grows with Icp, weighs most at the top ratios. The bench therefore takes
the ratio with the largest Kvco x Icp among N = 10 to 18, and this was N = 18
at every corner run here. static_phase_ps is the largest magnitude over the
seeds and spur_dbc the largest spur.

A 2 ps maximum step moved the static phase by 0.1 ps and the ripple by 2 % on
one seed (seed 11 at tt, code 5, vctrl 0.35 V, 2026-12-22: -10.281 ps and
0.749 µV at 1 ps in 132 s, -10.386 ps and 0.762 µV at 2 ps in 70 s). All ten
seeds at ss were then run at 2 ps (``python3 -m mbatspc.mismatch --corner ss
--max-step-ps 2``, 2026-12-22) beside the 1 ps run of the table below: the
worst static phase read 40.06 ps against 40.02 ps, the worst spur -90.57 dBc
against -90.62 dBc, every seed's static phase moved by 0.085 ps at most, and the
twenty transients took 336 s with three processes against 676 s with two.
The bench then stepped at 2 ps. A 4 ps step stopped the sweep of seed 11 at ss
with "timestep too small".

To shorten the CI run, the bench now integrates with gear at chgtol = 1e-16 C
(near the node charges, as the divider bench does), which lets the step grow
between the pump pulses, and a 10 ps maximum step; trap at 10 ps stopped with
"timestep too small" at the reference pin. The sweep decks of seeds 15 and 13
from the CI run of 56d90d3 at ss gave the same zero-charge offset within
0.06 ps (seed 15 at 10 and 20 ps, seed 13 at 10 ps), and the pump phasor of
the cycles next to the zero within 2 %, in 22 to 25 s at 10 ps against 63 to
65 s at 2 ps. All ten seeds at ss were then run at 10 ps
(``python3 -m mbatspc.mismatch --corner ss --jobs 2``, 2026-12-23) against
that CI run's 2 ps figures: every seed's static phase moved by 0.69 ps at
most and every spur above -120 dBc by 0.15 dB at most (seed 14, at
-128 dBc, by 0.49 dB); the worst static phase read 39.55 ps against
40.06 ps and the worst spur -90.52 dBc against -90.57 dBc; the twenty
transients took 154 s with two processes.

Results
-------

Each corner was run once with ``python3 -m mbatspc.mismatch --corner CORNER``,
which first makes the corner's model fit (16 ring bands, pump, PFD) and then the
twenty transients. The figures are schematic with doubled wire loads. The ss
run used two ngspice processes. The tt and ff runs used one, because the
crossing runs (``doc/crossings.rst``) shared the machine, so their mismatch part
took twice as long. ``mismatch.run(fit, entry, jobs, log)`` takes a fit that
is already made, so the model bench can print both figures from its own fit.

.. list-table::
   :header-rows: 1

   * - Corner
     - ss
     - tt
     - ff
   * - Run (2026-12-22)
     - ``--jobs 2``, 13:44 UTC
     - ``--jobs 1``, 14:07 UTC
     - ``--jobs 1``, 14:38 UTC
   * - N, band, trim code
     - 18, 14, 7
     - 18, 11, 3
     - 18, 7, 1
   * - Lock point (V)
     - 0.3453
     - 0.3752
     - 0.3724
   * - Kvco (GHz/V)
     - 2.857
     - 3.581
     - 4.056
   * - abs(Z) at 250 MHz (Ohm)
     - 230.4
     - 276.4
     - 345.2
   * - spur_dbc (worst seed)
     - -90.62 (15)
     - -84.58 (15)
     - -83.09 (15)
   * - static_phase_ps (worst seed)
     - 40.02 (13)
     - 71.28 (13)
     - 83.37 (13)
   * - Largest ripple (µV)
     - 5.15
     - 8.24
     - 8.64
   * - Mismatch part of the run (s)
     - 676
     - 1346
     - 1348

The reference spur meets the specification's -35 dBc at ss by 55 dB, and
stays at or below -83 dBc at every corner. The untrimmed static phase error
misses the specification's 10 ps stretch row at every corner: the worst seed
gives 40 ps at ss, 71 ps at tt and 83 ps at ff.

Per seed, static phase in ps (positive when ref advances) and spur in dBc:

.. list-table::
   :header-rows: 1

   * - Seed
     - ss phase
     - ss spur
     - tt phase
     - tt spur
     - ff phase
     - ff spur
   * - 11
     - -9.156
     - -107.57
     - -4.395
     - -110.50
     - -6.973
     - -107.18
   * - 12
     - +5.067
     - -116.61
     - +22.998
     - -100.86
     - +47.107
     - -87.90
   * - 13
     - +40.022
     - -96.78
     - +71.276
     - -90.82
     - +83.374
     - -85.95
   * - 14
     - -2.271
     - -128.00
     - -23.830
     - -96.71
     - -36.513
     - -92.59
   * - 15
     - -28.970
     - -90.62
     - -42.533
     - -84.58
     - -38.624
     - -83.09
   * - 16
     - +16.401
     - -98.40
     - +22.984
     - -95.09
     - +26.325
     - -90.28
   * - 17
     - -0.107
     - -117.19
     - -2.265
     - -113.89
     - -5.110
     - -111.35
   * - 18
     - -25.749
     - -94.41
     - -30.632
     - -92.14
     - -42.066
     - -85.77
   * - 19
     - -12.925
     - -102.99
     - -7.902
     - -106.39
     - -16.670
     - -102.54
   * - 20
     - -19.993
     - -94.73
     - -2.794
     - -108.13
     - +14.605
     - -94.47

Why the static phase is large
-----------------------------

The static phase is close to the reset width times the up/down current
mismatch, δ = t_reset (I_dn / I_up - 1). The reset pulse is 80.6, 61.2 and 48.7 ps
at ss, tt and ff (the fits' detector runs). The charge slope near the zero,
which is the current of the side that stays on longer, runs from 7.7 to 23.3 µA
over the seeds and corners, against 12.5 to 19.9 µA without mismatch. A 10 mV sigma on every device, whatever its size,
puts about 14 mV of sigma between the pump's sink and its replica and again
between the source and its replica, and at a gm/ID near 20 each of those moves
the current by about 28 %.

We split the worst seed to see where it comes from. Seed 13 at ss, run again
with every draw outside one block set to zero (the N = 18 point of the ss fit,
a one-seed run of ``mismatch.one_seed`` on 2026-12-22), gives +32.8 ps with the
pump's draws alone and -7.1 ps with the PFD's alone, against +40.0 ps with
every block drawn. The pump's mirrors therefore set the figure. A lower gm/ID
in the sink, the source and their replicas, or a shorter reset pulse, would
shrink it in proportion, but the 10 mV per device of the specification leaves
little room at 0.665 V: holding the worst of ten seeds under 10 ps needs a sigma
of about 5 ps, which is about 6 % of current sigma with an 80 ps reset pulse.
No change was tried, so the row stays unmet, at 40.02, 71.28 and 83.37 ps at
ss, tt and ff.

Nothing in the pump or the detector was changed for these runs.
