Noise of the ring's bias path
=============================

The ring's rails are fed by two mirrors, a PMOS head and an NMOS tail of 900
fins each, whose gates come from one pair of diodes. Two currents meet in those
diodes. The fixed branch copies ``iosc`` from the bias block, a VDD/R reference
of about 20 µA, and carries about 60 % of the rail current at vmid. The vctrl
branch is a pair of degenerated transconductors that add current above vmid and
take it away below. Every noise current in this path reaches the rails
multiplied by the mirror ratios, so a quiet ring can still be a noisy
oscillator.

In the first ring the current gain from ``iosc`` to the rails was about 140
(10 from ``Nosc`` to ``Nfix``, 14 from the diodes to the head), with no
filtering anywhere. The bias block's own devices and the 4-fin ``iosc`` diode
then set the oscillator's noise, far above the ring's own devices.

What changed
------------

The fixed branch carries no loop signal, so it is filtered far below the loop
bandwidth. ``Nfix``'s gate sits behind ``Rfix`` (40 MΩ) and ``Cfix`` (10 pF),
a corner near 400 Hz. The corner is placed well below the 10 kHz edge of the
jitter band on purpose, because the resistor's own noise lies under the same
low-pass and most of it then falls outside the band. Both ``Nosc`` and
``Nfix`` moved from l = 40n to l = 120n, further into inversion, which lowers
``Nfix``'s current noise for its current.

The vctrl branch must pass the loop's signal, so it is not filtered. Instead
every device in it and both diodes carry 2.8 times their first current, and
the head and tail now mirror the diodes by 5 and not 14. A mirror's noise at
its output goes as the ratio squared times the diode's current, so this takes
the noise power of the diodes and of the transconductors down to about a third.
The head and tail are unchanged, and the DC gain from ``iosc`` to frequency is
about the same as before. The ring draws 3.0 mW at 4.49 GHz at tt (osc bench),
against 2.1 mW before, most of the difference being the diodes and the
transconductors.

The filter's time constant is 0.4 ms, so a start-up pulse shorts ``Rfix`` for
a while after ``en`` rises. The pulse is ``en`` and not ``dly``, where ``dly``
is ``en`` delayed by 2.2 MΩ and 0.5 pF, so it lasts about 0.7 µs at tt and
1 µs at ss.
While ``en`` is low, a switch in ``Nfix``'s drain turns the branch off, so the
filter keeps its charge and the ring starts from a settled bias whenever the
bias block stays on.

Bench
-----

``benches/bias_noise.py --corner X`` runs at one corner. It finds the band and
vctrl for 4.5 GHz from the ring bench, then measures each part's gain to
frequency on the oscillating ring with the bias block driving ``iosc``. A test
current is added for one measurement window at a time on ``pb`` (the node where
the vctrl converter and ``Nfix`` meet the diode), into ``rail_p`` and out of
``rail_n``. ``iosc`` carries its test current from the start in a second run,
because the filter takes milliseconds to follow it. The ring is a probe copy of
``spice/vco.sp`` with those nodes brought out as ports.

The noise comes from ``.noise`` (the default sparse solver) on the bias block
and the ring's bias path, cut from ``spice/vco.sp`` where it meets the stages,
with the rails held at their mean voltages in oscillation. The output is the
frequency read from the two rail currents through the measured rail gains, so
each device's output noise is its frequency noise S_f. The bench checks this
against the transient: the fixture's gain from ``iosc`` and from ``pb`` to
frequency at 10 Hz must come out within 15 % of the measured ones, or the
bench fails (they agreed within 5 % at tt and ss). Phase noise is L(f) = S_f / (2 f²), and the in-loop jitter integrates
S_f / f² times f² / (f² + (5 MHz)²) from 10 kHz to 100 MHz. Every jitter
figure here is an estimate. A last run starts the bias block and the bias path
together from every node at 0, as the top does, and reads the time until the
rail current stays within 0.3 % of its value at the end of a 3 µs run.

Parts are grouped by device: the bias block (``iosc``), the fixed branch
(``Nosc``, ``Rfix``, ``Nfix`` and its switches), the vctrl converter (``Nvn``,
``Nvp``, ``Rvn``, ``Rvp``, ``Nven``) and the mirrors (``Npb``, ``Npr``,
``Nnb``, ``Nhead``, ``Ntail``). Current noise is referred to ``iosc`` for the
bias block and to ``pb`` for the rest.

Results
-------

All runs are ``python3 benches/bias_noise.py`` on 2026-12-22, band 11 at tt
and band 14 at ss, with wire = 2. The before column is the same bench on the
first ring (``--corner tt --band 11``, given the netlist with ``spice/vco.sp``
as it was before this change).

