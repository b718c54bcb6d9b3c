Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and
again by a second reading of the plan and the specification. Each finding below
was shown with a concrete failing case. The table keeps the case, how serious it
is, the fix that the design carries, and the bench or run that covers it. Where
the covering part is not built yet, the row says so and the item stands in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Ring current from the beta multiplier moves 1.9 times at fast, hot, low
       supply with low passives, so band 0 rises to about 3.3 GHz and N = 10 to
       12 find no band.
     - Serious
     - The ring's fixed current ``iosc`` is a VDD/R reference like the pump's
       (``spice/bias.sp``), and the band plan is sized for band 0 at or below
       1.8 GHz and band 15 at or above 6.0 GHz at tt.
     - ``osc`` at tt, ss and ff in CI. The crossings outside CI are still to
       be run before the corners close.
   * - R2
     - A binary capacitor bank makes the fastest band's step 13 % at ss, so a
       band tuning 12 % leaves a gap.
     - Serious
     - The band code is decoded into 15 graded units per ring node with equal
       frequency ratios (``spice/vco.sp``).
     - ``osc.overlap_min_pct`` and ``osc.tuning_min_pct`` at every corner.
   * - R3
     - A watchdog that samples the reference level with a clock locked to it
       flags a lost reference in lock.
     - Serious
     - A 3-bit Gray count of reference edges, synchronised into ``div_out``
       (``rtl/watchdog.sv``).
     - Logic bench: ``watchdog_phase_*`` at four phase offsets and
       ``watchdog_half_rate`` (no flag), ``reference_stopped_high`` and
       ``_low`` (flag), on the Icarus loop; ``model.false_flags``.
   * - R4
     - ``cal_fail`` judged against one band step fails required ratios at ff
       and misses railed targets.
     - Serious
     - ``cal_fail`` from the final band's reach extrapolated to 0.20 and
       0.50 V, or no lock 8 µs after release (``rtl/sequencer.sv``).
     - Logic bench: ``no_band_reaches`` (flag) on the model,
       ``window_top`` and ``window_bottom`` (no flag) on the Icarus loop.
   * - R5
     - The split lock run's count and sign follow the hand-over error, not the
       circuit.
     - Serious
     - Count ring cycles between divided edges, and take the sign from a pair
       of runs with opposite offsets from one state.
     - ``lockc`` at every corner (``benches/lockc.py``). Single runs on
       2026-12-22 gave count_error 0 and sign_ok 1 at tt, ss and ff, with
       20 ps offsets (``doc/agreement.rst``).
   * - R6
     - The agreement figures measured the start-up tail, which swamps a 0.4 ps
       comparison.
     - Serious
     - Each side runs twice from one state, with and without the step, and the
       difference is compared.
     - ``agree`` at every corner (``benches/agree.py``), paired runs from one
       state in lock. Single runs on 2026-12-22 met both rows at tt, ss and
       ff, the worst 17.9 % on the residual at ff (``doc/agreement.rst``).
   * - R7
     - Whole-transistor runs of several µs do not fit CI.
     - Serious
     - The cost of a step was measured first (``doc/run_time.rst``), and the
       loop bench is preset from the ring's own frequency in that very deck so
       that about 0.2 µs settles it. The whole-top runs of loop, lockc and
       agree step at 2 ps (3 ps stopped at ff), each bench prints its CPU
       time, and the mismatch steps at 2 ps. The whole CI run took 5003 s.
     - ``loop``, ``lockc`` and ``agree`` in CI, with their run and CPU times
       in the CI log and in ``doc/run_time.rst``.
   * - R8
     - Calibration counted while C1 charged through the preset switch, so the
       gain read low by 10 to 27 %.
     - Serious
     - With ``cal`` high the filter opens the R-C1 branch and holds C1 at
       ``vmid`` (``spice/lpf.sp``), so the taps drive only C2.
     - The pump bench reads the filter switches. The gain reading against the
       ring's static curve at ss and ff comes with the control logic.
   * - R9
     - Lock time was 10 to 13 µs, not 9.
     - Minor
     - Release from ``vmid`` with C1 held there, windows aligned to release,
       bias wait from the ss bench.
     - ``model.lock_us`` at every corner, and the lock cases of the logic
       bench.
   * - R10
     - The trim range missed the gain spread.
     - Minor
     - Icp = (10 + code) µA, nominal code 5 (``spice/cp.sp``).
     - The pump bench prints code 0 and code 15 currents. Logic bench
       ``trim_code0`` and ``trim_code15``.
   * - R11
     - A lost reference let vctrl run to ground.
     - Minor
     - The watchdog drops ``pfd_en`` and holds vctrl at ``vmid`` through the
       ``pre_mid`` switch.
     - Logic bench ``reference_lost_returned`` and ``model.detect_us``.
   * - R12
     - A change of N while running had no way back to calibration.
     - Minor
     - N is double-buffered and re-enters band search. P and S change only
       while ``div_rst_n`` is held low.
     - Logic bench ``ratio_written_in_lock``.
   * - R13
     - A locked monitor count of 256 reads 0 in an 8-bit register.
     - Minor
     - A 9-bit count over two addresses, all 9 bits latched when the low
       byte is read.
     - Logic bench ``count_read_across_update``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A loop that slips one cycle every 333 reference cycles reads 255 or 256
       in every 256-cycle window, so lock stays asserted and no band search
       starts.
     - Serious
     - The lock detector also accumulates the count error over consecutive
       windows without clearing it, and loss of lock is declared when the total
       reaches 2.
     - Logic bench ``slow_slip`` (a reference 0.5 % off after lock).
   * - S2
     - At ss with low passives the band search can try a band near 5.7 GHz,
       above the prescaler's required 5.5 GHz, and trust a low count from
       dropped edges.
     - Serious
     - Division must be correct up to the fastest frequency the search can
       try. The prescaler bench sweeps past 5.5 GHz and reports the true
       highest input it divides, and the divider bench divides every ratio at
       band 15 and 0.50 V. With doubled loads the prescaler divided up to
       15.3, 10.8 and 21.6 GHz at tt, ss and ff, against 6.63, 5.29 and
       8.06 GHz for band 15 at 0.50 V (prescaler and osc bench runs at each
       corner, 2026-12-22).
     - ``prescaler.fmax_ghz`` against ``osc.fmax_ghz`` at every corner, and
       ``divider_ends.ends_ok``, which divides every ratio at band 15 and
       0.50 V from the ring at the corner. The band search trusts every
       count on that basis. The crossings are not run yet.
   * - S3
     - Taking e(k) as the divided edge's shift alone follows the reference
       step, so the residual comparison is diluted about tenfold.
     - Serious
     - e(k) is the divided edge's shift between the two runs minus the
       reference edge's shift.
     - ``agree``. e(k) starts at -20 ps in every run
       (``mbatspc/paired.py``, ``tests/test_paired.py``).
   * - S4
     - With no reference from power-up the divider may be held in reset by a
       wait that the missing reference times, so nothing can flag it.
     - Serious
     - Reset release alone enables the bias, ring and divider. In the analog
       top the counter starts from ``div_rst_n`` with no reference edge, and
       the sequencer must release it without one.
     - Logic bench ``no_reference_from_reset`` on the model.

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - At ss, N = 14, C1 is released 51 mV from its lock point, and two clean
       windows raise the lock flag with 143 ps of phase error left.
     - Serious
     - Lock after five clean 256-cycle windows whose errors also sum to
       within one count. lock_us is the later of the flag and the time from
       which the error stays within 20 ps, at N = 10, 18 and the ratio whose
       lock point lies furthest from vmid.
     - ``model.lock_us`` at every corner. The logic bench's lock cases check
       the phase error when the flag rises.
   * - T2
     - Tones at 3 to 7 MHz miss a closed-loop maximum near 0.9 to 1.8 MHz, so
       a peaking fault passes.
     - Serious
     - |H| from 0.1 to 20 MHz with at least six points a decade and a finer
       search near the maximum, from the spectrum of one small step, with the
       s-domain value beside it.
     - ``model.peaking_db`` at every corner, printed beside
       ``peaking_s_n10_db`` and ``peaking_s_n18_db``.
   * - T3
     - The trim counts pass 512 at ss, so a 9-bit count wraps and raises
       ``cal_fail`` for a reachable ratio.
     - Serious
     - The trim has its own 11-bit count (``rtl/pump_trim.sv``).
     - The logic bench's lock cases, whose counts at vhi pass 512 (546, 541
       and 537 at N = 10, 14 and 18).
   * - T4
     - The band search can present band 0 at 0.20 V, 1.0 GHz at ss and
       125 °C, below the divider's 2.0 GHz grid, where the counters hold a
       state for 2.4 ns.
     - Serious
     - The divider bench divides every ratio at band 0 and 0.20 V and at band
       15 and 0.50 V, from the ring at the corner.
     - ``divider_ends.ends_ok`` at every corner (46 of 46 at tt, ss and ff in
       the bench runs of 2026-12-22, ends at 1.03 and 5.29 GHz at ss).
   * - T5
     - The 9-bit monitor count tears across its two addresses at a window
       update (511 or 0).
     - Minor
     - All 9 bits are latched when the low byte is read.
     - Logic bench ``count_read_across_update``.

