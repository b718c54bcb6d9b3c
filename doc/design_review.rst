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
     - A 3-bit Gray count of reference edges, synchronised into ``div_out``.
     - Logic bench cases. Not built yet (control logic).
   * - R4
     - ``cal_fail`` judged against one band step fails required ratios at ff
       and misses railed targets.
     - Serious
     - ``cal_fail`` from the final band's reach extrapolated to 0.20 and
       0.50 V, or no lock 8 µs after release.
     - Logic bench cases. Not built yet (control logic).
   * - R5
     - The split lock run's count and sign follow the hand-over error, not the
       circuit.
     - Serious
     - Count ring cycles between divided edges, and take the sign from a pair
       of runs with opposite offsets from one state.
     - ``lockc`` at every corner. Not built yet.
   * - R6
     - The agreement figures measured the start-up tail, which swamps a 0.4 ps
       comparison.
     - Serious
     - Each side runs twice from one state, with and without the step, and the
       difference is compared.
     - ``agree`` at every corner. Not built yet.
   * - R7
     - Whole-transistor runs of several µs do not fit CI.
     - Serious
     - The cost of a step was measured first (``doc/run_time.rst``), and the
       loop bench is preset from the ring's own frequency in that very deck so
       that about 0.2 µs settles it.
     - ``loop`` at tt in CI, with its run time in the CI log and in
       ``doc/run_time.rst``.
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
     - ``model.lock_us``. Not built yet.
   * - R10
     - The trim range missed the gain spread.
     - Minor
     - Icp = (10 + code) µA, nominal code 5 (``spice/cp.sp``).
     - The pump bench prints code 0 and code 15 currents. Logic cases at the
       trim's ends are not built yet.
   * - R11
     - A lost reference let vctrl run to ground.
     - Minor
     - The watchdog drops ``pfd_en`` and holds vctrl at ``vmid`` through the
       ``pre_mid`` switch.
     - Logic bench and ``model.detect_us``. Not built yet.
   * - R12
     - A change of N while running had no way back to calibration.
     - Minor
     - N is double-buffered and re-enters band search.
     - Logic bench. Not built yet.
   * - R13
     - A locked monitor count of 256 reads 0 in an 8-bit register.
     - Minor
     - A 9-bit count over two addresses.
     - Logic bench. Not built yet.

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
     - A logic bench case with a slow slip. Not built yet (control logic).
   * - S2
     - At ss with low passives the band search can try a band near 5.7 GHz,
       above the prescaler's required 5.5 GHz, and trust a low count from
       dropped edges.
     - Serious
     - Division must be correct up to the fastest frequency the search can
       try. The prescaler bench sweeps past 5.5 GHz and reports the true
       highest input it divides (19.3, 13.9 and 26.6 GHz at tt, ss and ff in
       the prescaler bench runs outside CI), far above the 6.85 GHz that band 15
       reaches at tt (osc bench). The band search must still step upward one band at a time
       from band 8 wherever that margin is not shown.
     - The prescaler bench's ``fmax_ghz`` at every corner. The crossing of
       slow transistors with low passives, the band search and its case are
       not built or run yet.
   * - S3
     - Taking e(k) as the divided edge's shift alone follows the reference
       step, so the residual comparison is diluted about tenfold.
     - Serious
     - e(k) is the divided edge's shift between the two runs minus the
       reference edge's shift.
     - ``agree``. Not built yet.
   * - S4
     - With no reference from power-up the divider may be held in reset by a
       wait that the missing reference times, so nothing can flag it.
     - Serious
     - Reset release alone enables the bias, ring and divider. In the analog
       top the counter starts from ``div_rst_n`` with no reference edge, and
       the sequencer must release it without one.
     - A logic case that starts with no reference and expects the watchdog
       pin within 3 µs of ``div_out`` starting. Not built yet.
