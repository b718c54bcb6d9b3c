# mbatspc

mbatspc is a 2.5 to 4.5 GHz integer-N clock generator with a built-in frequency monitor, designed at transistor level on the ASAP7 FinFET models. It multiplies a 250 MHz reference by N = 10 to 18 (the divider supports 9 to 31) and runs from 0.7 V ±5 % over -40 to 125 °C. The analog blocks are hand-written SPICE subcircuits, one block a file in `spice/`, and every bench is a plain ngspice deck or a Python script that writes one. A controller in SystemVerilog calibrates the band and the loop gain from reset and watches the output, and a behavioural model fitted to the transistor benches at each corner carries the long runs.

```
            +-----+  up/dn  +----------+ vctrl  +--------------------+ ckp/ckn  +--------+
 ref ------>| PFD |-------->| pump     |---+--->| ring, 4 stages,    |---+----->| outbuf |--> clk_out (20 fF)
 250 MHz    +-----+         | 4-b trim |   |    | 16 graded bands    |   |      +--------+
   |          ^             +----------+  C2 |  +--------------------+   |
   |          |                 ^         [cal switch]-R-C1              |
   |          | div_out         | icp_ref, iamp    ^ iosc, band           v
   |          |  +--------------+--+  mc  +-----------------+      +-------------+
   |          +--| counters P, S   |----->| prescaler 3/4   |<-----| ckp         |
   |          |  | (TSPC, on pout) |<-----| (TSPC, merged)  |      +-------------+
   |          |  +-----------------+ pout +-----------------+
   |          |        ^ p, s       ^ band, icp, pre_*, cal, pfd_en, en, div_rst_n
   |          |  +-----+-------------+---------------------------------------------+
   +----------+->| mbatspc_ctrl (rtl/): registers, sequencer, band search, pump     |--> lock, cal_fail,
                 | trim, lock detector, monitor (div_out), watchdog (div_out)       |    ref_lost, mon_flag
                 +------------------------------------------------------------------+
 bias: beta multiplier, VDD/R references for pump and ring, preset taps vlo, vmid, vhi
```

The divider is what sets the design apart. Its first stage is a 3/4 prescaler of two TSPC flip-flops with the modulus control merged into the flip-flops, and synchronous TSPC swallow and program counters clocked by the prescaler give N = 3P + S. The counters take their reset through a synchroniser on the prescaler's falling edge, so the first divided period after a release is always whole. Against a gated-feedback reference of two plain TSPC flip-flops of the same devices, with two NAND2 gates in front of the first, the merged gate divides up to 9.4 %, 8.9 % and 9.2 % higher inputs at tt, ss and ff (15.25 against 13.94 GHz at tt, with a bisection step of about 0.2 GHz), from `make prescaler-compare` on 2026-12-23 (`doc/prescaler_compare.csv`).

The charge pump holds its balance on its own main branch. Between pulses its source and sink both run through a dump node, which it samples only while both switch pairs are off, and an amplifier of repeated devices sets the source's gate until dump sits at vctrl. A buffer that carries the whole pump current holds dump through every pulse. With 10 mV drawn on every device, ten fixed seeds stay within 10 ps of untrimmed static phase at every corner (`doc/mismatch.rst`).

From reset the controller enables the bias, ring and divider, holds vctrl and C1 at vmid, waits for the bias, finds the band by a 4-step search at vmid, reads the ring's gain from two 512-cycle counts at vlo and vhi, sets the pump trim so that (10 + code) times the count difference sits nearest 1044, and releases the loop from vmid. Lock is declared after five clean 256-cycle windows, about 12 µs from reset. In fractional mode (RATIO bit 7) a third-order MASH 1-1-1 modulator adds -3 to +4 to N in every reference cycle, so the output runs at (N + F / 65536) x 250 MHz with a 16-bit fraction F. RATIO accepts N = 12 to 27 in this mode, and the ring's bands cover 12 to 18 (3.0 to 4.75 GHz). The registers, ports and sequence are in `doc/registers.rst`.

## Blocks