Review of the first loop
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The ring bench fed ``iosc`` from an ideal source, so the osc rows never
       saw the bias block's own spread.
     - Serious
     - ``spice/bias.sp`` drives ``iosc`` in the ring bench, and the osc bench
       lists the bias block among its cells.
     - The osc rows at tt, ss and ff.
   * - L2
     - The prescaler bench passed a division whose divide-by-3 periods
       alternated between 3.19 and 2.81 input periods.
     - Serious
     - Every output period must equal the modulus within 0.02 input periods,
       and ck comes from a copy of the ring's output stage.
     - ``prescaler.fmax_ghz`` at every corner and ``tests/test_prescaler.py``.
   * - L3
     - Two ring jobs shared one run folder and one ``.spiceinit``, and windows
       were sized from the corner's name.
     - Serious
     - One run folder a ring run, windows from the measured period.
     - The osc bench at every corner and ``tests/test_ring.py``.
   * - L4
     - The loop bench ran pump code 5 whatever the ring's gain, so the loop
       ran at about 1.3 times its nominal gain.
     - Serious
     - The loop bench takes the code from the gain that its own open-loop
       pair measures, by the controller's trim rule (``mbatspc/trim.py``), and
       prints it. The model fits each band's S-shaped curve as a cubic.
     - ``loop.icp_code`` and ``loop.kvco_ghz_per_v`` in CI, the model
       bench's ``code_n10`` and ``code_n18``, and ``icp_code`` of the lockc
       and agree benches (2, 4 and 0 at tt, ss and ff).
   * - L5
     - The ring's bias path set its noise, about 11 ps of in-loop jitter
       against the ring devices' 0.8 ps.
     - Serious
     - The fixed branch is filtered at about 400 Hz (40 MΩ and 10 pF, shorted
       by a start-up pulse for about 1 µs), and the vctrl branch mirrors by 5
       instead of 14 (``spice/vco.sp``, ``doc/bias_noise.rst``).
     - ``benches/bias_noise.py``: 11.4 ps before, 1.05 ps after at tt and
       0.97 ps at ss (estimates, 2026-12-22, first-order loop). The noise
       budget (``mbatspc/noise.py``, ``doc/noise.rst``) shapes it with the
       fitted loop and gives 1.38 ps for the bias path against 0.75 ps for
       the ring's own devices, 1.88 ps in all at tt (an estimate, under the
       4 ps row). The bias path is still the largest line, so this item stays
       open. Separate heads for the fixed and vctrl branches, with the fixed
       head's gate filtered too, are the next step.
   * - L6
     - The transistor loop crossed zero sooner and overshot more
       (-16.1 ps) than a linear loop from its static figures (-11.5 ps).
     - Serious
     - The cause is the C1 preset, about 0.2 mV above the loop's lock point,
       not extra loop gain. On the tt model, C1 at lock gives 74.8 ns,
       -11.2 ps and -7.2 ps at cycle 40 (linear loop 76 ns, -11.5 ps,
       -7.8 ps), and C1 0.20 mV high gives 67.1 ns, -17.0 ps and -12.3 ps
       (transistors 68 ns, -16.1 ps, -11.2 ps). A pump gain 1.3 times higher
       does not fit (-2.9 ps at cycle 40). The pump's charge per unit phase
       error is within 0.4 % of its DC current.
     - ``benches/model.py --preset-study`` (not run since the study scripts
       it repeats) and the paired agreement runs of ``benches/agree.py``. The
       agree bench also shifts the fitted ring curve to the transistor top's
       own open-loop pair and scales the pump to its charge per phase error.
       Model and transistors agree within 0.2 ps up to k = 30 at every
       corner, and the transistors then stay 0.4 to 0.5 ps higher, whose
       cause is not found yet. Peak and residual errors are 5.0 and 14.3 % at
       tt, 0.4 and 5.8 % at ss, and 15.0 and 17.9 % at ff (single runs,
       2026-12-22).