.. list-table::
   :header-rows: 1

   * - Part
     - Figure
     - Before, tt
     - After, tt
     - After, ss
   * - bias block (``iosc``)
     - df/di at ``iosc`` (MHz/µA)
     - 101.1
     - 92.1
     - 83.0
   * -
     - current noise at 1 MHz (pA/√Hz)
     - 6.25
     - 6.16
     - 5.92
   * -
     - L at 1 MHz (dBc/Hz)
     - -67.2
     - -136.3
     - -140.4
   * -
     - jitter (ps)
     - 10.49
     - 0.02
     - 0.02
   * - fixed branch
     - current noise at ``pb`` (pA/√Hz)
     - 22.5
     - 8.67
     - 8.16
   * -
     - L at 1 MHz (dBc/Hz)
     - -75.8
     - -93.3
     - -93.8
   * -
     - jitter (ps)
     - 4.30
     - 0.69
     - 0.59
   * - vctrl converter
     - df/di at ``pb`` (MHz/µA)
     - 10.39
     - 3.63
     - 3.58
   * -
     - current noise at ``pb`` (pA/√Hz)
     - 2.09
     - 3.53
     - 3.68
   * -
     - L at 1 MHz (dBc/Hz)
     - -96.5
     - -101.1
     - -100.7
   * -
     - jitter (ps)
     - 0.41
     - 0.24
     - 0.25
   * - mirrors
     - df/di into ``rail_p``, out of ``rail_n`` (MHz/µA)
     - 0.541, 0.417
     - 0.533, 0.407
     - 0.623, 0.473
   * -
     - current noise at ``pb`` (pA/√Hz)
     - 6.45
     - 11.27
     - 10.61
   * -
     - L at 1 MHz (dBc/Hz)
     - -86.7
     - -91.1
     - -91.6
   * -
     - jitter (ps)
     - 1.26
     - 0.76
     - 0.72
   * - whole bias path
     - L at 1 MHz (dBc/Hz)
     - -66.6
     - -88.8
     - -89.2
   * -
     - jitter (ps)
     - 11.41
     - 1.05
     - 0.97
   * -
     - start-up to 0.3 % (µs)
     - 0.13
     - 0.57
     - 0.86

Before the change the bias block gave 10.5 ps alone, mostly from its reference
mirror ``Nrefp``, its resistor ``Rref`` and its amplifier, and the ring's own
``iosc`` diode gave 4.1 ps. After it the loudest devices are ``Nfix`` and
``Npb`` (0.57 and 0.58 ps at tt), then ``Rfix`` (0.39 ps), ``Nnb`` and
``Npr``. An intermediate step with the filter and a ratio of 7 gave 1.22 ps at
tt, so the ratio of 5 bought the last 0.17 ps for about 0.7 mW.

The bench does not estimate the ring's own devices, so the comparison is with
the noise budget's line for them (1.3 ps, at -90 dBc/Hz at 1 MHz). An estimate
made outside the project before this change put them at about -91 dBc/Hz and
0.8 ps. The bias path at 1.05 ps therefore still misses its own line in the
budget (under 0.8 ps), and at 1 MHz it is about as loud as the ring itself, so
the ring with its bias is near -87 dBc/Hz and not -90. With the other lines of
the budget unchanged, the root sum of squares is about 2.2 ps against the
specification's 4 ps. Quieting it further needs the fixed and vctrl currents on
separate heads, so that the fixed head's gate can be filtered as well.

Start-up and leakage
--------------------

The bias block and the fixed branch, started together from every node at 0,
settle in 0.57 µs at tt and 0.86 µs at ss, inside the sequencer's 1.5 µs bias
wait. Gate leakage of ``Nfix`` (tens of pA) flows through ``Rfix``, so the
operating point sits a little below the diode's voltage while the pulse leaves
the gate at the diode's voltage. The rail current is therefore 0.32 % high at
tt (0.37 % at ss) when the pulse ends, and it decays with the filter's 0.4 ms.
The band search and the gain measurement see a frequency about 0.3 % high,
which moves a 64-cycle count by 0.2, and the loop tracks the decay with a phase
error well under 1 ps.

Decks that set ``rshunt=1e9`` must start ``xvco.fg`` by ``.ic`` at the ``iosc``
diode's voltage, as ``mbatspc/ring.py`` does (``ring.filter_ic``). The shunt's
1 GΩ against ``Rfix`` would otherwise hold the gate about 15 mV low, which
slows the ring by several percent, and in a run where ``en`` rises the start-up
pulse then pulls it back while the ring is being measured. The first ring bench
run with the filter read 16 % slow at tt for that reason.