| Block | File | Ports |
|---|---|---|
| Bias | `spice/bias.sp` | en icp_ref iamp iosc vlo vmid vhi vdd vss |
| PFD | `spice/pfd.sp` | ref div en up upb dn dnb vdd vss |
| Charge pump | `spice/cp.sp` | up upb dn dnb icp0-3 pre_lo pre_mid pre_hi vlo vmid vhi icp_ref iamp vctrl vdd vss |
| Loop filter | `spice/lpf.sp` | vctrl cal calb vmid vdd vss |
| Ring oscillator | `spice/vco.sp` | vctrl band0-3 en iosc ckp ckn vdd vss |
| Output buffer | `spice/outbuf.sp` | in en out vdd vss |
| Prescaler | `spice/prescaler34.sp` | ck mc pout vdd vss |
| Counters | `spice/counter.sp` | pout p0-3 s0 s1 rst_n mc dout vdd vss |
| Divider (parent) | `spice/divider.sp` | ck p0-3 s0 s1 rst_n dout vdd vss |
| Analog top (parent) | `spice/mbatspc.sp` | ref band0-3 icp0-3 p0-3 s0 s1 pre_lo pre_mid pre_hi cal calb pfd_en div_rst_n en clk_out div_out vdd vss |
| Controller | `rtl/mbatspc_ctrl.sv` and one file a module | ref_clk div_out rst_n addr wdata write rdata en div_rst_n pfd_en cal calb pre_lo pre_mid pre_hi band icp p s lock cal_fail ref_lost mon_flag |
| Model | `model/loop.sp`, `model/ring_phase.va`, `model/mbatspc_cosim.sv`, fitted by `mbatspc/fit.py` | the whole loop with the controller inside through d_cosim |

The split lock runs (`benches/lockc.py`) and the agreement bench (`benches/agree.py`) hold the whole transistor top against the model at every corner, the noise budget (`mbatspc/noise.py`) estimates the jitter by source, and the mismatch run (`mbatspc/mismatch.py`) gives the static phase and the reference spur. The controller goes through the kit's stock OpenROAD flow (`flow/`, run by `benches/flow.py` at the slow and fast corners with a 5 % derate), and four planted faults in `tests/faults/` (the resistor of the ring's bias filter, the prescaler's merged gate, the lock detector's running sum and the flow's routing) must each turn a passing row into a failing one. `signoff/pending` lists every row and part that is still open.

## Results