Findings of the crossing and mismatch runs
------------------------------------------

These come from the project's own runs on 2026-12-22 (``python3 -m
mbatspc.crossings`` and ``python3 -m mbatspc.mismatch``), not from a review of
the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - With 10 mV drawn on every device, the untrimmed static phase reaches 40,
       71 and 83 ps at ss, tt and ff (worst of ten seeds), against the 10 ps
       stretch figure. The pump's mirrors set it.
     - Stretch
     - Mended by the main-branch balance (P1 below).
     - ``model.static_phase_ps`` at every corner (``doc/mismatch.rst``).
   * - M2
     - At ss transistors, -40 °C and 0.665 V, the first divided period after
       reset release at N = 9 and 6.22 GHz is 11.16 input periods, so
       ``divider_ends`` reads 45 of 46 there.
     - Minor
     - Mended by a reset synchroniser on pout's falling edge (P14 below).
     - ``python3 -m mbatspc.crossings`` (``doc/crossings.rst``).
   * - M3
     - At ss transistors with passives 20 % low, band 15 tunes 11.6 % (plan
       12 %) and the pump's up and down differ by 6.2 % at code 15 and 0.50 V.
       The band overlap stays 42.8 % and no ratio is lost.
     - Minor
     - The pump's part is mended by the main-branch balance (P2 below). The
       ring's band 15 is not changed, because no ratio is lost.
     - ``python3 -m mbatspc.crossings``, the band listed in
       ``signoff/pending``.

