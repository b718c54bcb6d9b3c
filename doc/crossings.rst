Crossings
=========

The locked corners pair slow transistors with a hot die, low supply and high
passives, and fast transistors with a cold die, high supply and low passives.
The specification's ranges also allow the crossings between them, and we ran
each block's shortest bench once at four of them before closing the corners.
These runs are outside CI. ``python3 -m mbatspc.crossings`` runs them, one
bench at a time in a folder of its own under ``build/crossings/``, and prints
every figure, the command behind it and each row missed.

Each crossing changes only what it names from its locked corner, and every one
keeps the doubled wire loads (wire = 2).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Base corner
     - Transistors
     - VDD (V)
     - Temperature (°C)
     - rscale, cscale
   * - slow_cold
     - ss
     - ss
     - 0.665
     - -40
     - 1.2
   * - fast_hot
     - ff
     - ff
     - 0.665
     - 125
     - 0.8
   * - slow_passives_low
     - ss
     - ss
     - 0.665
     - 125
     - 0.8
   * - fast_passives_high
     - ff
     - ff
     - 0.735
     - -40
     - 1.2

A bench sees a crossing through the variables that ``mbatspc.sim.corner``
reads. For example the ring at slow_cold is::

    SIGNOFF_VDD=0.665 SIGNOFF_TEMP=-40 SIGNOFF_WIRE=2 python3 benches/osc.py --bands 0,15 --corner ss

