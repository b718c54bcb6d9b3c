Behavioural model
=================

The behavioural model is the whole loop as a plain ngspice deck, with the
analog blocks replaced by fitted models except the loop filter, and with the
control logic running as RTL inside ngspice. It carries every run that is too
long for transistors: bandwidth and peaking, lock from reset, and the monitor.
Each run of the model bench measures its blocks at its own corner first and
fits the model from those runs, so nothing is carried from one bench or corner
to another.

Parts
-----

.. list-table::
   :header-rows: 1

   * - Part
     - Source
     - Model
   * - Ring
     - ``model/ring_phase.va``
     - Verilog-A phase integrator compiled by OpenVAF at run time, no events
   * - Prescaler and counters
     - ``model/loop.sp``
     - XSPICE flip-flops and gates, pulse swallow, N = 3P + S
   * - Detector
     - ``model/loop.sp``
     - two XSPICE flip-flops with a delayed reset
   * - Pump
     - ``fit.sp``, written by ``mbatspc/model.py``
     - behavioural current source with the fitted gain, mismatch and compliance
   * - Preset switches
     - ``model/loop.sp``
     - conductances to the vlo, vmid and vhi taps
   * - Filter
     - ``spice/lpf.sp``
     - the transistor netlist itself, with the corner's models
   * - Control logic
     - ``rtl/*.sv`` through ``model/mbatspc_cosim.sv``
     - Icarus under ngspice's ``d_cosim``

``mbatspc/model.py`` writes the run folder (the fit, the stimulus and the
controller) around ``model/loop.sp`` and reads back the reference and divided
edges, the analog saves and every controller output. A caller picks fixed
codes (``model.Fixed``) or the RTL, schedules register writes, and can stop
the reference, change its frequency or step its phase (``model.Reference``),
offset the ring's frequency, and cut the pump to break the loop.
``model.example_fit`` is a made-up band plan that a test or a logic case can
edit by hand.

Ring
~~~~

Each band's frequency is a cubic in x = (vctrl - 0.35 V) / 0.15 V,

    f(band, vctrl) = a0 + a1 x + a2 x² + a3 x³,

which follows the S shape of the transistor ring over the 0.20 to 0.50 V
window, and which continues as a straight line with the end slope outside it.
The ring integrates its phase φ in cycles (dφ/dt = f) and drives
ckp = VDD/2 (1 + tanh(3 sin 2πφ)), so its rising crossings sit exactly at whole
cycles. The band bits, en, a frequency offset and fine (below) are inputs.

An adc_bridge moves an edge to the first time point past the threshold, so the
ring bounds its own time step with ``$bound_step``. A step that would pass a
rising crossing ends 0.05 ps beyond it, and the steps stay short until 0.4 ps
past the crossing, doubling from 0.05 ps, while the divider's terminal count
(tc) is high. Every other step is at most a fifth of a period. The short steps
after the crossing are needed because ngspice takes the bound from the phase
before Newton's last update, which can lie a
few hundredths of a picosecond past a crossing that the accepted point has not
reached (the phase node, at hundreds of cycles, converges only to reltol of its
value). With the bound free again from there, single edges landed up to a
whole maximum step late (2.96 ps at a 3 ps step, about once in 50 cycles).
Ending the step 0.25 ps past the crossing instead did not remove them.

Because ngspice lets a step grow by at most a factor of two, each step then
takes about ten more points to grow back. With the short steps after every
crossing, the N = 18 lock run at tt took 4.25 million accepted points and
486 s of CPU, against 0.43 million points and 63 s for the deck of commit
ef60b84. Only the crossing that makes the prescaler's output rise while tc is
high can launch a divided edge, and a late edge anywhere else moves only the
prescaler's internal state, a fifth of a period at most. The ring therefore
took the short steps only while its input ``fine`` (tc through a bridge) was
high, three or four crossings in each divided cycle. That run then took 158 s
of CPU with the same figures, and the known-answer test gave the same edge
errors with 2.2 (N = 10) and 3.0 (N = 18) times fewer time points (one run
each, 2026-12-23). The agreement figures at a 5 ps step stayed the same at tt
and ss and moved by 0.01 ps at ff (``doc/agreement.rst``).

Of those three or four crossings only one raises the prescaler's output, the one
that comes while q1 is high and q2 low, so ``fine`` is now tc and q1 and not q2,
one crossing in each divided cycle. We reran the N = 18 lock deck at tt from the
CI run of 33bff0d (its fit, stimulus and controller image) on 2026-12-24, four
runs side by side on a loaded machine:

.. list-table::
   :header-rows: 1

   * - ``fine``
     - Accepted points
     - Rejected points
     - Analysis time (s)
     - Largest change of a divided edge against tc (ps)
   * - tc (the deck of 33bff0d)
     - 1,172,105
     - 173,739
     - 218
     -
   * - tc and q1 and not q2
     - 724,251
     - 74,567
     - 158
     - 0.259 (6 to 10 µs), 0.014 (10 to 12 µs), 0 from 12 µs
   * - never (tnear = 0)
     - 520,730
     - 23,951
     - 107
     - 0.05 on every edge to 6 µs, 0.309 (6 to 10 µs), 0 from 12 µs

All three raised the lock flag at 12.08606 µs with the same 4582 divided edges.
The edges that moved lie in the band search and the gain counts, where a few
hundredths of a picosecond change which ring step a later edge falls on; from
lock on the edges agree to the printed digit. A run with the default minbreak
gave the same points as minbreak = 1e-15 (1,172,199 against 1,172,105), and a
coarser bound of a fifth of a cycle raised the count (``coarse`` = 3: 1,240,165
points), so neither was taken. The known-answer test of the divided edges passes
at N = 10 and 18 with the new gate.

Divider and detector
~~~~~~~~~~~~~~~~~~~~

The prescaler is two flip-flops with D1 = not(Q2 or (not mc and Q1)) and
D2 = Q1, which divide by 4 while mc is high and by 3 otherwise. The program
counter counts P down to 1 on the prescaler's output and then loads P, and the
swallow counter loads S at the same edge and holds mc high until it reaches
0, so each divided period holds S cycles of 4 and P - S cycles of 3. P and S
come from the controller (or the fixed codes) and only act at the terminal
count. The divided output is the terminal count retimed on the prescaler's
output. Every gate has its delay set, and the retiming flop's clock delay
makes the time from the ring's crossing to div_out equal to the delay that the
fit measures on the transistor divider (below).

The detector's flip-flops clear through an AND gate whose delay, with the
flip-flops' own 3 ps, equals the reset width measured on the transistor PFD.
pfd_en low holds both cleared. Each of up and dn also drives a buffer of the
bridge's 1 ps into a bridge of its own, so that a time point falls at the end
of every pump ramp. Without it the step after a ramp's start covered the ramp
(3.6 ps at a 50 ps maximum step), and trap spread the current's fall over that
step, a charge error that moved with the step.

Breakpoints closer than 1 fs are merged (``minbreak``). The agreement runs
place each reference edge on a divided edge, and two breakpoints a few
zeptoseconds apart stopped the run with "timestep too small" at a 5 ps
maximum step (tt and ff, 2026-12-23).

Pump and filter
~~~~~~~~~~~~~~~

The pump pushes

    i = up (a_up + b_up code) g_up(vctrl) - dn (a_dn + b_dn code) g_dn(vctrl)

into vctrl, where up and dn are the detector's outputs, a + b code is the
current at vmid fitted over codes 0, 5 and 15, and g is the measured current
against vctrl over 0 to VDD divided by its value at vmid, so the pump stops
pushing toward either rail as it does on transistors. The preset switches are
conductances of the measured switch resistance to the measured tap voltages.
The filter is ``spice/lpf.sp``, whose series and hold switches are driven by
cal and calb from the controller.

Controller
~~~~~~~~~~

``model/mbatspc_cosim.sv`` wraps ``mbatspc_ctrl`` for ``d_cosim`` with one
input vector of 16 bits and two output vectors. ``d_cosim`` with Icarus hung at
the first time step on any port wider than 32 bits, so the 34 outputs are split
as ``out[31:0]`` and ``more[1:0]`` (ref_lost and mon_flag). ``d_cosim`` lists
each vector most significant bit first.

Every controller output changes 60 ps after the input event that causes it
(``model.COSIM_DELAY``, the ``delay`` of ``d_cosim``), and a run with the RTL
must keep its maximum step below that. The reason is the way ``d_cosim``
keeps Icarus in step with ngspice. Icarus runs only when ngspice has accepted
a time point, and it runs up to that point. If Icarus changes an output more
than the delay before it, ``d_cosim`` rejects the point and asks for one a
third of the delay past the output. When ngspice rejected that shorter step as
well (truncation error or the ring's step bound), it went on from a time
before the output, which Icarus had already passed, and ``d_cosim`` logged a
time reversal. With the delay above the largest step, every output lies
within the delay of the accepted point, so it is sent at once and no step is
cut back. A run now fails on any reversal.

Fit
---

``mbatspc/fit.py`` measures each block at the bench's own corner and builds
the fit that ``model.run`` takes.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
     - Fit
   * - f(band, vctrl)
     - ``ring.run_band`` on all 16 bands with the loop loads and the bias block, 5 points from 0.20 to 0.50 V, 3 runs side by side
     - least-squares cubic per band
   * - Pump current per code, up and down
     - DC sweep of vctrl from 0 to VDD, pump with bias and filter, codes 0, 5 and 15
     - a + b code at vmid, shape g(vctrl) at code 5
   * - Pump gain per unit phase error
     - transient of the PFD into the pump, vctrl held at vmid, 8 cycles at pin offsets of 0, ±40 and ±120 ps
     - the DC currents are scaled to the slope of charge against phase error
   * - Reset width
     - the same transient, overlap of up and dn at zero offset
     - delay of the detector's reset gate
   * - Taps, preset switches
     - operating point, and a ±2 µA probe on vctrl with each preset on
     - tap voltages, largest switch resistance
   * - Filter branch
     - AC at 100 MHz into vctrl
     - R plus the series switch, used by the s-domain check
   * - Divider delay
     - the divider bench's circuit (ring output stage, prescaler, counters, PFD load) at N = 10 and 2.5 GHz, 46 input periods
     - ckp rise to the dout rise that it launches through pout, set on the model's retiming flop

The divider delay run takes 24 to 34 s of CPU (127.0 ps at tt and 180.9 ps
at ss on the netlist of the CI run of 75fba57, 2026-12-23), and it runs beside
the ring runs.

For the bandwidth and peaking runs the bench takes the band and pump code that
the RTL held at its lock flag in the same corner's lock run at that ratio, and
prints them with the row. The trim rule on the fitted curve (D = 512 (f(vhi) -
f(vlo)) / (N x 250 MHz), the code that brings (10 + code) D nearest 1044) is
printed beside it for comparison only, since it uses an unrounded count.

Known-answer test
-----------------

``tests/test_model.py`` runs the model with the detector off, vctrl held at
vmid in band 8 of the example fit and a start phase of 0.3 cycle, for 300 ns at
N = 10 and N = 18. Every divided edge must lie within 0.1 ps of
(k - 0.3) / f + 93 ps (the example fit's divider delay), where f comes from the same cubic in Python, and
consecutive edges must be exactly N cycles apart. Every edge lands 0.000 to
0.021 ps late at both ratios (108 and 60 edges, run on 2026-12-23). The same file checks the reference's frequency changes, stops and
phase steps, the placement of register writes, and that a missing or garbled
event table fails.

Figures of the model bench
--------------------------

``benches/model.py`` prints each figure as ``name = value``.

Bandwidth and peaking come from the behavioural loop itself. From an open-loop
run the reference is placed on the divided edges with vctrl and C1 at the lock
point, and the loop runs twice from that state, with and without a 20 ps
reference step 0.3 µs in, for five tail time constants (5 R C1) and 0.5 µs
more. The divided edges' shift between the two runs is the step response, its
increments are the sampled impulse response, and their transform gives |H|
from 0.1 to 20 MHz at 161 log-spaced points (29 a decade) and 201 more around
the maximum. The s-domain value from the same fitted Icp, Kvco at the lock
point, R plus the series switch, C1 and C2 is printed beside it
(``bw_s_n10_mhz`` and so on).

lock_us runs the RTL from reset release, with N written in the first
reference cycles, for N = 10, 18 and the ratio among 11 to 17 whose lock point
lies furthest from vmid, and takes the later of the lock flag and the time from
which the phase error stays within 20 ps.

false_flags counts rises of mon_flag and ref_lost in the 50 µs that follow
lock at N = 10. detect_us is the worse of two runs from that same start. In
the first, 50 µs into lock, the ring's frequency steps up by 2 % and the pump
is cut at the same instant, because a closed loop follows a 2 % step within a
microsecond and the monitor then rightly stays quiet. In the second the
reference stops high 0.5 µs into lock, and the flag is ref_lost.

static_phase_nominal_ps is the untrimmed static phase error of the transistor
PFD and pump with no mismatch, the charge at zero offset divided by the pump's
gain, from the fit's transient. The stretch row on the static phase takes its
figure (static_phase_ps) from a run with mismatch over fixed seeds, which is
not built yet, so that row reads no figure.

Results at tt
-------------

``python3 benches/model.py --corner tt`` on 2026-12-22 (wire = 2, 3 ngspice
jobs) measured the blocks, fitted the model and printed the figures below.
The cubic fits of the 16 bands leave at most 0.030 % of residual. The pump at
code 5 gives 15.13 µA up and 15.15 µA down at vmid, the detector's reset width
is 61.2 ps, and the filter branch reads 8823.6 Ω at 100 MHz (123.6 Ω of series
switch).

.. list-table::
   :header-rows: 1

   * - Ratio
     - Band
     - Trim code
     - Bandwidth, model (MHz)
     - Bandwidth, s-domain (MHz)
     - Peaking, model (dB)
     - Peaking, s-domain (dB)
     - Lock (µs)
   * - 10
     - 4
     - 2
     - 5.381
     - 5.165
     - 0.42
     - 0.59
     - 12.07
   * - 18
     - 11
     - 3
     - 5.524
     - 5.242
     - 0.42
     - 0.58
     - 12.07
   * - 17 (lock point furthest from vmid, 0.307 V)
     - 11
     - 2
     -
     -
     -
     -
     - 12.07

.. image:: plots/model_lock_tt.png

The plot shows an N = 18 lock run at tt: band search from band 8, the gain
counts at vlo and vhi, release from vmid near 6.9 µs and the lock flag at
12.07 µs. The main job (``make``) makes the same plot from a fresh fit and run,
as ``build/plots/model_lock_tt_n18.png`` with its table beside it, and ``make
doc-plots DOC_PLOTS=model-lock`` writes this copy.

Lock is set by the lock flag in every case. The phase error is within 20 ps
from 9.3 to 9.5 µs after reset release. The monitor flagged the 2 % error
after 1.43 µs and the watchdog the stopped reference after 0.15 µs
(detect_us = 1.43), with no flag in the 50 µs of lock (false_flags = 0). The
untrimmed static phase error of the transistor PFD and pump with no mismatch
is 4.1 ps.

The model reads about 5 % more bandwidth and 0.16 dB less peaking than the
s-domain value of the same fitted figures. The s-domain value already counts
the series switch. In a trial at N = 10 on the same fit, the model with an
ideal R, C1 and C2 in place of ``spice/lpf.sp`` overshot a 20 ps step by
1.80 ps within 40 cycles, against 1.61 ps with the transistor filter and
1.90 ps in the s-domain, so the filter's switches account for most of the
difference in damping. The rest was not traced.

With the former 10 ps delay the RTL under ``d_cosim`` logged time
reversals. They fell on reference edges at which the controller changes an
output while no breakpoint holds a time point there: rises during the
calibration, when the detector is held off, and falls in fractional mode,
where P and S change on every falling edge. We ran paired runs that differ
only in the delay (10 or 60 ps), each deck run by itself with ngspice at tt
on 2026-12-23, with the fit of a model bench run at tt of that day and a
127.0 ps divider delay. The lock runs are the bench's N = 18 run, the
fractional run is ``fractional.run`` at N = 14.25. The model deck of commit
ef60b84 (before the ring's short steps) was run with the RTL of that commit
(lock) and with the present RTL (fractional), and the deck with short steps
after every crossing with the present RTL.

.. list-table::
   :header-rows: 1

   * - Run
     - Reversals at 10 ps, at 60 ps
     - Figures at 10 ps
     - Figures at 60 ps
   * - Lock, N = 18, deck and RTL of ef60b84
     - 5 (at most 23.8 ps), 0
     - lock 12.06601 µs, settled 9.238 µs, band 11, code 3
     - lock 12.06606 µs, settled 9.234 µs, band 11, code 3
   * - Fractional, deck of ef60b84
     - 466 (at most 33.3 ps), 0
     - lock 12.06601 µs, rms error 1.2240 ps, peak 2.533 ps
     - lock 12.06606 µs, rms error 1.2236 ps, peak 2.528 ps
   * - Lock, N = 18, short steps at every crossing
     - 0, 0
     - lock 12.06601 µs, settled 9.198 µs, band 11, code 3
     - lock 12.06606 µs, settled 9.194 µs, band 11, code 3
   * - Fractional, short steps at every crossing
     - 0, 0
     - lock 12.06601 µs, rms error 1.22469 ps, peak 2.5375 ps
     - lock 12.06606 µs, rms error 1.22469 ps, peak 2.5375 ps

In every pair the band, the code, pfd_en and the lock flag agree, apart from
the 50 ps of extra delay, and no run raised mon_flag, ref_lost or cal_fail.
The fractional runs agree in frac_wrong_cycles (0), the ratio range (12 to
17), band 8 and code 2, and their frequency error is below 1e-4 ppm. The
settling instant of the ef60b84 lock pair moved by one reference cycle,
which the lock flag, 2.8 µs later, hides. The deck with short steps after
every crossing logged no reversal at 10 ps either, but that rests on how
ngspice happens to choose its steps, while the 60 ps delay removes the cause.
The present deck (short steps only while tc is high) gave the same lock and
fractional figures at 60 ps to the digits above, with no reversal, in 158 and
185 s of CPU against 486 and 435 s.

Run time
--------

The tt run above took 1186 s of wall time on 3 cores, 621 s of it the fit
(the ring runs set it, three bands at a time) while the machine carried
other jobs. The longest model run is the 66 µs quiet run at N = 10. Four
BSIM-CMG devices of the filter take about two thirds of the model's time per
step, and the whole model costs about 6 to 11 s per simulated µs.

The loop bench's faster response (design review L6)
---------------------------------------------------

The transistor loop at tt crossed zero 68 ns after a 100 ps step, with a
far-side peak of -16.1 ps and -11.2 ps forty cycles on, where a linear loop
built from its static figures predicts 76 ns, -11.5 ps and -7.8 ps. We ran the
loop bench's own case on the model fitted at tt (N = 10, band 4, code 5, a
100 ps step placed on the divided edges of an open-loop run from the same
preset), once with C1 at the lock point, with C1 a fraction of a millivolt
above it, and with the pump scaled up.

.. list-table::
   :header-rows: 1

   * - Case
     - Zero crossing (ns)
     - Far-side peak (ps)
     - e(40) (ps)
   * - Transistor loop (loop bench, wire = 1)
     - 68
     - -16.1
     - -11.2
   * - Linear loop from static figures
     - 76
     - -11.5
     - -7.8
   * - Model, C1 at lock
     - 74.8
     - -11.2
     - -7.2
   * - Model, C1 0.20 mV above lock
     - 67.1
     - -17.0
     - -12.3
   * - Model, C1 0.25 mV above lock
     - 65.2
     - -18.6
     - -13.5
   * - Model, pump x 1.3
     - 58.6
     - -14.9
     - -2.9

The model with C1 at lock agrees with the linear loop, and the static figures
it was fitted from also agree with the transistor runs: the pump's charge per
unit phase error is within 0.4 % of its DC current (15.14 against 15.13 µA up,
15.21 against 15.15 µA down at code 5), and band 4 has a local gain of
2.18 GHz/V at vmid, as the ring bench read before. A higher loop gain cannot
match the transistor trace, since it speeds the crossing but leaves almost no
error at cycle 40. A C1 preset about 0.2 mV above the loop's own lock point
reproduces all three transistor figures within about 1 ps. We conclude that L6
was the preset error, not a faster loop. At 31 ps of phase per mV of C1 it
adds a ramp that looks like extra gain in the first cycles and a slow tail
later, which is why the agreement benches compare paired runs from one state.

These runs were made on 2026-12-22 from a fit at tt with 7 ring points a band
(``benches/model.py --preset-study`` repeats them from a fresh fit at the
corner given).