Review of the signed-off loop
-----------------------------

A review of the signed-off loop read the landed netlists and ran the project's
own benches with the mismatch draws kept on one group of devices at a time.
The rows below are the ones that the pump and divider work answers. The
other findings of that review (mode changes, the model, the main job) follow
in the next section.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - tt, N = 18, seed 13 gave 71.2 ps of untrimmed static phase, 57.0 ps
       with the pump's draws alone. The balance was set on a replica that the
       main mirrors did not follow (about 1.6 ps per mV between a main mirror
       and its replica), and the dump node sat at 0.098 V with vctrl at
       0.375 V, so the switch nodes shared charge at every pulse.
     - Serious
     - The balance is set on the main branch (``spice/cp.sp``): dump is
       sampled only while both switch pairs are off, Rhold turns the source
       and sink difference into dump's offset, an amplifier of four-instance
       devices moves the source's gate until dump sits at vctrl, and a
       buffer that carries 32 µA either way holds dump through every pulse.
       A draw on the main sink now moves the static phase by 0.3 ps per
       10 mV, and the worst of ten seeds is 4.5, 5.0 and 5.1 ps at tt, ss
       and ff in the CI run of 75fba57 (``doc/mismatch.rst``).
     - ``model.static_phase_ps`` at every corner, held by the own row
       static_phase_bound (10 ps), and ``model.spur_dbc`` at ss.
   * - P2
     - ss transistors, 0.665 V, 125 °C, passives 20 % low, code 15, vctrl
       0.50 V: up 29.7 µA against down 31.6 µA (6.2 %), the source in triode.
     - Minor
     - The balance sets the source's gate at the operating point, so the
       source matches the sink even where it nears triode, and the source
       runs at a quarter of its old current density. With the unit current
       1.54 times higher (47 µA at code 15 there) up and down stay 2.7 %
       apart (``benches/pump.py --corner ss --unit-scale 1.54``, 2026-12-23).
     - The own row pump_match_crossing (``pump.crossing_mismatch_pct`` at
       ss), and pump_match at every corner.
   * - P14
     - ss transistors, -40 °C, 0.665 V, N = 9 at 6.22 GHz: the first divided
       period after reset release lasted 11.16 input periods, because a pout
       edge fell 5 ps into the counters' reset removal.
     - Minor
     - ``rst_n`` reaches the counters through a static synchroniser on
       pout's falling edge (``spice/counter.sp``), so the reset is always
       removed while pout is low.
     - ``divider_ends.ends_ok`` at every corner, and the divider ends at the
       crossings (``doc/crossings.rst``).
   * - Q1
     - A balance that always senses the main branch settles with up minus
       down equal to the net current into the filter, so an offset of
       0.2 Icp would make up 1.2 times down, and pull-in pulses 1.6 to 2.5
       times.
     - Serious
     - The balance reads dump only while both pairs are off, and the pass
       gates tie dump to the buffer through every pulse. Up pulses 800 ps
       longer than the down pulses each cycle move up against down by 0.09,
       0.19 and 0.00 % at tt, ss and ff. A fractional offset current is to be
       a unit tied straight to vctrl, outside the steering pairs and dump.
     - ``pump.balance_offset_shift_pct`` printed by the pump bench at every
       corner, with the loop's margin in the own row pump_balance_margin.

