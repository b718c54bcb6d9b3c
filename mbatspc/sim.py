"""Corner headers and ngspice runs, the same whether signoff or make starts them."""

import contextlib
import fcntl
import hashlib
import os
import pickle
import random
import subprocess
import tempfile
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "mbatspc.limits.toml"
LEAVES = ["bias", "pfd", "cp", "lpf", "vco", "outbuf", "prescaler34", "counter"]
PARENTS = ["divider", "mbatspc"]
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice"


class SimulationError(RuntimeError):
    pass


# One ngspice a core over every bench that runs at once. signoff starts a bench for each
# free core and our benches run two or three ngspice each; at about 20 runnable processes on
# 8 cores each whole-top run took 11 to 22 % more CPU than near 8 (doc/run_time.rst). The slots are
# lock files in the machine's temporary folder, so a fault's copy of the project shares them.
SLOT_FOLDER = Path(tempfile.gettempdir()) / f"mbatspc-ngspice-slots-{os.getuid()}"
SLOT_WAIT = 0.2


def slot_count():
    return max(1, int(os.environ.get("MBATSPC_NGSPICE_SLOTS") or os.cpu_count() or 1))


@contextlib.contextmanager
def machine_slot(folder=None, count=None):
    """Hold one of count slots (a core each by default) while an ngspice runs; wait for one."""
    folder = Path(folder or SLOT_FOLDER)
    folder.mkdir(parents=True, exist_ok=True)
    count = count or slot_count()
    order = list(range(count))
    random.shuffle(order)
    while True:
        for index in order:
            handle = open(folder / f"slot{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(SLOT_WAIT)


def corners():
    with open(LIMITS, "rb") as handle:
        return {c["name"]: c for c in tomllib.load(handle)["corner"]}


def corner(name=None):
    """The corner in force: signoff's environment first, else the named one (tt by default)."""
    name = name or os.environ.get("SIGNOFF_CORNER") or "tt"
    table = corners()
    if name not in table:
        raise SimulationError(f"unknown corner {name!r}; have {sorted(table)}")
    entry = dict(table[name])
    params = dict(entry.get("params", {}))
    # signoff may run a corner with changed parameters (wire = 2 for the layout step)
    for key in list(params):
        value = os.environ.get(f"SIGNOFF_{key.upper()}")
        if value not in (None, ""):
            params[key] = float(value)
    if os.environ.get("SIGNOFF_VDD"):
        entry["vdd"] = float(os.environ["SIGNOFF_VDD"])
    if os.environ.get("SIGNOFF_TEMP"):
        entry["temp"] = float(os.environ["SIGNOFF_TEMP"])
    entry["params"] = params
    return entry


def header_text(entry):
    lines = [f"* {entry['name']}",
             f".include {MODELS / ('7nm_' + entry['process'].upper() + '.pm')}",
             f".temp {entry['temp']}",
             f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in entry["params"].items()]
    return "\n".join(lines) + "\n"


def driver(name, vt="rvt", fins=(1, 2)):
    """A two-inverter clock driver, the shape of the counter's and the PFD's output
    stages, as a subcircuit for the benches' pin drivers."""
    first, second = fins
    return f""".subckt {name} a y vdd vss
Np1 x a vdd vdd pmos_{vt} l=20n nfin={first}
Nn1 x a vss vss nmos_{vt} l=20n nfin={first}
Np2 y x vdd vdd pmos_{vt} l=20n nfin={second}
Nn2 y x vss vss nmos_{vt} l=20n nfin={second}
Cw_x x vss {{0.15f*wire}}
.ends {name}"""


def print_figures(figures, started):
    """A bench's figures as 'name = value' lines, then its run time since started."""
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"run_s = {time.time() - started:.0f}")
    print(f"cpu_s = {cpu_seconds():.0f}")


def cpu_seconds():
    """CPU time of this process and of every child it has waited for (the ngspice runs)."""
    import resource
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def spiceinit_text():
    return f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi {OSDI}\n"


def workdir(name, corner_name):
    """signoff's run folder when it runs us, else build/run/NAME/CORNER."""
    if os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"])
    else:
        path = ROOT / "build" / "run" / name / corner_name
    path.mkdir(parents=True, exist_ok=True)
    return path


def context(name, corner_name=None):
    """Header, netlist and run folder for a command bench.

    Under signoff the header and cells are signoff's own; elsewhere we write
    the same from the corner table and the leaf files in spice/."""
    entry = corner(corner_name)
    folder = workdir(name, entry["name"])
    if os.environ.get("SIGNOFF_HEADER"):
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    else:
        header = folder / "header.spice"
        header.write_text(header_text(entry))
        netlist = folder / "cells.spice"
        netlist.write_text("".join((ROOT / "spice" / f"{leaf}.sp").read_text() + "\n"
                                   for leaf in LEAVES if (ROOT / "spice" / f"{leaf}.sp").exists()))
        init = folder / "spiceinit"
        init.mkdir(exist_ok=True)
        (init / ".spiceinit").write_text(spiceinit_text())
    return entry, header, netlist, folder


# runs that several benches make alike at a corner
# the sources that shape these runs; a change to any of them gives a new key
SHARED_SOURCES = ("mbatspc", "model", "rtl", "spice")


def corner_texts(entry, cells=None):
    """The corner header and the cells' netlist as a bench reads them: signoff's, else our own.

    With cells, the netlist is cut down to those subcircuits and the ones they instantiate,
    since signoff gives each bench only the cells it names (osc four, model eight)."""
    if os.environ.get("SIGNOFF_HEADER"):
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        if cells:
            netlist = subckt_closure(netlist, cells)
        return (Path(os.environ["SIGNOFF_HEADER"]).read_text(), netlist)
    return (header_text(entry),)


