Design failures
===============

Each failure met while designing is kept here with its cause and fix, block by
block, in the order it was met.

Loop and benches
----------------

Swap of the pump and bias did not lock
   With the transistor pump and bias in the behavioural loop (``make swaps``,
   stage 2) the phase error grew from 100 to 266 ps and vctrl fell after a
   leading reference edge. The deck started from ``uic``, and the bias had
   not settled 24 ns later (``icp_ref`` at 0.27 V against 0.31 V), so the pump
   gave little more than its switch charge. We now compute the operating point
   with vctrl and C1 held by ``.ic``, and the stage locks (10.0 ps).

Operating point failed with the transistor divider
   Stage 4 stopped with "timestep too small" in the operating point, after
   gmin and source stepping failed on floating nodes inside the detector and
   the dynamic flip-flops. A shunt of 1 GOhm on every node (``rshunt=1e9``)
   gives those nodes a path, and the operating point converges. Its current
   on vctrl is 0.35 nA, which moves the phase by under 0.1 ps.

Loop run stopped at the detector enable
   The first whole-transistor lock run stopped with "timestep too small" on
   the ``en`` tie at 10.1935 ns, the corner of the ``pfd_en`` ramp. The same
   deck with the corner at 10.2 ns ran through. The loop bench now puts every
   computed source corner on the 1 ps grid.

Sizing tables
-------------

gm/ID derivation stopped at ff
   The rvt pmos off current at -40 °C is below what the sweep resolves and
   read 0, so gm/ID had no positive current. gm/ID is now taken only over the
   rising part of the sweep with a positive current.

A 4 ps step made the ring 4.3 % slow
   The step-cost ring ran at 477.2 ps against 457.5 ps at 1 ps, because 4 ps
   is too coarse for its edges. Everything that measures frequency or phase
   keeps a 1 ps maximum step.

Bias, pump and filter
---------------------

icp_ref 17 % low
   The V/R amplifier's SLVT pair could not swing up to the follower's gate,
   so the resistor saw 35 mV less than its reference. An LVT pair, a 32-fin
   SLVT follower and a 1-fin mirror load fixed it.

Beta current twice the design value
   The beta multiplier gave 5.4 µA instead of 2.5 µA, because in moderate
   inversion the gate-source difference across Rbeta is larger than the
   weak-inversion formula gives. Rbeta went from 24 k to 43 k.

vlo tap at 590 Ohm at ss
   The tap buffer's PMOS pair was in triode at 125 °C over an LVT mirror. An
   SLVT mirror, and an LVT-pair variant for vlo, brought the preset path under
   200 Ohm.

Up current 5.5 % short at vctrl = 0.5 V at ss
   The replica amplifier could not pull the LVT source gates low enough. SLVT
   sources fixed it (2.4 % worst at ss).

Preset path at 321 Ohm at ss
   The tap buffer's output resistance was limited by its gain at 125 °C. Its
   output stage went from 20 to 25 µA, with LVT gates weighted per tap.

Timestep too small at en rising
   From all nodes at 0, trap integration stalled on the bias enable inverter.
   The start-up runs use gear, and the internal gates got decoupling.

Operating point failed at ff with bias, pump and filter together
   Newton did not converge from the default start. ``itl1=500`` with a node
   shunt and a 4-fin enable inverter fixed it. The gmin fallback still runs
   and recovers in the logs, so every top-level deck uses the same options.

Phase-frequency detector
------------------------

Step of 0.35 ps in the transfer at zero
   The reset NAND's delay depended on which input arrived last, through its
   stack order. The reset gate is now two stacks in opposite order.

Later pulse 0.2 ps long for offsets of 5 to 20 ps
   The reset NAND's Miller kick reached the outputs, and the stack node under
   rstb kicked rstb when one flip-flop set. A separate feedback tap for the
   reset gate and rstb at the foot of its stacks took the gain error from 3.3 %
   to 0.7 %.

2.3 ps skew between up and upb
   The 1-fin pass gate was faster than the 1-fin inverter beside it. A 2-fin
   pass gate and a 2-fin inverter leave 0.67 ps.

Reset pulse grew 31 % with doubled wire loads
   The delay stages were 1-fin and mostly loaded by wire. Gate-loaded stages
   (a 3-fin inverter into a 7+7-fin dummy inverter) cut the growth to 13 %,
   inside 40 to 80 ps in every case run.

Singular operating point at ff
   MOS capacitors with every terminal on one rail left nodes with no DC path.
   They were replaced by the dummy inverter load.

Detector transfer wrong above a 3 ps step
   A larger step gave "timestep too small" and about 0.1 ps of error in the
   transfer. The detector bench keeps a 1 ps maximum step.

Output buffer
-------------

Operating point gave NaN at ff
   BSIM-CMG convergence in the buffer bench. A node shunt (``rshunt``) in the
   bench options fixed it.

Prescaler and counters
----------------------

Prescaler output dipped to 0.45 V at ss
   When the output held high across a clock edge, the TSPC third stage pulled
   down while its second-stage node was still falling. Every flip-flop now
   gates that pull-down with the inverse of its first-stage node.

Floating output bumped to 0.25 V
   A series pmos whose source moved coupled into the floating output ``a``.
   The data pmos now sits at vdd and the clock pmos next to the first-stage
   node.

No operating point for the dynamic divider alone
   The dynamic nodes have no DC solution, and the operating point returned
   NaN. The divider benches start every node at zero under full supply
   (``uic``). The loop decks instead give every node a 1 GOhm shunt.

Timestep too small under trap
   Node charges in this kit are about 1e-16 C, so the default chgtol of
   1e-14 never limited the step, and ringing grew until Newton failed. The
   divider benches use gear with ``chgtol=1e-16``.

Detector output stopped Newton at ff in the divider bench
   With the detector enabled, its dn stage switching on the first divided
   edge stopped the run at ff even at a 2.5 ps step. The divider bench holds
   the detector's ``en`` low, so ``dout`` still sees the same input gate.