Mode changes, the model and the main job
----------------------------------------

The rest of that review's findings are answered here. The logic cases are those
of ``python3 benches/logic.py --jobs 1`` (2026-12-23, 30 cases, no miss), and
every one of the new cases fails on the controller of commit ef60b84.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P3
     - Lock at N = 10, N = 14 written 285 reference cycles after the search
       starts. The old search's done landed in the first cycle of the new
       search, the trim ran under it, D read 31, the code was 15 and
       ``cal_fail`` stayed high in lock.
     - Serious
     - The sequencer raises a run level of its own for the search and the
       trim, drops it on every restart, and takes done only in the state
       that raised it. A low run clears the block (``rtl/sequencer.sv``,
       ``rtl/band_search.sv``, ``rtl/pump_trim.sv``).
     - Logic cases ``restart_sweep`` (85 write times over the search and
       the trim), ``restart_sweep_manual_band`` (53 over the trim) and
       ``restart_stale_search_done`` (the case above).
   * - P4
     - Lock at N = 10, CONTROL = 0x00 and 0x01 5 µs later. The sequencer
       stayed in RUN, released at 0.200 V with no lock and ``cal_fail`` set.
     - Serious
     - A low enable holds the sequencer in the bias wait with its timer
       cleared, the rise runs a whole bias wait, and a release that has not
       locked in 2000 cycles starts calibration again.
     - Logic cases ``enable_in_lock``, ``enable_sweep`` (46 points in lock,
       the search and the trim) and ``run_without_lock``.
   * - P6
     - ``pfd_en``, ``cal`` and the presets were decoded from a binary state,
       the trim code fell to 0 at release, and the monitor's arm survived a
       loss of lock.
     - Minor
     - Every analog control leaves a flop loaded from the next state, ``icp``
       loads once when the trim is taken, and the monitor is disarmed when
       the released state is left. After a loss of lock it keeps judging
       windows with a raised flag held until the next lock, so a frequency
       error that drops lock is still flagged (1.43 µs at tt and 2.45 µs at
       ss, from the model bench's ``quiet_and_detect`` after its fit, run
       alone from an uncommitted script on 2026-12-24; no CI run yet) and the flag cannot toggle through the
       recalibration.
     - A checker in every Icarus case counts each control's changes per
       sequence step, ``monitor_quiet_relock``, and a check in
       ``tests/rtl/run_checks.sh`` that every bit of the ten analog control
       ports is driven by a flop in the synthesised netlist.
   * - P7
     - At ss the RTL chose code 4 at N = 10 and 8 at N = 18 in its lock
       runs, while the bandwidth and peaking runs took 5 and 7 from the
       Python trim rule.
     - Minor
     - The bandwidth and peaking runs wait for the lock run at the same
       ratio and corner and take the band and code that the RTL held at its
       lock flag. The trim rule's code is printed beside it for comparison.
     - bw_min_mhz, bw_max_mhz and peaking_db, printed by the model bench
       with their band and code.
   * - P8
     - The model's divider delay was a constant 93 ps, and d_cosim reported
       time reversals (up to 9.2 ps in the lock runs, 863 up to 33.1 ps in
       the fractional run).
     - Minor
     - The fit measures the divider's delay on its transistor netlist at the
       corner (127.0, 180.9 and 90.6 ps at tt, ss and ff) and sets it on the
       model's retiming flop. The controller's outputs leave d_cosim 60 ps after
       their clock edge, above the model's 50 ps largest step, so ngspice
       never has to back up past a point that Icarus has passed, and any
       reversal now fails the run. Paired runs with the old 10 ps delay gave
       the same band, code and flags and lock times within 0.05 ns
       (``doc/model.rst``).
     - The model bench, which prints the fitted delay and every run's
       reversals.
   * - P9
     - The transistors' e(k) sat 0.4 to 0.5 ps above the model's from k = 30
       to 60, and the ff residual read 18.6 % against the 20 % row.
     - Minor
     - Traced, not yet in the model. The old offset is gone
       with the balanced pump, and the transistors now pull in about 10 %
       slower than the model from k = 10 to 30, because the pump's down gain
       between 0 and 20 ps of phase error (10.8 to 10.9 µA per unit) lies
       below the fit's straight line through -16.5 to 103.5 ps (12.03 µA).
       The pump fit is still to take offsets inside that range. The ff
       residual now reads 6.4 % at the agreement's 5 ps step.
     - agree at every corner, and the model-side step sweep in
       ``doc/agreement.rst``.
   * - P10
     - The gated prescaler of the comparison kept the merged design's first
       flip-flop with its extra inverter.
     - Minor
     - The reference is now two of the product's plain flip-flops, with the
       same devices, and two NAND2 gates in front of the first. The merged
       design is faster by 9.4, 8.9 and 9.2 % at tt, ss and ff (15.25
       against 13.94 GHz at tt, ``python3 benches/prescaler_compare.py
       --corners tt ss ff --jobs 1``, 2026-12-23).
     - ``make prescaler-compare`` and ``doc/prescaler_compare.csv``.
   * - P11
     - The datasheet said "met on the schematic" for rows made by the model.
     - Minor
     - Each row's source comes from the bench that makes it in
       ``signoff/mbatspc.toml`` (model, model with the RTL, schematic or
       routed layout), through one table in ``mbatspc/datasheet.py``.
     - ``tests/test_datasheet.py`` checks one row of each kind and fails on
       a bench missing from the table.
   * - P12
     - ``make`` printed no verdict, marked no phase of the sequence, clipped
       the phase error silently, rewrote a tracked plot, and the install
       script stopped for tools that only the tests need.
     - Minor
     - ``make`` prints the lock time against the 15 µs limit with its
       verdict, the band, the trim code and the lock point, and writes only
       under ``build/``. Committed plots change only through ``make
       doc-plots``. ``.ci/install`` checks the tools of its target, and the
       README lists every tool and how to run another ratio or corner.
     - ``tests/test_main_job.py``, and ``bash .ci/install && make`` on a
       fresh clone.
   * - P13
     - CI took 5091 s of wall time for 31,890 s of bench CPU on 8 cores.
     - Minor
     - Not met. KLU in the whole-top and divider
       transients, the power bench's shorter window and benches started
       longest first save about 910 s of bench CPU, measured bench by bench
       (``doc/run_time.rst``), against the roughly 15,000 s that a run under
       an hour needs. The model's short steps at one crossing a divided
       cycle, 42 agreement edges, and runs made once for two benches (the
       lock-point band and open-loop pair of lockc and agree, the ring's 16
       bands of osc and model), and divider inputs and pump decks side by
       side, brought the whole CI run of 4cae6d2 to 5171 s (29,768 s of
       bench CPU), still above the hour. Listed in ``signoff/pending`` as
       ci-time.
     - The CI wall time recorded in ``doc/run_time.rst``.

