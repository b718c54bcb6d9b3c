Noise budget
============

The jitter row is an estimate at 4.5 GHz (N = 18) at tt, integrated from
10 kHz to 100 MHz. We build it from the transistor netlists source by source,
shape each source with the loop that the model bench fits at the same corner,
and add the results as a root sum of squares, since the sources are
independent. ``mbatspc/noise.py`` holds it. ``budget(fit, entry, jobs, log)``
takes the fit that the model bench already has and returns ``jitter_ps`` with
one figure a source, and ``python3 -m mbatspc.noise --corner tt`` runs the fit
itself, prints the same lines and draws ``build/plots/phase_noise_tt.png``
(``mbatspc/plot_noise.py``), or the datasheet's copy in ``doc/plots`` through
``make doc-plots DOC_PLOTS=noise``. The reference is taken as clean.

Lock point and loop
-------------------

The budget locks where the product would. The band is the one the band search
picks for N = 18, the trim code is the one the trim rule gives for that band,
and vctrl is the fitted lock point. The closed-loop transfer H from reference
phase to divided phase is the s-domain transfer of the same fitted values
(pump gain per unit phase error, the ring's local gain, the measured filter
branch) that ``fit.closed_loop`` uses, and the budget checks that its magnitude
agrees with that function.

Sources on the reference side (pump, detector and divider) reach the output
through N H, so they are low-passed. Sources on the ring's side (the ring's
devices, its bias path and the filter's voltage on vctrl) reach it through
1 - H, so the loop takes them out inside its bandwidth. The output buffer sits
outside the loop.

Sources
-------

Ring devices
~~~~~~~~~~~~

The ring's sensitivity comes from one transient of the ring with its loop
loads (prescaler on ckp, buffer into 20 fF on ckn) and the bias block driving
iosc, run twice side by side at a 1 ps step: once clean and once with 48 small
charge kicks, 6 cycles apart. 24 kicks of 3 fC go into p1 and 12 of 5 fC into
each rail. Each node's kicks are spread over its cycle by the golden ratio, so
the phases cover the cycle even if the frequency differs a little from the
fit. The delay that a kick leaves on ckp, read from the kicked run's edges
against the clean run's from 2.5 cycles after the kick, divided by its charge,
is the impulse sensitivity in s/C at that phase of p1. The eight ring nodes are
copies of one another shifted in phase, so p1's sensitivity serves every node,
at each node's own phase measured in the clean run.

The 32 stage devices (inverters and keepers) are then copied into a deck in
which every ring node and both rails are held at their voltages at one of 32
points of a cycle of the clean run, and ``.noise`` (default sparse solver)
lists each device's channel current noise there. A device between a ring node
and a rail counts with the difference of the two sensitivities. White noise
adds up as the mean over the cycle of sensitivity squared times noise power,
and flicker as the square of the mean of sensitivity times noise amplitude,
so the flicker part depends on how much the sensitivity cancels over the
cycle.

The kicks give a p1 sensitivity from -0.97 ps per 3 fC at its rising edge to
+0.54 ps at its falling edge, and a flat sensitivity on the rails
(-0.60 ps per 5 fC on ``rail_p``, +0.51 ps on ``rail_n``). The flat rail
figure is 0.54 MHz/µA, which matches the rail gain that the bias noise bench
reads with a test current (0.533 MHz/µA), a useful cross-check of the kick
method. A settled window never spread by more than 0.010 ps.

Bias path
~~~~~~~~~

The ring's bias path (the bias block's iosc, the filtered fixed branch, the
vctrl converter and the mirrors onto the rails) comes from
``benches/bias_noise.py`` itself, run at the budget's band and vctrl. We take
its frequency noise spectrum (``noise_iosc.raw``) and shape it with 1 - H in
place of its own first-order 5 MHz loop. See ``doc/bias_noise.rst`` for how
that bench measures it.

Filter and pump
~~~~~~~~~~~~~~~

The filter's noise is the open-circuit noise voltage at vctrl from
``.noise`` on the pump, its bias and the filter at the lock point, with the
pump idle and vctrl fed through a 1 GH choke so that its DC level is the lock
point and nothing loads it in band. It reaches the ring through the fitted
ring gain (3.58 GHz/V here). The series resistor gives almost all of it, and
the switches and the idle pump add little above 10 kHz.

The pump's noise is the current noise into a held vctrl with up and dn both
on, from the pump's and the bias block's devices. In lock both switches are on
only for the detector's reset pulse (61 ps of every 4 ns, 1.5 %), so white
noise keeps that fraction of its power and flicker its square. The mean is
referred to reference phase by the fitted pump gain Icp / 2π.