The figures below are from one whole run of `.ci/run` on a clean clone of commit 4cae6d2 (2026-12-24, this machine's 8 cores, empty HOME), with doubled wire loads (wire = 2) at every corner and the main-branch balanced pump. It ended `SIGNOFF PASS` after 5171 s: the spec check passed 38 of 38 rows in 3958 s and the four faults were caught in 1174 s, for 29,768 s of bench CPU. The run is still above the hour that the project aims for (`signoff/pending`, ci-time; `doc/run_time.rst`). The limits are the specification's, and rows marked "own row" are the project's own. The margins that the doubled loads leave against the loads as estimated are in `doc/margins.rst` (from the run of a57b021, before the pump changed).

| Row | Figure | Limit | tt | ss | ff | From |
|---|---|---|---|---|---|---|
| fout_low, fout_high | osc.fmin_ghz, fmax_ghz | ≤ 2.5, ≥ 4.5 GHz | 1.49, 6.63 | 1.03, 5.29 | 2.26, 8.06 | schematic, ring with its bias and loop loads |
| band_overlap | osc.overlap_min_pct | ≥ 15 % | 58.4 | 44.1 | 70.7 | schematic |
| prescaler_fmax, prescaler_fmin | prescaler.fmax_ghz, fmin_ghz | ≥ 5.5, ≤ 2 GHz | 15.25, 0.5 | 10.75, 0.5 | 21.56, 0.5 | schematic, driven by the ring's output stage |
| divide_ratios | divider.ratios_ok | ≥ 115 | 115 | 115 | 115 | schematic |
| divide_ends (own row) | divider_ends.ends_ok | ≥ 46 | 46 | 46 | 46 | schematic, band 0 at 0.20 V and band 15 at 0.50 V |
| lock_typical | loop.lock_error_ps | ≤ 20 ps | 11.36 (2 ps step) |  |  | schematic, whole loop |
| lock_settle | lockc.lock_error_ps | ≤ 20 ps | 3.83 | 3.07 | 0.70 | fitted ring and divider with the schematic PFD, pump, filter and bias |
| lock_count, lock_sign | lockc.count_error, sign_ok | 0, 1 | 0, 1 | 0, 1 | 0, 1 | schematic top, ten cycles from lock with ±20 ps |
| power | power.total_mw | ≤ 20 mW | 2.85 at 4.5 GHz |  |  | schematic, 1 ps step |
| bandwidth_low, bandwidth_high | model.bw_min_mhz, bw_max_mhz | 3.5 to 7 MHz | 5.24, 5.32 | 5.16, 5.19 | 5.43, 5.53 | model fitted at the corner |
| peaking | model.peaking_db | ≤ 1.5 dB | 0.39 | 0.45 | 0.60 | model |
| lock_time | model.lock_us | ≤ 15 µs | 12.07 | 12.07 | 12.35 | model with the RTL |
| monitor_detect | model.detect_us | ≤ 3 µs | 1.43 | 2.45 | 1.14 | model with the RTL |
| monitor_quiet | model.false_flags | 0 | 0 | 0 | 0 | model with the RTL |
| jitter, jitter_stretch | model.jitter_ps | ≤ 4 ps (stretch 3) | 1.92 (an estimate) |  |  | noise budget on the model fitted at tt |
| ref_spur | model.spur_dbc | ≤ -35 dBc at ss |  | -106.9 |  | schematic PFD and pump with ten mismatch seeds, the fitted ring's gain |
| static_phase (stretch), static_phase_bound (own row) | model.static_phase_ps | ≤ 10 ps | 4.45 | 5.00 | 5.09 | the same mismatch runs, worst seed |
| pump_match (own row) | pump.mismatch_max_pct | ≤ 5 % | 0.50 | 0.75 | 0.47 | schematic pump, 2 ns pulses, codes 0, 5, 15 over 0.20 to 0.50 V |
| pump_match_crossing (own row) | pump.crossing_mismatch_pct | ≤ 5 % |  | 0.33 |  | schematic, code 15, ss with passives 20 % low |
| pump_balance_margin (own row) | pump.balance_pm_deg | ≥ 45° | 71.1 | 80.1 | 61.5 | schematic, small signal |
| model_peak, model_residual | agree.peak_error_pct, residual_error_pct | ≤ 20 % | 15.00, 9.58 | 6.76, 0.30 | 11.13, 6.27 | model (5 ps step, not converged) against the schematic top, 20 ps step |
| flow_setup, flow_hold | flow.setup_slack_ns, hold_slack_ns | ≥ 0, ≥ 0 ns | 0.0745, 0.0241 (slow and fast libraries) |  |  | routed controller, OpenROAD flow, 5 % derate |
| flow_route | flow.route_violations | 0 | 0 |  |  | routed controller |
| divide_frac (own row) | divider_frac.frac_ok | ≥ 64 | 64 | 64 | 64 | schematic, a new ratio every divided cycle, 9 to 31 |
| frac_lock, frac_error (own rows) | model.frac_lock_us, frac_error_ps | ≤ 15 µs, ≤ 20 ps | 12.07, 2.54 | 12.07, 2.06 | 12.07, 4.30 | model with the RTL at N = 14.25 |
| frac_cycles (own row) | model.frac_wrong_cycles | 0 | 0 | 0 | 0 | model with the RTL at N = 14.25 |
| frac_spur, frac_jitter (own rows) | model.frac_spur_dbc, frac_jitter_ps | ≤ -35 dBc, ≤ 2.3 ps | -40.4, 1.08 (an estimate) |  |  | MASH 1-1-1 noise through the fitted loop |
| logic_bench, logic_cases, logic_reset | logic.failures, cases, reset_unknowns | 0, ≥ 8, 0 | 0, 30, 0 |  |  | RTL |

![Phase noise by source at 4.5 GHz, tt, an estimate](doc/plots/phase_noise_tt.png)

The model bench also prints `static_phase_nominal_ps` (1.25, 3.83 and 0.03 ps at tt, ss and ff in that run), the fitted pump's nominal offset without mismatch. The whole datasheet, with every row's margin at each corner, is `doc/datasheet.rst`.

## Getting started

The tools come with the machine image. `.ci/install` adds `make` and `rsync` through apt where they are missing and the Python packages through pip, then checks the tools of one target: `bash .ci/install` those of the main job, `bash .ci/install test` those of the tests as well.

| Tool | Used for | Needed by |
|---|---|---|
| ngspice 45 with OSDI and XSPICE, and its Icarus bridge for d_cosim (`ivlng.so`, `ivlng.vpi` in `/usr/local/lib/ngspice`) | every bench, the model with the controller inside | `make`, `make test` |
| OpenVAF | the model's ring phase (`model/ring_phase.va`) compiled to OSDI | `make`, `make test` |
| Icarus Verilog 13 (`iverilog`, `vvp`) | the controller inside the model, the logic bench, the reset test | `make`, `make test` |
| ASAP7 models in `$PDK_ROOT/asap7` (default `/opt/pdk`) | every transistor | `make`, `make test` |
| Python 3.11 with numpy, scipy and matplotlib | benches, fits and plots | `make`, `make test` |
| pytest | the known-answer tests | `make test` |
| Verilator 5 | lint of the controller | `make test` |
| Yosys with read_slang built in | synthesis check of the controller | `make test` |
| OpenROAD and the OpenROAD flow scripts in `$FLOW_HOME` (default `/opt/orfs/flow`) | place, route and timing of the controller | `make test` |
| KLayout with its Python module in `$PYTHON_EXE` (default `/opt/eda/bin/python3`) | the picture of the routed controller | `make test` |
| `signoff` | the project's sign-off tool | `make test` |

On a fresh machine, the main job is

    bash .ci/install && make

It fits the behavioural model at tt from that corner's own block runs on transistors (the 16 ring bands, the pump, the filter and the detector, a line each), then runs the lock from reset at N = 18 on the model with the controller's RTL inside. It ends with the band and trim code that the controller chose, the lock point and a verdict against the specification's 15 µs, for example (`make doc-plots DOC_PLOTS=model-lock` on a copy of the tree of commit 33bff0d, 2026-12-24, which runs the same job and writes its plot to `doc/plots`):

    # lock from reset at N = 18, 16 us on the model with the RTL
    band 11, trim code 3, loop released at 6.94 us
    lock point vctrl 0.375 V (mean of the last us, the fit's 0.375 V)
    plot doc/plots/model_lock_tt.png, table doc/plots/model_lock_tt.csv
    lock flag at 12.07 us, phase error within 20 ps from 9.19 us
    lock time 12.07 us, limit 15 us: met

That run took about 8.5 minutes, 337 s of it the fit, with up to six ngspice runs side by side (the default) beside other jobs. On a fresh clone of the tree before the model's step changes, with one ngspice at a time (`MBATSPC_NGSPICE_SLOTS=1`), the job took 731 s, 643 s of it the fit. Everything it writes stays under `build/`: the plot is `build/plots/model_lock_tt_n18.png`, with its table beside it. The plot shades the bias wait, the band search and the gain counts that set the trim, marks the release and the lock flag, and shows the band and the trim code. The phase error is clipped at ±400 ps, and the samples beyond are drawn as triangles on the edge. Another ratio or corner is set on the command line, for example `make RATIO=10 CORNER=ss` (N = 9 to 31, corners tt, ss and ff), and its plot is then `build/plots/model_lock_ss_n10.png`.

The tests (the known-answer tests, lint, synthesis and the reset test of the controller, then `signoff run signoff/mbatspc.toml` whole) are

    bash .ci/install test && make test

`make test` checks the test tools again first, and it is the command that CI runs (`.ci/run`). Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every miss is on the pending list.

Other targets run one bench at one corner while designing (`make osc CORNER=ss`, `make prescaler`, `make divider`, `make pump`, `make pfd`, `make outbuf`, `make bias_noise`, `make model`), run the whole transistor lock transient with its plot (`make loop`, about half an hour), the split lock and agreement runs (`make lockc`, `make agree`), the mismatch run (`make mismatch`) and the noise budget (`make noise`), and, outside CI, the crossings (`make crossings`) and the wire-load margins (`make margins`), check and exercise the controller (`make rtl-check`, `make logic`), run its OpenROAD flow with its picture (`make flow`), compare the merged prescaler with a gated-feedback one at every corner (`make prescaler-compare`), write the datasheet from a sign-off run (`make datasheet RUN_NAME=...`), remake the sizing tables (`make tables`), measure the cost of a transient step (`make step-cost`) and run the behavioural loop with its block swaps (`make swaps`).

`make osc`, `make loop`, `make noise`, `make flow` and the main job draw their plots in `build/plots`. The copies at tt that the datasheet shows are in `doc/plots` and change only through `make doc-plots` (about an hour), or one at a time, for example `make doc-plots DOC_PLOTS=model-lock`.

## Documents

| File | Contents |
|---|---|
| `doc/datasheet.rst` | the datasheet: pins, results against the limits at every corner, faults, register map, start-up, plots (generated by `make datasheet` from a sign-off run) |
| `doc/registers.rst` | the controller's ports, register map and start-up sequence |
| `doc/model.rst` | the behavioural model, its fit and its figures |
| `doc/agreement.rst` | the split lock runs and the model against the transistor top |
| `doc/noise.rst` | the jitter estimate at 4.5 GHz by source |
| `doc/mismatch.rst` | static phase and reference spur with mismatch |
| `doc/crossings.rst` | each block's shortest bench at the crossings of the corners |
| `doc/margins.rst` | each transistor row at the estimated wire loads beside the doubled ones, with the margin left (generated by `make margins`) |
| `doc/bias_noise.rst` | noise of the ring's bias path before and after its filter, and the bench that measures it |
| `doc/design_review.rst` | findings of the plan's reviews, with fixes and covering tests |
| `doc/failures.rst` | every design failure met, with its cause and fix |
| `doc/prescaler_compare.csv` | the merged prescaler against the gated-feedback reference at every corner (generated by `make prescaler-compare`) |
| `doc/run_time.rst` | the cost of a transient step and the run time of each bench |
| `doc/sizing.rst` | how the sizing tables in `tables/` are made and read |