Fractional mode
---------------

The fractional mode (``rtl/mash.sv`` and the changes to the register block and
the controller) was reviewed once built, against the specification, the plan and
``doc/registers.rst``, in a review kept apart from its design. Each case was
worked with small Python loop models and Icarus runs of the RTL, which are not
committed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - With pump up/down mismatch the divided edge, which the modulator swings
       by about two oscillator periods (±0.54 ns at 3.66 GHz), crosses the
       pump's balance point every cycle and folds the quantisation noise into
       the loop band. At N = 14, F = 0x0100 and 0xA5C3 on the tt loop, a
       time-domain estimate gives 5.1 to 11.2 ps of jitter and spurs up to
       -20.9 dBc with the median and worst of our seeds, against 1.2 ps
       with a matched pump. The frac rows run F = 0x4000 with a matched pump.
     - Serious
     - None yet. A constant pump offset of about 0.2 Icp keeps the detector on
       one side (0.67 ps in the same estimate), with P and S then registered
       from ``div_out``, and the reference spur checked at ss.
     - Listed in ``signoff/pending`` as fractional-mismatch.
   * - F2
     - A fraction written alone reached the divider at the next reload: after
       14.25, FRACTION_HIGH = 0x80, a refused RATIO write and a restart gave
       14.5, a ratio never requested.
     - Serious
     - The accepted RATIO write now stages the fraction, and the load copies
       only the staged value.
     - ``tests/rtl/fraction_buffer_tb.sv`` in ``make rtl-check``, which fails
       on the earlier register block.
   * - F3
     - Calibration at N rounded put the lock point at 0.500 V, the edge of the
       window, at N = 16, F = 0x7FFF on the crossing band plan with low
       passives (Icarus plant). Integer mode keeps 2.9 % there.
     - Minor
     - None yet. Run the modulator from the band search onward (0.322 V in a
       trial copy).
     - Listed in ``signoff/pending`` as fractional-calibration.
   * - F4
     - The register document said the divided rise sits within a few tens of
       ps of the reference rise in lock. In fractional lock it moves by up to
       about ±0.7 ns, and in the pull-in a change that meets a load can give
       the counters P = 0 (12 to 11 is 0100 to 0011).
     - Minor
     - ``doc/registers.rst`` corrected. Changes still land more than a
       nanosecond from a load in lock.
     - ``model.frac_wrong_cycles`` counts cycles that miss their ratio after
       lock. The pull-in case is not run on transistors.
   * - F5
     - RATIO accepts N = 12 to 27 in fractional mode, but the ring's bands end
       near 5.4 GHz at ss, so N above about 21 ends in ``cal_fail``, and 2.5 to
       3.0 GHz (N = 10, 11) cannot be fractional.
     - Minor
     - The documents state 12 to 18 (3.0 to 4.75 GHz) as the supported range.
     - README and the datasheet.

The same review found no fault in the modulator's range (9 to 31 at N = 12 and
27 for F = 0x0001, 0x7FFF, 0xA5C3 and 0xFFFF), the lock detector and the monitor
at a fractional ratio (windows read 255 to 257), or the quantisation noise
formula, which matches the spectrum of the modulator's own sequence.