The pump's balance samples dump only between pulses and holds the source's
gate (vbp) through them, so the on-state run holds vbp for AC with 1 F. With
both pairs on and the sample open, an unheld vbp would read the open balance
amplifier's gain on the 10 MOhm that keeps its input defined, 66 pA/√Hz at
1 MHz against 5.4 pA/√Hz for the pump's own devices (tt, a trial on
2026-12-23). What the closed balance puts on vbp between pulses is a term of
its own: ``.noise`` of vbp with both pairs off, times vbp's gain to the pump
current (0.33 mS at tt), weighted as slow noise because vbp moves far slower
than a cycle.

Divider, detector and buffer
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

These are rough estimates from edge rates and device noise. Each stage that
times an output or divided edge adds a white variance S_i t / (2 I²) a edge
and a slow part t² S_flicker / I², where t is the time its output takes to
reach mid-swing at the edge rate measured in the ring run, and I and S_i are
the current and noise of the conducting device at full gate drive and half
the supply across it, from ``.noise`` on one fin of each device flavour,
scaled by fins. A stack counts as its series fins. The buffer chain runs from
the ring's restoring stage on ckn through the buffer to ``out``. The divider
chain runs from the restoring stage on ckp through the prescaler to
``pout``, then through the counter's clock buffers and output flip-flop, and
the detector's two input paths (six stages each) count as well. The counter
and detector are not in the ring run, so their stages take the edge rate of
the prescaler's ``bb``.

Results
-------

From the model bench at tt in the whole CI run of commit 75fba57
(2026-12-23, wire = 2), with the main-branch balanced pump: band 11, trim
code 3, vctrl 0.3752 V, ring at 4.502 GHz in the kick runs, Kvco 3.58 GHz/V.
Every figure is an estimate. The plot is drawn from that run's table by
``python3 -m mbatspc.plot_noise CSV doc/plots/phase_noise_tt.png``.

.. list-table::
   :header-rows: 1

   * - Source
     - Plan (ps)
     - Estimate (ps)
     - L at 1 MHz at the output (dBc/Hz)
   * - Ring devices, high-passed by the loop
     - 1.3
     - 0.75
     - -105.2
   * - Ring bias path
     - under 0.8
     - 1.38
     - -99.5
   * - Filter (resistor, switches, idle pump)
     - 0.9
     - 0.99
     - -101.3
   * - Pump and its bias, in band, with its balance
     - 0.8 (with the detector)
     - 0.47
     - -107.5
   * - Divider and detector edges
     - 0.5 (with the buffer)
     - 0.10
     - -121.5
   * - Output buffer
     -
     - 0.03
     - -142.0
   * - Total
     - 2.1
     - 1.92
     - -96.3

The replica-balanced pump gave 0.29 ps and a total of 1.88 ps in the CI run of
a57b021. The total of 1.92 ps is under the specification's 4 ps and under the stretch
target of 3 ps. The bias path is the largest line and stays above the ring's
own devices, so it still misses its line in the plan. Its parts in the fitted
loop, from the same bias noise run, are the mirrors 1.06 ps, the fixed branch
0.81 ps, the vctrl converter 0.35 ps and the bias block's iosc 0.01 ps. The
filter's resistor is the second line, near its plan.

The free-running ring from its own devices is at -94.6 dBc/Hz at 1 MHz, and
-87.8 dBc/Hz with the bias path, which misses the ring's -90 dBc/Hz target in
the architecture by 2.2 dB. Almost all of the ring devices' line is white
noise (0.744 of 0.746 ps), because the loop removes the offsets where the
ring's flicker shows.

The budget's own runs took 376 s of wall time on a shared machine with at
most two ngspice processes at once: 307 s for the clean and kicked ring runs,
66 s for the bias noise bench and a few seconds for the ``.noise`` decks. The
fit before it took 553 s with one ring job beside the pump runs.

.. image:: plots/phase_noise_tt.png

What is not modelled
--------------------

- The reference's own noise (taken as clean) and the supply's.
- The band switches, the band decoder and the ring's stopped-state devices,
  whose noise reaches the ring nodes only through the bank capacitors or not
  at all.
- Gate-current noise of the ring devices is counted with the channel noise
  at the drain's sensitivity.
- The eight ring nodes share p1's sensitivity shifted by their phase, so any
  difference that the loads on p4 and n4 make between nodes is left out.
- The bias path is taken from held rails at low-frequency gains, and its
  sensitivity does not vary over the cycle.
- The pump's noise between the reset pulses (switch leakage) and the static
  phase offset's small addition to the on time.
- The counter and detector stage edge rates, which are the prescaler's and
  not measured. The divider and buffer lines are small enough that a factor
  of two in either leaves the total within 0.01 ps.
- Other corners. The row is at tt only.
