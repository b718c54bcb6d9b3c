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
subcircuit gets a copy of its own, so the 252 devices draw 252 values, in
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

The figures below are from the model bench of the whole CI run of commit
75fba57 (``.ci/run`` on a clean clone, 2026-12-23), which makes the corner's
fit (16 ring bands, pump, PFD) and then runs the twenty transients with
three processes beside the model runs. They are schematic with doubled wire
loads, on the main-branch balanced pump.

.. list-table::
   :header-rows: 1

   * - Corner
     - ss
     - tt
     - ff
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
     - -106.9 (19)
     - -101.3 (11)
     - -96.2 (11)
   * - static_phase_ps (worst seed)
     - 5.003 (16)
     - 4.453 (11)
     - 5.085 (11)
   * - static_phase_nominal_ps (fitted, no draw)
     - 3.83
     - 1.248
     - 0.03022
   * - Largest ripple (µV)
     - 0.7887
     - 1.204
     - 1.909
   * - Mismatch part of the run (s)
     - 914
     - 831.5
     - 1026

The reference spur meets the specification's -35 dBc at ss by 72 dB, and the
untrimmed static phase error meets the specification's 10 ps at every corner
for the worst of the ten seeds: 5.0, 4.5 and 5.1 ps at ss, tt and ff, against
40, 71 and 83 ps with the replica-balanced pump (2026-12-22). The own row
static_phase_bound now holds the same figure as a binding row. The device
count is 252 a seed, twenty more than the replica pump's.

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
     - +3.413
     - -109.87
     - +4.453
     - -101.28
     - +5.085
     - -96.20
   * - 12
     - +2.476
     - -120.51
     - +2.590
     - -107.30
     - +3.505
     - -102.41
   * - 13
     - +0.264
     - -116.88
     - +1.373
     - -112.63
     - +2.316
     - -109.61
   * - 14
     - -2.127
     - -115.72
     - -0.399
     - -122.63
     - +1.119
     - -117.61
   * - 15
     - -1.085
     - -116.88
     - +0.121
     - -112.47
     - +1.635
     - -118.32
   * - 16
     - -5.003
     - -108.26
     - -2.689
     - -108.04
     - -0.176
     - -116.97
   * - 17
     - -1.445
     - -126.33
     - +0.492
     - -110.09
     - +2.427
     - -104.52
   * - 18
     - +0.382
     - -113.14
     - +1.964
     - -107.74
     - +3.530
     - -102.14
   * - 19
     - -0.260
     - -106.92
     - +1.174
     - -123.38
     - +2.329
     - -115.64
   * - 20
     - -4.100
     - -107.78
     - -1.403
     - -103.07
     - +0.921
     - -99.06


How the pump holds its balance
------------------------------

The static phase is close to the reset width times the up/down current
mismatch, δ = t_reset (I_dn / I_up - 1), with a reset pulse of 80, 61 and
49 ps at ss, tt and ff. The first pump balanced a replica of its source
against a replica of its sink, and the main source followed its replica only
through a mirror. A 10 mV sigma on every device then left about 14 mV of sigma
between each main mirror and its replica, and at a gm/ID near 20 the worst of
ten seeds reached 40, 71 and 83 ps at ss, tt and ff (the runs of 2026-12-22
in ``doc/failures.rst``). A one-seed split of seed 13 at ss gave +32.8 ps
with the pump's draws alone.

The pump in ``spice/cp.sp`` now sets its balance on the main branch.

