Control logic and registers
===========================

The controller ``mbatspc_ctrl`` (``rtl/``) brings the loop up from reset and
watches it afterwards. It runs on the 250 MHz reference, except for the
monitor's edge counter and the watchdog, which run on ``div_out``. Every
crossing between the two clocks goes through a Gray code and a two-flop
synchroniser, and no combinational path crosses.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 6 8 72

   * - Port
     - Dir
     - Width
     - Function
   * - ``ref_clk``
     - in
     - 1
     - 250 MHz reference
   * - ``div_out``
     - in
     - 1
     - divided clock from the analog top
   * - ``rst_n``
     - in
     - 1
     - asynchronous reset, active low. Its release alone raises ``en`` and ``div_rst_n``
   * - ``addr``
     - in
     - 4
     - register address, synchronous to ``ref_clk``
   * - ``wdata``
     - in
     - 8
     - write data
   * - ``write``
     - in
     - 1
     - write strobe, one reference cycle
   * - ``rdata``
     - out
     - 8
     - registered read data of ``addr``, valid one cycle after ``addr`` is set
   * - ``en``
     - out
     - 1
     - bias, ring and divider enable (``rst_n`` and CONTROL bit 0)
   * - ``div_rst_n``
     - out
     - 1
     - divider counters' reset, low for two cycles while a new N is loaded
   * - ``pfd_en``
     - out
     - 1
     - detector enable, high only while the loop is released and the reference is present
   * - ``cal``, ``calb``
     - out
     - 1, 1
     - calibration: R-C1 branch open and C1 held at vmid
   * - ``pre_lo``, ``pre_mid``, ``pre_hi``
     - out
     - 1 each
     - preset switches tying vctrl to vlo, vmid or vhi. At most one is high
   * - ``band``
     - out
     - 4
     - ring band, 15 fastest
   * - ``icp``
     - out
     - 4
     - pump trim, Icp = (10 + code) µA
   * - ``p``, ``s``
     - out
     - 4, 2
     - divider loads, N = 3P + S
   * - ``lock``
     - out
     - 1
     - lock flag
   * - ``cal_fail``
     - out
     - 1
     - calibration failed
   * - ``ref_lost``
     - out
     - 1
     - reference watchdog flag, straight from the ``div_out`` domain
   * - ``mon_flag``
     - out
     - 1
     - monitor flag, last window 4 or more counts off 256

Registers
---------

A write takes effect on the reference edge that samples ``write`` high. Reads
are registered, so ``rdata`` shows the register addressed in the previous
cycle. Unused addresses read 0 and ignore writes.