The benches are the ring with its bias block and loop loads in bands 0 and 15
(``benches/osc.py --bands 0,15``), the prescaler (``benches/prescaler.py``),
the divider at the band search's two ends (``benches/divider.py --ends-only``),
the pump with its bias and filter (``benches/pump.py``) and the bias block with
its start-up (``benches/bias.py``). Every run below is from 2026-12-22 and
finished with exit 0. The runner keeps each run's command, start time, wall
time and figures in ``build/crossings/CROSSING/BENCH/record.json``, and judges
every record in that folder, so runs made in parts add up. It exits non-zero
when a run fails or a row is missed, and its last pass printed four misses
(the ring's tuning at slow_passives_low counts once for each ring bench).

Results
-------

All figures are schematic. A figure in bold misses the limit beside it.

.. list-table:: Ring, bands 0 and 15 (13:35 to 13:40 UTC, 92 to 123 s each)
   :header-rows: 1

   * - Figure
     - Limit
     - slow_cold
     - fast_hot
     - slow_passives_low
     - fast_passives_high
   * - fmin_ghz (band 0, 0.20 V)
     - ≤ 2.5
     - 1.0708
     - 2.0203
     - 1.6256
     - 1.2854
   * - band 0 at 0.50 V (GHz)
     -
     - 1.3343
     - 2.4877
     - 1.8763
     - 1.7810
   * - band 15 at 0.20 V (GHz)
     -
     - 5.2358
     - 5.4377
     - 5.1228
     - 5.3385
   * - fmax_ghz (band 15, 0.50 V)
     - ≥ 4.5
     - 6.2209
     - 6.3539
     - 5.7183
     - 6.8309
   * - tuning_min_pct
     - ≥ 12 (plan)
     - 18.81
     - 16.85
     - **11.62**
     - 27.96
   * - duty_min, duty_max
     -
     - 0.488, 0.492
     - 0.486, 0.496
     - 0.493, 0.499
     - 0.474, 0.485

Band 15 tuned less than the plan's 12 % at slow_passives_low, so the whole
osc bench ran there as well (``SIGNOFF_RSCALE=0.8 SIGNOFF_CSCALE=0.8
SIGNOFF_WIRE=2 python3 benches/osc.py --corner ss``, 14:51 UTC, 467 s, through
``python3 -m mbatspc.crossings --crossings slow_passives_low --benches
osc_all``). It gave fmin_ghz 1.6256, fmax_ghz 5.7183, overlap_min_pct 42.82
and tuning_min_pct 11.63. Tuning falls steadily from 15.4 % in band 0 to 12.3 %
in band 14 and 11.6 % in band 15, and every overlap lies between 42.8 and
47.5 %.

.. list-table:: Prescaler (14:07 to 14:14 UTC, 101 to 139 s each)
   :header-rows: 1

   * - Figure
     - Limit
     - slow_cold
     - fast_hot
     - slow_passives_low
     - fast_passives_high
   * - fmax_ghz
     - ≥ 5.5 and ≥ the ring's fmax
     - 12.0
     - 16.5
     - 10.75
     - 21.56
   * - fmin_ghz
     - ≤ 2.0
     - 0.5 (lowest swept)
     - 0.5 (lowest swept)
     - 0.5 (lowest swept)
     - 0.5 (lowest swept)

.. list-table:: Divider at the band search's two ends (14:20 to 14:51 UTC, 404 to 522 s each)
   :header-rows: 1

   * - Figure
     - Limit
     - slow_cold
     - fast_hot
     - slow_passives_low
     - fast_passives_high
   * - ends_ok
     - 46
     - **45** (N = 9 at the high end)
     - 46
     - 46
     - 46
   * - end_low_ghz, end_high_ghz
     -
     - 1.0708, 6.2215
     - 2.0203, 6.3545
     - 1.6256, 5.7182
     - 1.2854, 6.8320
   * - dout_high_min_periods
     -
     - 3.01
     - 3.01
     - 3.01
     - 3.00
   * - reset_faults
     - 0
     - 0
     - 0
     - 0
     - 0

.. list-table:: Pump with its bias and filter (14:15 to 14:20 UTC, 79 to 81 s each)
   :header-rows: 1

   * - Figure
     - Limit
     - slow_cold
     - fast_hot
     - slow_passives_low
     - fast_passives_high
   * - icp_up_ua, icp_dn_ua (code 5, vmid)
     -
     - 11.74, 11.75
     - 18.79, 18.78
     - 18.71, 18.74
     - 13.36, 13.38
   * - icp_code0_ua, icp_code15_ua
     -
     - 7.856, 19.45
     - 12.58, 31.06
     - 12.57, 30.74
     - 8.927, 22.20
   * - mismatch_max_pct
     - ≤ 5 (plan)
     - 0.299
     - 2.555
     - **6.228**
     - 0.167
   * - leak_na_max
     -
     - 0.606
     - 27.64
     - 16.06
     - 1.165
   * - preset_ohm_max, lpf_switch_ohm_max
     - ≤ 200, ≤ 250 (plan)
     - 120.1, 229.1
     - 120.0, 123.4
     - 164.8, 218.9
     - 79.47, 104.8
   * - bias_settle_ns, vmid_settle_ns
     -
     - 187.7, 774.5
     - 74.26, 381.8
     - 95.85, 417.7
     - 163.6, 724.5
   * - preset_step_ns
     -
     - 7.925
     - 5.731
     - 5.494
     - 7.277

.. list-table:: Bias block (13:42 to 13:43 UTC, 22 s each)
   :header-rows: 1

   * - Figure
     - slow_cold
     - fast_hot
     - slow_passives_low
     - fast_passives_high
   * - icp_ref_ua, iosc_ua, iamp_ua
     - 7.873, 15.60, 3.190
     - 12.50, 24.64, 7.947
     - 12.70, 24.70, 9.053
     - 8.853, 17.59, 2.736
   * - hold_pct_max
     - 3.364
     - 5.749
     - 7.993
     - 2.672
   * - tap_error_mv_max
     - 0.794
     - 1.223
     - 1.990
     - 0.578
   * - off_na
     - 1.564
     - 1103
     - 605.8
     - 4.764
   * - settle_ns (en step), ramp_settle_ns (supply ramp)
     - 187.5, 31.02
     - 73.56, -0.50
     - 95.45, 3.92
     - 163.4, 23.92

The bias block starts at every crossing, and its slowest start (188 ns at
slow_cold) and the slowest preset of the filter to vmid (775 ns, also at
slow_cold) sit well inside the sequencer's bias wait of 375 reference cycles
(1.5 µs). A negative ramp_settle_ns means that icp_ref had settled before the
supply ramp ended.

The ring covers 2.5 to 4.5 GHz at every crossing. Band 0 at 0.20 V is at most
2.02 GHz (fast_hot, where the plan's first review had feared 3.3 GHz before
iosc moved to the VDD/R reference), and band 15 at 0.50 V is at least 5.72 GHz.
The prescaler divides every rate that the ring can present, with at least
5.0 GHz to spare (10.75 against 5.72 GHz at slow_passives_low).

Where a block misses
--------------------

**Divider at slow_cold, N = 9 at 6.22 GHz.** ``ends_ok`` reads 45, so the
project's own row divide_ends would fail at this crossing. Every ratio divides
correctly in steady state. The miss is the very first divided period after
reset release, which lasts 11.16 input periods where 9 are due. The bench
judges N = 9 from that period because N = 9 comes first in its schedule. At
this crossing a pout edge falls 0.03 input periods (5 ps) after rst_n starts to
rise, inside the counters' reset removal. At fast_hot the nearest pout edge is
0.2 periods before the release, and the first period is exactly 9. The
following periods at slow_cold are 10, 11, 12 and so on, as scheduled.

In the product div_rst_n is released by the controller on the reference clock,
with no timing to pout, so the first divided period after a release can be
wrong at any corner. Nothing counts that period: the band search settles for 8
cycles before it counts and pfd_en rises only after calibration. Two mends are
open, and neither is made here:

* the divider bench judges a ratio only from a period that starts after a
  whole settled period (for example a spare period of the first ratio ahead of
  the judged one), which makes the row measure division alone;
* if the first period must be right, the counters take rst_n through a flop on
  pout's falling edge, so the release can never meet a rising pout edge.

**Ring at slow_passives_low, band 15 tunes 11.62 %.** The plan asks for at
least 12 % of tuning in every band at every corner and crossing. Band 15 runs
from 5.123 to 5.718 GHz here, and band 0 tunes 15.4 %. The locked row is the
band overlap, which needs every band, and the whole bench meets it with
42.8 % against 15 %. Band 15 starts at 5.12 GHz here, above every output
that N = 10 to 18 asks for, so the shortfall costs no ratio. A mend would give the
vctrl path a slightly larger share of the ring's current in ``spice/vco.sp``,
which has not been tried.

**Pump at slow_passives_low, up and down 6.23 % apart.** The plan holds up
and down within 5 % over the window at every corner. The miss is only at code
15 and vctrl = 0.50 V. Code 15 reads -2.8 % at 0.475 V, and codes 0 and 5
stay within 3.3 % over the whole window. Low
resistors raise the unit current by 1/0.8, so code 15 gives 30.7 µA, and at
0.665 V the source's SLVT devices leave saturation at the top of the window.
The up current falls to 29.7 µA while the sink gives 31.6 µA. A mend would give
the source more fins at the same current, so that it saturates with less
voltage, or cap the trim where the unit current is high. Neither is tried
here.

The PFD bench, the output buffer, the whole loop and the mismatch runs were
not run at the crossings. Nothing was changed in ``spice/`` for these runs.
