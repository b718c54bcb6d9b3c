"""Behavioural loop at N = 14, then one block at a time on transistors.

Stages 0 to 4 keep a behavioural ring (XSPICE d_osc with Kvco/N = 1.7e8 Hz/V
about vmid). The ring and the output buffer go in last, together, as the whole
transistor top of benches/loop.py."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor

from . import measure, sim
from .waves import read_waves

RATIO = 14
FREF = 250e6
KVCO = 1.7e8 * RATIO
VMID = 0.35
PHASE_STEP = 100e-12
STAGES = ["behavioural", "filter", "pump and bias", "pfd", "divider"]


def behavioural_deck(stage, name, folder, header, netlist, tstop, ref_delay, pfd_on):
    """Stages 0 to 4: the swapped blocks on transistors, the rest behavioural."""
    f0 = RATIO * FREF
    period = 1 / FREF
    lines = [f"* swap stage {stage} ({STAGES[stage]})", f".include {header}", f".include {netlist}",
             f".include {sim.ROOT / 'spice' / 'divider.sp'}", "",
             ".subckt swap_inv a y vdd vss",
             "Np y a vdd vdd pmos_rvt l=20n nfin=4",
             "Nn y a vss vss nmos_rvt l=20n nfin=4",
             ".ends", "",
             "vsupply vdd 0 {vdd}",
             f"vref_src ref_src 0 pulse(0 {{vdd}} {ref_delay:.6e} 20p 20p {period / 2 - 20e-12:.6e} {period:.6e})",
             "rref ref_src ref_r 1k",
             "xref1 ref_r ref_b vdd 0 swap_inv",
             "xref2 ref_b ref vdd 0 swap_inv",
             "cref ref 0 {1f*wire}",
             f"vpfd_en pfd_en 0 pwl(0 0 {pfd_on:.6e} 0 {pfd_on + 20e-12:.6e} {{vdd}})"
             if pfd_on is not None else "vpfd_en pfd_en 0 0",
             ".model tobits adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1e-12 fall_delay=1e-12)",
             ".model toanalog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p)",
             ""]

    # ring
    lines += ["* behavioural ring about vmid",
              "avco vctrl vco_d ring",
              f".model ring d_osc(cntl_array=[0 0.7] freq_array=[{f0 - KVCO * VMID:.6e} {f0 + KVCO * (0.7 - VMID):.6e}]"
              " duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)"]

    # divider
    if stage >= 4:
        prescale, swallow = divmod(RATIO, 3)
        ties = [f"v{bus}{k} {bus}{k} 0 {{{(value >> k) & 1}*vdd}}" for bus, value, width in
                (("p", prescale, 4), ("s", swallow, 2)) for k in range(width)]
        lines += ["* transistor divider clocked through a driver pair",
                  "abridge_ck [vco_d] [ck_src] toanalog",
                  "xck1 ck_src ck_b vdd 0 swap_inv", "xck2 ck_b ck vdd 0 swap_inv", "cck ck 0 {1f*wire}",
                  *ties,
                  "vdiv_rst div_rst_n 0 pwl(0 0 1n 0 1.02n {vdd})",
                  "xdiv ck p0 p1 p2 p3 s0 s1 div_rst_n div_out vdd 0 divider",
                  "cdiv div_out 0 {1f*wire}"]
    else:
        lines += ["adiv vco_d div_d divide",
                  f".model divide d_fdiv(div_factor={RATIO} high_cycles={RATIO // 2} i_count=0"
                  " rise_delay=1e-12 fall_delay=1e-12)",
                  "abridge_div [div_d] [div_out] toanalog"]

    # detector
    if stage >= 3:
        lines += ["xpfd ref div_out pfd_en up upb dn dnb vdd 0 pfd"]
    else:
        lines += ["abits [ref div_out pfd_en] [ref_d divd_d en_d] tobits",
                  "ahigh high pullup", ".model pullup d_pullup(load=0)",
                  "ainv en_d enb_d invert", ".model invert d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
                  "aor [rst_d enb_d] clear anyof", ".model anyof d_or(rise_delay=1e-12 fall_delay=1e-12)",
                  "aup high ref_d null clear up_d upb_d flop",
                  "adn high divd_d null clear dn_d dnb_d flop",
                  ".model flop d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 ic=0"
                  " rise_delay=5e-12 fall_delay=5e-12)",
                  "areset [up_d dn_d] rst_d both", ".model both d_and(rise_delay=50e-12 fall_delay=5e-12)",
                  "abridge_pfd [up_d upb_d dn_d dnb_d] [up upb dn dnb] toanalog"]

    # pump
    if stage >= 2:
        lines += ["vzero0 icp0 0 {vdd}", "vzero1 icp1 0 0", "vzero2 icp2 0 {vdd}", "vzero3 icp3 0 0",
                  "vpre pre_off 0 0", "ven en 0 {vdd}",
                  "xbias en icp_ref iamp iosc vlo vmid vhi vdd 0 bias",
                  "xcp up upb dn dnb icp0 icp1 icp2 icp3 pre_off pre_off pre_off vlo vmid vhi icp_ref iamp vctrl"
                  " vdd 0 cp",
                  "xiosc iosc iosc 0 0 nmos_lvt_diode"]
        lines += [".subckt nmos_lvt_diode d g s b", "Nd d g s b nmos_lvt l=40n nfin=4", ".ends"]
    else:
        lines += ["gpump 0 vctrl value={15u*(v(up)-v(dn))/vdd}", "vmid_ideal vmid 0 {0.5*vdd}"]

    # filter
    if stage >= 1:
        lines += ["vcal cal 0 0", "vcalb calb 0 {vdd}", "xlpf vctrl cal calb vmid vdd 0 lpf",
                  f".ic v(vctrl)={VMID} v(xlpf.nc1)={VMID}"]
    else:
        lines += ["rz vctrl nc1 {8.7k*rscale}", "c1 nc1 0 {70p*cscale}", "c2 vctrl 0 {2.3p*cscale}",
                  f".ic v(vctrl)={VMID} v(nc1)={VMID}"]

    saves = ["v(ref)", "v(div_out)", "v(vctrl)"]
    lines += ["cw_vctrl vctrl 0 {1f*wire}", ".options method=trap itl1=500 rshunt=1e9",
              f".tran 1p {tstop:.6e}", ".control", f"save {' '.join(saves)}", "run",
              "set wr_singlescale", "set wr_vecnames", "set numdgt=12",
              f"wrdata {name}.dat {' '.join(saves)}", ".endc", ".end", ""]
    path = folder / f"{name}.sp"
    path.write_text("\n".join(lines))
    return path, saves


def run_behavioural(stage, corner_name, cycles):
    entry, header, netlist, folder = sim.context(f"swap{stage}", corner_name)
    vdd = entry["vdd"]

    # open loop for the divided edges, then the phase step on a later one
    path, saves = behavioural_deck(stage, "open", folder, header, netlist, 40e-9, 0.0, None)
    sim.ngspice(path, folder)
    waves = read_waves(folder / "open.dat", saves)
    divided = measure.edges(waves["time"], waves["v(div_out)"], vdd).rises
    reference = measure.edges(waves["time"], waves["v(ref)"], vdd).rises
    late = reference[reference > 20e-9][0]
    driver_delay = late - (round(late * FREF) / FREF + 10e-12)
    after = divided[divided > 20e-9]
    # Source corners sit on the 1 ps grid; an odd breakpoint close to a time point
    # stopped ngspice with "timestep too small" at the pfd_en corner.
    pfd_on = round((after[0] + 0.5e-9) * 1e12) * 1e-12
    first_edge = after[1] - PHASE_STEP
    tstop = first_edge + cycles / FREF + 0.5e-9
    path, saves = behavioural_deck(stage, "lock", folder, header, netlist, tstop,
                                   round((first_edge - driver_delay - 10e-12) * 1e12) * 1e-12, pfd_on)
    sim.ngspice(path, folder)
    waves = read_waves(folder / "lock.dat", saves)
    ref = measure.edges(waves["time"], waves["v(ref)"], vdd)
    div = measure.edges(waves["time"], waves["v(div_out)"], vdd)
    trace = measure.phase_trace(ref, div)
    return trace.error[0], measure.lock_error(ref, div, cycles=10), trace.error.size


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--stages", default="0,1,2,3,4")
    parser.add_argument("--cycles", type=int, default=60)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    stages = [int(x) for x in args.stages.split(",")]

    def one(stage):
        try:
            first, error, count = run_behavioural(stage, args.corner, args.cycles)
            return stage, f"first_error_ps = {first * 1e12:.1f}, lock_error_ps = {error * 1e12:.2f}, cycles = {count}"
        except (sim.SimulationError, measure.MeasureError) as failure:
            return stage, f"FAILED: {failure}"

    failed = False
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for stage, result in pool.map(one, stages):
            print(f"stage {stage} ({STAGES[stage]}): {result}", flush=True)
            failed |= result.startswith("FAILED")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