.. list-table::
   :header-rows: 1
   :widths: 8 16 10 10 56

   * - Addr
     - Name
     - Bits
     - Reset
     - Access and meaning
   * - 0x0
     - RATIO
     - [7], [4:0]
     - 10
     - R/W. Pending N in bits 4:0, and the fractional mode in bit 7. A write of
       9 to 31 with bit 7 clear, or of 12 to 27 with bit 7 set, is accepted; any
       other (bits 6:5 set, below 9, or outside 12 to 27 with bit 7 set) is
       refused: N and the mode keep their values, nothing restarts, and STATUS
       bit 4 is set until the next accepted write
   * - 0x1
     - CONTROL
     - [2:0], [3]
     - 0x1
     - R/W. Bit 0 ``en``, bit 1 manual band, bit 2 manual trim. Every write
       restarts the sequence, and bit 3 (reads 0) has no effect of its own.
       While bit 0 is low the sequencer waits in the bias wait
   * - 0x2
     - BAND_MANUAL
     - [3:0]
     - 8
     - R/W. Band used while CONTROL bit 1 is set, taken at the load step; the
       band search is skipped
   * - 0x3
     - CODE_MANUAL
     - [3:0]
     - 5
     - R/W. Pump code used while CONTROL bit 2 is set, taken when the trim
       ends; the gain is still measured
   * - 0x4
     - STATUS
     - [5:0]
     - 0
     - R. Bit 0 ``lock``, 1 ``cal_fail``, 2 ``ref_lost`` (synchronised), 3
       ``mon_flag``, 4 ratio refused, 5 ``div_out`` stopped (no edge for 64
       reference cycles)
   * - 0x5
     - STATE
     - [3:0]
     - 0
     - R. Sequencer state: 0 bias wait (also while disabled), 1 load N, 2 band
       search, 3 gain measurement, 4 return to vmid, 5 released, 6 waiting for
       the reference
   * - 0x6
     - SETTING
     - [7:0]
     - 0x58
     - R. Band in use (bits 3:0) and pump code in use (bits 7:4)
   * - 0x7
     - COUNT_LOW
     - [7:0]
     - 0
     - R. Monitor count bits 7:0. Reading it latches bit 8 from the same sample
   * - 0x8
     - COUNT_HIGH
     - [0]
     - 0
     - R. Monitor count bit 8 from the latch
   * - 0x9
     - GAIN_LOW
     - [7:0]
     - 0
     - R. Gain count D bits 7:0
   * - 0xA
     - GAIN_HIGH
     - [7:0]
     - 0
     - R. D bits 11:8, sign-extended (D is a 12-bit two's complement value)
   * - 0xB
     - RATIO_ACTIVE
     - [7], [4:0]
     - 10
     - R. N in use by the divider (bits 4:0) and the fractional mode in use (bit 7)
   * - 0xC
     - FRACTION_LOW
     - [7:0]
     - 0
     - R/W. Pending fraction F, bits 7:0. In fractional mode the ratio is
       N + F / 65536
   * - 0xD
     - FRACTION_HIGH
     - [7:0]
     - 0
     - R/W. Pending fraction F, bits 15:8

A locked monitor count of 256 is 0x100, so it reads 0x00 at COUNT_LOW and 0x01
at COUNT_HIGH. Software reads COUNT_LOW first. Both bytes then come from one
sample, so a window that ends between the two reads cannot give 511 or 0.

Fractional mode
---------------

In fractional mode the output runs at (N + F / 65536) x 250 MHz. A third-order
MASH 1-1-1 modulator (``rtl/mash.sv``, three 16-bit accumulators on the
reference clock) adds -3 to +4 to N in every reference cycle, so the ratio sent
to the divider stays within 9 to 31 for the N of 12 to 27 that RATIO accepts
with bit 7 set. The fraction and the mode are double-buffered with N: a write
of FRACTION_LOW or FRACTION_HIGH only changes the pending fraction. The next
accepted RATIO write stages it, and N, F and the mode are copied together at the
load step that follows. A restart, a loss of lock or a returning reference
reloads only what the last accepted RATIO write staged. FRACTION_LOW and
FRACTION_HIGH read the pending fraction.
For N = 14.25 (3.5625 GHz), software writes 0x00 to FRACTION_LOW, 0x40 to
FRACTION_HIGH and then 0x8E to RATIO.

During calibration the modulator is held cleared and the divider runs at N
rounded to the nearest integer (N + 1 when F is 0x8000 or more), so the band
search and the gain measurement count at that ratio. The modulator starts at
release. P and S leave flip-flops on the reference fall in both modes. In
lock the counters load them at the divided rise, which the modulator moves by up
to about 0.7 ns either side of the reference rise, so every change still comes
more than a nanosecond from a load. In the pull-in after release a change can
meet a load, and the counters may then take a mix of the old and the new P (for
example 0 on a change from 0100 to 0011), which gives one long cycle in the
pull-in. That case has not been run on transistors. With bit 7 clear, P and S
come from N alone and F is ignored.

Two limits of the mode are still open (``signoff/pending``). Because the divided
edge swings by about two oscillator periods every cycle, it crosses the pump's
up/down balance point, and an up/down mismatch folds the modulator's noise into
the loop band. A loop estimate with the mismatch of our own seeds gives 5 to 11
ps of jitter where the matched pump gives about 1.2 ps. The usual fix is a
constant pump offset that keeps the detector on one side, with P and S then
registered from ``div_out``. Calibration at N rounded can also leave the lock
point at the edge of the control window (N = 16, F = 0x7FFF at the crossing
with low passives), which running the modulator from the band search onward
would avoid.

Start-up sequence
-----------------

Reset release raises ``en`` and ``div_rst_n`` with no reference edge needed, so
the bias, the ring and the divider start at once, and a reference that is
missing from power-up is flagged by the watchdog. The reference-domain logic
leaves reset on the second reference edge. From then on the sequencer counts
reference cycles as below (the figures are for a search that does not need its
fifth step).

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 50

   * - Step
     - Cycles
     - Ends at
     - What is driven
   * - Bias wait
     - 375
     - 1.5 µs
     - ``cal`` high, vctrl and C1 at vmid, ``pfd_en`` low
   * - Load N
     - 2
     - 1.5 µs
     - ``div_rst_n`` low while the pending N is copied to ``p`` and ``s``
   * - Band search
     - 4 × (8 + 64)
     - 2.7 µs
     - vmid, trial bands from 8 down the binary tree
   * - Gain measurement and trim
     - 8 + 512 + 8 + 512 + 17
     - 6.9 µs
     - ``pre_lo`` then ``pre_hi``, then the code is chosen
   * - Return to vmid
     - 8
     - 6.9 µs
     - ``pre_mid``
   * - Release
     - 0
     - 6.9 µs
     - ``cal`` low, presets off, ``pfd_en`` high, lock windows start
   * - Lock
     - 5 × 256
     - 12.1 µs
     - ``lock`` high after five clean windows

Band search
^^^^^^^^^^^

The search is a 4-step successive approximation at vmid. Each step sets the
next bit of the trial band, waits 8 cycles and counts divided edges over 64.
A count at or below 64 keeps the bit. After four steps the last trial that kept
its bit and the last one that cleared it are the bands just below and just
above the target, and the band whose count is nearer 64 is chosen. A tie goes
to the faster band, because the ring's tuning flattens near the top of the
window, so the slower band would lock where it has the least reach. When every
bit cleared, band 0 was never tried, and a fifth step measures it.

The search counts every band that it can present, so the divider must divide
all of them. It does so at every corner: the prescaler bench reaches well past
the fastest band (9.4 GHz at ss with doubled wire loads), and the divider bench
runs down to the slowest input the search can present (band 0 at 0.20 V). That
is the basis on which the search trusts every count, and the logic holds no
band limit of its own.

Gain measurement and trim
^^^^^^^^^^^^^^^^^^^^^^^^^

With C1 held at vmid, vctrl is preset to vlo and then to vhi, and divided edges
are counted over 512 cycles at each after 8 cycles of settling. The counts have
11 bits of their own because near the top of a band they pass 512 (540 at
N = 18 in the nominal plan). The gain count is D = count(vhi) - count(vlo), and
the code is the one that brings (10 + code) D nearest 1044. A tie goes to the
lower code. At nominal Kvco/N (1.7e8 Hz/V) D is 69.6 and the code is 5.

``cal_fail`` is raised when D is not positive, or when the target count of 512
lies outside the band's reach, which is the two counts extrapolated by D/4 to
0.20 and 0.50 V. The extrapolation takes vlo and vhi at their nominal 0.25 and
0.45 V. The loop is released even then, so that a marginal case may still lock.
``cal_fail`` is also raised when lock has not come 2000 cycles (8 µs) after
release, and the sequence then starts again at the load step.

Lock detector
^^^^^^^^^^^^^

Windows of 256 reference cycles start at release, and each reads the divided
edges counted in it. Lock is declared after five consecutive windows within 1
of 256 whose errors also add up to within 1. In lock, a window 2 or more off,
or a running sum of the window errors that reaches 2 in magnitude, drops lock
and sends the sequencer back to the band search. The running sum is cleared
only when lock is declared. A loop that slips one cycle in 333 reads 255 or 256
in every window, and only the sum catches it.

Monitor
^^^^^^^

A 12-bit Gray counter of divided edges runs on ``div_out`` and is synchronised
and decoded in the reference domain. The band search, the gain measurement and
the lock detector all take differences of this one count at their own window
edges. The monitor publishes its own difference over free-running 256-cycle
windows, saturated at 511, in COUNT_LOW and COUNT_HIGH. It is armed by the
first lock after a release, and from then on ``mon_flag`` shows whether the
last window was 4 or more counts off 256. It is disarmed whenever the sequencer
leaves the released state. A restart by software, the enable or a lost
reference clears the flag on the next cycle. A loss of lock instead starts a
watch, because a frequency error of 2 % drops lock (a window 2 counts off)
before a monitor window can read 4 counts off. Under the watch the windows are
still judged, a raised flag is held, and the next lock ends the watch, so the
flag rises at most once through the recalibration and is judged again in the
new lock.

Watchdog
^^^^^^^^

A 3-bit Gray count of reference edges is synchronised into ``div_out``. If it
does not change for 32 divided cycles, ``ref_lost`` is set. A count is used
rather than a reference level because a ``div_out`` locked to the reference
samples a level at the same phase on every edge and would see no change. The
flag clears after four changes have been seen again, which keeps it high long
enough for the reference domain to notice.

``ref_lost`` acts on the analog controls directly, through the asynchronous
clear of the ``pfd_en``, ``pre_lo`` and ``pre_hi`` flops and the asynchronous
set of the ``pre_mid`` flop, whatever the sequencer's state, because with the
reference gone the sequencer's clock has stopped. When the reference returns,
the sequencer sees the synchronised flag two cycles later and parks in state
6, which aborts a search or trim in progress. ``ref_lost`` falls only after
four reference edges have reached the watchdog, so the parked flops' inputs
already hold their parked values when it releases them. The sequencer then
starts again at the load step (or at the bias wait if reset released less than
a bias wait earlier).

The watchdog is clocked by ``div_out``, so a divided clock that stops would
freeze the flag in whatever state it had. The reference domain therefore
watches the decoded edge count, and when no divided edge has come for 64
reference cycles it holds the watchdog in reset, which clears ``ref_lost``.
STATUS bit 5 shows this state. When the reference and ``div_out`` are both
missing nothing can be clocked, and the flag keeps its last value.

The 3-bit count has a blind spot when ``div_out`` runs at exactly an eighth of
the reference (31.25 MHz), because the count then reads the same on every
divided edge. Locked, ``div_out`` equals the reference. During the band search
it would need N of 28 or more and a band near 0.97 GHz, which lies outside the
ratios of 10 to 18 that the product uses.

Restarts and the enable
^^^^^^^^^^^^^^^^^^^^^^^

The sequence restarts at the load step on an accepted write of RATIO, on any
write of CONTROL, on a loss of lock, and when a release has not locked within
2000 cycles. A returning reference restarts it too, at the load step, or at the
bias wait if the first bias wait had not ended. A write of FRACTION_LOW or
FRACTION_HIGH reaches the divider only with the RATIO write that stages it, so
it restarts through that write. During the bias wait a write only changes what
the load step will take, and the bias wait runs on.

The sequencer drives the band search and the trim with a run level of its own.
It raises run on entering the search or the trim and lowers it when it takes
their done or leaves the state for any other reason. A low run clears the
block on the next edge, done is held only while run is high, and the sequencer
takes done only in the state that raised run. A search or trim that a restart
cut short can therefore never end the next one. Before this, a write of N three
cycles before the end of a search let the old done land in the first cycle of
the new search, and the trim then ran while the search went on under it.

CONTROL bit 0 gates ``en``. While it is low the ring and the divider stop, the
sequencer stays in the bias wait with its timer cleared, the loop is parked
(``cal`` high, vctrl at vmid, ``pfd_en`` low) and the search and trim are held
cleared. When it rises, a whole bias wait runs before the load step.

The controls in each state are listed below. Each of them leaves a flip-flop
loaded from the next state, with no gate after it, so none can glitch while
the state changes, and ``icp`` changes once, when the trim is taken. The presets
follow the trim's phases one cycle late, and the band follows the search's
trials one cycle late, both inside the 8 settling cycles. ``en`` and
``div_rst_n`` also carry ``rst_n`` itself through a gate, since they must rise
at reset release with no reference edge. ``tests/rtl/run_checks.sh`` checks on
the flattened Yosys netlist that every bit of ``pfd_en``, ``cal``, ``calb``, the
presets, ``band``, ``icp``, ``p`` and ``s`` is driven by a flip-flop and by
nothing else.

.. list-table::
   :header-rows: 1
   :widths: 18 8 8 14 10 14 10 18

   * - State
     - ``cal``
     - ``pfd_en``
     - Preset
     - ``div_rst_n``
     - ``band``
     - ``icp``
     - Leaves for
   * - 0 bias wait
     - 1
     - 0
     - mid
     - 1
     - held
     - held
     - 1 after 375 cycles with ``en`` high
   * - 1 load N
     - 1
     - 0
     - mid
     - 0
     - manual band taken at the end
     - held
     - 2, or 3 with a manual band, after 2 cycles
   * - 2 band search
     - 1
     - 0
     - mid
     - 1
     - trials, then the choice
     - held
     - 3 when its own search is done
   * - 3 gain and trim
     - 1
     - 0
     - lo, hi, then mid
     - 1
     - held
     - new code at the end
     - 4 when its own trim is done
   * - 4 return to vmid
     - 1
     - 0
     - mid
     - 1
     - held
     - held
     - 5 after 8 cycles
   * - 5 released
     - 0
     - 1
     - none
     - 1
     - held
     - held
     - 1 on a loss of lock or after 2000 cycles without lock
   * - 6 waiting for the reference
     - 1
     - 0
     - mid
     - 1
     - held
     - held
     - 1 (or 0) when ``ref_lost`` falls

``cal_fail`` is set by a failed trim or by a release that times out, and the
sequencer then calibrates again with the flag held. It is cleared by a write of
RATIO or CONTROL and at the end of a bias wait, not by the sequencer's own
retries, so a loop that never locks shows ``cal_fail`` steadily.

Verification
------------

The logic bench (``benches/logic.py``) runs each case from reset and checks
itself. Each case uses a band plan written for it rather than a fitted ring, so
the bench has no corner. The nominal plan has 16 bands 8.5 % apart, each tuning
20 % of its centre over 0.20 to 0.50 V with an S-shaped curve. A case runs on
one of three loops:

* the behavioural model, with this RTL inside ngspice through d_cosim and
  Icarus, where the loop's own dynamics matter;
* the Icarus plant (``tests/rtl/plant.sv``), which steps a pump, filter and ring
  every 10 ps, for the calibration decisions and the lock near the window ends;
* the Icarus ideal loop (``tests/rtl/ideal_plant.sv``), for the sequence, a
  driven ``div_out`` and the register port. There vctrl is the preset's voltage,
  and once released the loop counts as locked wherever the band reaches N times
  the reference inside the window. It costs about a thirtieth of the plant,
  which is what pays for the sweeps.

Every Icarus case also runs a checker of the analog controls. It cuts the run
into steps (a sequencer state, a trial of the search, a phase of the trim, or
the time between two register writes) and fails the case when a control changes
twice in one step, when a control pulses between two samples, when a preset is
on outside the trim, or when a search or trim is taken before its full length
(288 and 1040 cycles).

The sweeps take their write times from one undisturbed sequence. Every cycle at
which a step of the search or trim begins is taken with the three cycles either
side (one for the enable sweep), together with a grid every 128 cycles, from the
first cycle of the search (or of the trim, with a manual band) to the release.
At every point the loop must lock again with the band and code of an
undisturbed calibration, D within 2 of the expected count, no ``cal_fail`` and
no ``mon_flag`` from the restart on. A case that fails is listed below as a
miss and is not dropped.

The results below are from ``python3 benches/logic.py --jobs 1`` run on
2026-12-23 with one worker (30 cases, no miss, 639 s of CPU and 653 s of
wall time), with the behavioural model of commit ef60b84. The checker of the
analog controls found nothing in any Icarus case. Run the same way before
these changes, the bench took 625 s of CPU for its 22 cases, and each of the
eight new cases fails on that earlier controller.

.. list-table::
   :header-rows: 1
   :widths: 38 14 48

   * - Case
     - Run on
     - Result
   * - Lock at N = 10, 14 and 18
     - model
     - Lock 12.07 µs after reset release at each N, with 0.1 to 0.2 ps of phase
       error when the flag rose. Bands 3, 7 and 10 with codes 4, 4 and 5. The
       trim's counts pass 512 at vhi (546, 541 and 537)
   * - No band reaches N = 18
     - model
     - ``cal_fail`` at 6.91 µs with no lock
   * - Target at 0.47 V in band 15, and at 0.23 V in band 0
     - plant
     - Lock with no ``cal_fail`` (codes 5 and 3)
   * - Trim at its ends (D = 115 and 36)
     - plant
     - Codes 0 and 15
   * - ``div_out`` locked at four phase offsets, and at half the reference
     - ideal loop, ``div_out`` driven
     - No ``ref_lost``
   * - Reference stopped high, and stopped low
     - ideal loop, ``div_out`` driven
     - ``ref_lost`` after 140 and 138 ns, ``pfd_en`` low, ``pre_mid`` high
   * - ``div_out`` stopped while ``ref_lost`` is set
     - ideal loop, ``div_out`` driven
     - Flag cleared
   * - Reference lost in lock and returned
     - model
     - ``ref_lost`` after 150 ns, lock again 10.6 µs after the return
   * - No reference from reset
     - model
     - ``ref_lost`` 0.09 µs after ``div_out`` starts
   * - N written in lock (10, then 14)
     - model
     - Lock drops at once and returns 10.6 µs after the write
   * - Ratios 0, 8, 32, 41 and 255 written
     - ideal loop
     - Refused, N and the sequence unchanged
   * - Monitor count read across window updates
     - ideal loop, ``div_out`` driven
     - 40 reads of a count moving between 255 and 256, none torn
   * - Slow slip (band top 0.3 % short after a 0.5 % reference step)
     - model
     - Lock drops 3.2 µs after the step
   * - Restart sweep: N = 18 written in lock at 14, then 14 again k cycles into the search or trim
     - ideal loop
     - 85 points from k = 1 to 1357, none missed
   * - Restart sweep with band 7 manual: N = 14 written again k cycles into the trim
     - ideal loop
     - 53 points from k = 1 to 1067, none missed
   * - Lock at 10, N = 14, and 14 again 286 cycles into the search, where the old done fell in the new search
     - ideal loop
     - Lock 11.6 µs after the second write with band 7 and code 4
   * - Enable sweep: CONTROL = 0 in lock and k cycles into the search or trim, 1 again after 1 µs
     - ideal loop
     - 46 points, none missed. State 0 with the loop parked while low, a whole
       bias wait after the rise, and lock
   * - CONTROL = 0 in lock at N = 10, and 1 again after 5 µs
     - ideal loop
     - Lock 17.1 µs after the first write, band 3 and code 4
   * - Band 7 and code 12 manual at N = 14, then the search again
     - ideal loop
     - Lock on band 7 with code 12, then on the search's band 7 with code 4 or
       5
   * - No band reaches N = 18, so every release times out
     - ideal loop
     - RUN left after 2000 cycles at both releases watched, ``cal_fail`` high
       throughout
   * - Reference 12 % up in lock at N = 10
     - ideal loop
     - Lock lost and back 10.3 µs after RUN was left, ``mon_flag`` low from
       then on

The Icarus reset test (``tests/rtl/reset_tb.sv``) found no unknown output.
``tests/rtl/run_checks.sh`` runs Verilator lint with ``-Wall`` (clean), Yosys
synthesis (2846 cells on 2026-12-23), the check that the analog controls come
straight from flip-flops, the reset test, a self-checking test of the modulator
(seven fractions over 2^16 cycles), a fractional lock on the Icarus plant and
the fraction's double buffer, and fails on any error.