.. list-table::
   :header-rows: 1

   * - Part
     - What it does
   * - Steering pairs
     - The source and the sink each flow either into vctrl or into dump.
       Between pulses (both pairs off) the source flows into dump and the
       sink out of it.
   * - Rhold, 200 kOhm
     - Holds dump at vbuf between pulses, so dump sits Rhold times the
       source-sink difference away from it (5 mV for 25 nA).
   * - Sample switches, Csh
     - Pass dump to the balance amplifier only while both pairs are off.
       A pulse, a pull-in pulse or an offset current never reaches it.
   * - Balance amplifier
     - Compares the sampled dump with vctrl and drives the gate of every
       source unit (vbp, 8 pF). Its load diode is a source unit, so zero
       input gives the nominal current. Each of its four devices is four
       instances, so their draws average.
   * - Dump buffer, pass gates
     - While either pair steers to vctrl the pass gates tie dump to vbuf, a
       follower of vctrl that carries up to 32 µA either way, so the other
       branch's current comes from the buffer and dump stays put.
   * - Switch drivers
     - One 4-fin inverter a switch gate, fed from the opposite detector
       output, so both steering crossings pair an NMOS-driven fall with a
       PMOS-driven rise and the detector drives 8 fins a pin.

Mismatch between the source and the sink is thus nulled at the operating
point, whatever the mirrors draw, and what is left comes from the balance
amplifier's offset. That offset moves dump away from vctrl, and the switch
nodes (about 3.7 fF together) then swing by it at every pulse. We found this
with one-seed runs of ``mismatch.one_seed`` at tt, N = 18, code 3 and
0.375 V, with the draw of a single pump device set by hand and every other
draw at zero (a script outside the project, not committed, 2026-12-23):

.. list-table::
   :header-rows: 1

   * - Pump variant
     - No draw (ps)
     - +10 mV on the amplifier's dump input (ps)
     - +10 mV on the buffer's input (ps)
     - +10 mV on the main sink (ps)
   * - Amplifier against vbuf, Rhold 50 kOhm, 12-fin up switches
     - -7.42
     - -3.14
     - -9.67
     - -7.11
   * - Amplifier against vctrl, Rhold 200 kOhm
     - -6.64
     - -3.20
     - -6.30
     -
   * - and 8-fin up switches
     - -4.80
     - -2.06
     -
     -

The main sink's draw now moves the static phase by 0.3 ps where it moved it
by 12.7 ps in the replica pump, and the buffer's by 0.3 ps once the amplifier
compares with vctrl. The offset left with no draw came from the detector's
output stage, whose 2-fin inverters drove the wider switch gates with slow
edges. With ideal equal drivers on the four inputs the pump alone was within
0.5 ps. The switch drivers, then four instances of each amplifier device,
brought the worst of ten seeds at tt from 15.1 ps to 4.3 ps.

The balance is a loop of its own, and ``benches/pump.py`` prints its gain,
unity-gain frequency and phase margin from dump's impedance with the loop
closed and with it opened for AC at vbp (a large inductor from the
amplifier's output). It also shows the balance ignoring net current: a run of
lock pulses, then of up pulses 800 ps longer than the down pulses each
cycle (as a fractional offset current would make), each followed by a 2 ns up
and a 2 ns down probe.

.. list-table:: ``python3 benches/pump.py --corner C``, 2026-12-23, wire = 2
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - mismatch_max_pct (codes 0, 5, 15, 0.20 to 0.50 V, in pulses)
     - 0.51
     - 0.76
     - 0.48
   * - balance_gain_db, balance_ugf_mhz, balance_pm_deg
     - 63.7, 22.5, 71.1
     - 51.6, 8.8, 80.1
     - 69.4, 53.1, 61.5
   * - balance_lock_pct, balance_offset_pct (up against down)
     - -0.13, -0.04
     - -0.19, -0.00
     - -0.11, -0.11
   * - crossing_mismatch_pct (code 15, passives 20 % low)
     -
     - 0.34
     -

The 800 ps offset moves the balance by under 0.2 % of the current, where a
balance that always sensed the main branch would copy the whole net current
into up and down (20 % for an offset of 0.2 Icp). A fractional offset current
is therefore best built as a sink (or source) unit tied straight to vctrl
behind its own switch, outside the steering pairs and dump, so the balance
neither sees nor cancels it.

The static DC sweep of the model fit holds one pair on for good, with the
sample open. There the source runs at the amplifier's zero-input preset,
which reads 5 to 15 % above the sink over the window at tt. The fit scales
both sides to the charge per phase error of the detector run, in which the
balance acts, so the model's currents at vmid are the balanced ones.