def subckt_closure(text, roots):
    """The .subckt blocks of text named in roots and every block they instantiate, by name;
    a root that text does not define stands as a line of its own, so it still sets the key."""
    blocks, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            current = words[1].lower()
            blocks[current] = [line]
        elif current is not None:
            blocks[current].append(line)
            if words and words[0].lower() == ".ends":
                current = None

    def children(name):
        logical = []
        for line in blocks[name][1:]:
            if line.startswith("+") and logical:
                logical[-1] += " " + line[1:]
            else:
                logical.append(line)
        for line in logical:
            words = [w for w in line.split() if "=" not in w]
            if len(words) > 1 and words[0][0] in "xX":
                yield words[-1].lower()

    seen, stack = set(), [r.lower() for r in roots]
    while stack:
        name = stack.pop()
        if name in seen:
            continue
        seen.add(name)
        if name in blocks:
            stack.extend(children(name))
    return "\n".join("\n".join(blocks[n]) if n in blocks else f"* no subcircuit {n}" for n in sorted(seen))


def shared_key(kind, corner_name, parts, texts):
    """A digest of what a shared result depends on: its arguments, the corner header and
    netlist as read, less their comment lines, and every source file of the runs."""
    digest = hashlib.sha256()
    # comment lines differ between benches (signoff names the bench atop its netlist)
    texts = ["\n".join(line for line in text.splitlines() if not line.startswith("*")) for text in texts]
    for item in (kind, corner_name, repr(parts), *texts):
        digest.update(item.encode())
        digest.update(b"\0")
    for top_folder in SHARED_SOURCES:
        for path in sorted((ROOT / top_folder).rglob("*")):
            if path.is_file() and path.suffix in (".py", ".sp", ".va", ".sv", ".v", ".spice", ".toml"):
                digest.update(str(path.relative_to(ROOT)).encode())
                digest.update(path.read_bytes())
    return digest.hexdigest()[:24]


def shared(kind, corner_name, parts, texts, compute, log=print):
    """compute() once for all benches of one signoff run that ask with the same key (lockc and
    agree for their lock point, osc and model for the ring's 16 bands): the
    first runs it under a file lock, and the others wait for it and read its result. A
    bench that dies releases the lock with its process, and the next one runs compute
    itself. The results lie in signoff's run folder, which every signoff run empties;
    a bench run by hand computes its own."""
    if not os.environ.get("SIGNOFF_DIR"):
        return compute()
    folder = Path(os.environ["SIGNOFF_DIR"]).parents[1] / "shared"
    folder.mkdir(parents=True, exist_ok=True)
    key = shared_key(kind, corner_name, parts, texts)
    result = folder / f"{kind}_{corner_name}_{key}.pickle"
    with open(folder / f"{kind}_{corner_name}_{key}.lock", "a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            if result.exists():
                log(f"# {kind}: read from {result.name}, which another bench ran at this corner")
                return pickle.loads(result.read_bytes())
            value = compute()
            part = result.with_suffix(f".{os.getpid()}.part")
            part.write_bytes(pickle.dumps(value))
            part.replace(result)
            return value
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def ngspice(deck, folder, timeout=None):
    """Run one deck in batch mode, one thread. An aborted run fails even when ngspice exits 0."""
    folder = Path(folder)
    env = dict(os.environ)
    if not env.get("SIGNOFF_DIR"):
        env["SPICE_USERINIT_DIR"] = str(folder / "spiceinit")
        if not (folder / "spiceinit" / ".spiceinit").exists():
            (folder / "spiceinit").mkdir(exist_ok=True)
            (folder / "spiceinit" / ".spiceinit").write_text(spiceinit_text())
    log = folder / (Path(deck).stem + ".log")
    with machine_slot(), open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, env=env, timeout=timeout)
    text = log.read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.startswith(("Error", "ERROR")) or "aborted" in line.lower()
           or "timestep too small" in line.lower() or "simulation(s) aborted" in line.lower()]
    if result.returncode != 0 or bad:
        raise SimulationError(f"{deck}: ngspice exit {result.returncode}; {bad[:3]}; see {log}")
    return text


def printed(log, names, error=SimulationError):
    """{name: value} of 'name = value' lines that a run printed; a missing name raises error."""
    values = {}
    for line in log.splitlines():
        parts = line.replace("=", " ").split()
        if len(parts) == 2 and parts[0] in names:
            values[parts[0]] = float(parts[1])
    missing = [name for name in names if name not in values]
    if missing:
        raise error(f"not printed: {missing}")
    return values


def run_deck(deck, corner_name=None, name=None):
    """Run a plain bench deck standalone with the corner header in front of it."""
    deck = Path(deck).resolve()
    entry = corner(corner_name)
    folder = workdir(name or deck.stem, entry["name"])
    (folder / "spiceinit").mkdir(exist_ok=True)
    (folder / "spiceinit" / ".spiceinit").write_text(spiceinit_text())
    run = folder / "run.sp"
    run.write_text(f"* {deck.stem} at {entry['name']}\n" + header_text(entry) + f".include {deck}\n.end\n")
    return ngspice(run, folder)


if __name__ == "__main__":
    import argparse

    parser = argparse.ArgumentParser(description="run a bench deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    print(run_deck(args.deck, args.corner))
