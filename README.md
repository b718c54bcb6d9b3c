# mbatspc

mbatspc is a 2.5 to 4.5 GHz integer-N clock generator with a built-in frequency monitor, designed at transistor level on the ASAP7 FinFET models. It multiplies a 250 MHz reference by N = 10 to 18 (the divider supports 9 to 31) and runs from 0.7 V ±5 % over -40 to 125 °C. The analog blocks are hand-written SPICE subcircuits, one block a file in `spice/`, and every bench is a plain ngspice deck or a Python script that writes one.

```
            +-----+  up/dn  +----------+ vctrl  +--------------------+ ckp/ckn  +--------+
 ref ------>| PFD |-------->| pump     |---+--->| ring, 4 stages,    |---+----->| outbuf |--> clk_out (20 fF)
 250 MHz    +-----+         | 4-b trim |   |    | 16 graded bands    |   |      +--------+
              ^             +----------+  C2 |  +--------------------+   |
              |                 ^         [cal switch]-R-C1              |
              | div_out         | icp_ref, iamp    ^ iosc, band           v
              |  +--------------+--+  mc  +-----------------+      +-------------+
              +--| counters P, S   |----->| prescaler 3/4   |<-----| ckp         |
                 | (TSPC, on pout) |<-----| (TSPC, merged)  |      +-------------+
                 +-----------------+ pout +-----------------+
 bias: beta multiplier, VDD/R references for pump and ring, preset taps vlo, vmid, vhi
```

The divider is what sets the design apart. Its first stage is a 3/4 prescaler of two TSPC flip-flops with the modulus control merged into the flip-flops, and synchronous TSPC swallow and program counters clocked by the prescaler give N = 3P + S.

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

The control logic, the behavioural model and the noise budget are not built yet. `signoff/pending` lists every row and part that is still open.

## Results

Every figure below is from one CI run (`.ci/run` on a clean clone of commit 83c8648, 2026-12-22, `signoff run signoff/mbatspc.toml`), on schematic netlists with estimated wire loads. The limits are the specification's. Rows whose bench is not built are unmet and listed in `signoff/pending`.

| Row | Figure | Limit | tt | ss | ff | State |
|---|---|---|---|---|---|---|
| fout_low | osc.fmin_ghz | ≤ 2.5 GHz | 1.535 | 1.042 | 2.316 | met |
| fout_high | osc.fmax_ghz | ≥ 4.5 GHz | 6.847 | 5.447 | 8.292 | met |
| band_overlap | osc.overlap_min_pct | ≥ 15 % | 55.5 | 42.2 | 68.8 | met |
| prescaler_fmax | prescaler.fmax_ghz | ≥ 5.5 GHz | 19.25 | 13.94 | 26.56 | met |
| prescaler_fmin | prescaler.fmin_ghz | ≤ 2.0 GHz | 0.5 (lowest swept) | 0.5 | 0.5 | met |
| divide_ratios | divider.ratios_ok | ≥ 115 | 115 | 115 | 115 | met |
| lock_typical | loop.lock_error_ps | ≤ 20 ps | 10.82 | | | met |
| power | power.total_mw | ≤ 20 mW | 2.28 at 4.524 GHz | | | met |
| lock_settle, lock_count, lock_sign | lockc | | | | | unmet: bench not built |
| bandwidth, peaking, lock_time, jitter, ref_spur, monitor rows | model | | | | | unmet: model not built |
| model_peak, model_residual | agree | | | | | unmet: bench not built |
| logic and flow rows | logic, flow | | | | | unmet: control logic not built |

The loop ran at N = 10 in band 4 with vctrl preset at 0.3490 V, a first phase error of 100.7 ps and 50 reference cycles after it (`doc/loop.rst`). Other figures of the same run: the ring tunes at least 19.4 % per band at tt (16.5 % at ss, 21.4 % at ff), its Kvco near 4.5 GHz is 3.63 GHz/V at tt, and it draws 2.10 mW there. The oscillator's phase noise, the loop's jitter and the reference spur have not been estimated yet, and no mismatch or crossing run has been made.

![Ring tuning at tt](doc/plots/tuning_tt.png)

![Lock transient at tt](doc/plots/lock_tt.png)

## Getting started

The project needs ngspice 45 with OSDI, the ASAP7 models in `$PDK_ROOT/asap7`, Python 3.11 with numpy, scipy, matplotlib and pytest, and the `signoff` command, the project's sign-off tool. All but the last two come with the machine image; `.ci/install` installs the Python packages and checks that `ngspice` and `signoff` are there.

On a fresh machine, the main job (the typical lock transient on transistors, with its plot in `doc/plots/lock_tt.png`):

    bash .ci/install && make loop

and the tests (the known-answer tests, then `signoff run signoff/mbatspc.toml` whole):

    bash .ci/install && make test

`make test` is the command that CI runs (`.ci/run`). Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every miss is on the pending list, which is the state of the project today.

Other targets run one bench at one corner while designing (`make osc CORNER=ss`, `make prescaler`, `make divider`, `make pump`, `make pfd`, `make outbuf`), remake the sizing tables (`make tables`), measure the cost of a transient step (`make step-cost`) and run the behavioural loop with its block swaps (`make swaps`).

## Documents

| File | Contents |
|---|---|
| `doc/design_review.rst` | findings of the plan's reviews, with fixes and covering tests |
| `doc/failures.rst` | every design failure met, with its cause and fix |
| `doc/run_time.rst` | the cost of a transient step and the run time of each bench |
| `doc/sizing.rst` | how the sizing tables in `tables/` are made and read |
