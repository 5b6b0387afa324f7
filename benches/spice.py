"""ngspice runs for the benches"""

import os
import re
import subprocess
import threading
import time
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "mdll.limits.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
KIT_CELLS = KIT / "netlist" / "asap7sc7p5t_28_R.sp"
KIT_USED = ["INVx2_ASAP7_75t_R", "BUFx2_ASAP7_75t_R", "BUFx4_ASAP7_75t_R", "BUFx24_ASAP7_75t_R"]
LEAVES = ["band_unit", "ring_stage", "inj_mux", "bias", "cp", "lpf", "pfd", "tspc23", "div23", "prescale",
          "selgen", "refpath", "ipd", "clkbuf"]


class SimulationError(RuntimeError):
    pass


def corner(name=None):
    """The corner's process, supply, temperature and parameters, from the locked table."""
    name = name or os.environ.get("SIGNOFF_CORNER", "tt_25c")
    table = tomllib.loads(LIMITS.read_text())
    for entry in table["corner"]:
        if entry["name"] == name:
            return entry
    raise SimulationError(f"no corner {name} in {LIMITS.name}")


def wires():
    return os.environ.get("MDLL_WIRES", "1")


def rundir(corner_name=None):
    """The folder that holds the run folders: signoff's own where it gives one, else under build/runs."""
    given = os.environ.get("SIGNOFF_DIR")
    return Path(given) if given else ROOT / "build" / "runs" / (corner_name or corner()["name"])


def command_line(arguments, measure, full, default="tt_25c"):
    """A bench script's entry and corner from its arguments: a corner, and "full" for the long sweeps."""
    corners = [argument for argument in arguments if argument != "full"]
    return (full if "full" in arguments else measure), (corners[0] if corners else default)

def workdir(name, corner_name=None):
    """A run folder: inside signoff's own where it gives one, else under build/runs."""
    folder = rundir(corner_name) / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def header(folder, corner_name=None):
    """The path of the header: signoff's where it gives one, else one written alike."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        return Path(given)
    entry = corner(corner_name)
    lines = [f"* {entry['name']}",
             f".include {KIT / 'models' / 'ngspice' / ('7nm_' + entry['process'].upper() + '.pm')}",
             ".option seed=1",
             f".temp {entry['temp']}",
             f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in entry["params"].items()]
    lines.append(f".include {ROOT / 'benches' / ('wires' + wires() + '.sp')}")
    path = Path(folder) / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def kit_cell(name):
    """A kit cell's subcircuits with devices renamed for the OSDI model."""
    text = KIT_CELLS.read_text()
    blocks = [found[0] for found in re.finditer(r"(?ms)^\.subckt \S+ .*?^\.ends\b[^\n]*", text)]
    wanted = [block for block in blocks
              if re.match(rf"\.subckt (PM_{re.escape(name)}%\S+|{re.escape(name)}) ", block)]
    if not wanted:
        raise SimulationError(f"no kit cell {name}")
    text = re.sub(r"(?m)^M", "NM", "\n".join(wanted))
    return re.sub(r"(?m)^(NM.*?) [Ww]=\S+", r"\1", text) + "\n"


def netlist(folder, kit=()):
    """The path of the cells: signoff's where it gives one, else the leaves and kit cells."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        return Path(given)
    parts = [(ROOT / "circuits" / f"{leaf}.sp").read_text() for leaf in LEAVES
             if (ROOT / "circuits" / f"{leaf}.sp").exists()]
    parts += [kit_cell(name) for name in kit]
    path = Path(folder) / "cells.spice"
    path.write_text("* cells\n" + "\n".join(parts))
    return path


def prepare(folder, corner_name=None):
    """Write header.spice and cells.spice into a run folder, for decks that include them."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        (folder / "header.spice").write_text(f'.include "{given}"\n')
    else:
        header(folder, corner_name)
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        (folder / "cells.spice").write_text(f'.include "{given}"\n')
    else:
        netlist(folder, KIT_USED)
    return folder


def bench(template, folder, name=None, minutes=60, lines=(), **params):
    """Run a deck of benches/ in a prepared folder, its parameters set by .param lines at its end.

    lines are added before the parameters, for example initial conditions.
    """
    text = (ROOT / "benches" / template).read_text()
    lines = list(lines) + [f".param {key}={value}" for key, value in params.items()]
    body, found = re.subn(r"(?im)^\.end\s*$", "\n".join(lines + [".end"]), text, count=1)
    if not found:
        raise SimulationError(f"{template} has no .end line")
    return run(body, folder, name or Path(template).stem, minutes)


def _init_dir(folder, name):
    """The start-up folder of one run.

    Workers of one bench can share a run folder, so each run reads its own start-up file, and the
    file is written under another name and moved into place, so no run reads it half written.
    """
    init = Path(folder) / "spiceinit" / name
    init.mkdir(parents=True, exist_ok=True)
    text = ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
            f"osdi {KIT / 'models' / 'osdi' / 'bsimcmg.osdi'}\n"
            f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    target = init / ".spiceinit"
    if not target.exists() or target.read_text() != text:
        staged = init / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        staged.write_text(text)
        os.replace(staged, target)
    return init


# CPU seconds of every ngspice run of this process, as (folder, deck, CPU s, wall s)
RUNS = []
_RUNS_LOCK = threading.Lock()


def _execute(command, folder, environment, minutes):
    """Run a command to its end; its stdout, stderr, exit code and CPU seconds.

    The process is reaped with wait4 so that its own CPU time can be read, which subprocess.run
    does not give per process. The code is None where the run was stopped at its time limit.
    """
    process = subprocess.Popen(command, cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    stopped = threading.Event()

    def stop():
        stopped.set()
        process.kill()

    timer = threading.Timer(minutes * 60, stop)
    timer.daemon = True
    outputs = {}

    def drain(key, stream):
        outputs[key] = stream.read()

    readers = [threading.Thread(target=drain, args=(key, stream), daemon=True)
               for key, stream in (("stdout", process.stdout), ("stderr", process.stderr))]
    for reader in readers:
        reader.start()
    timer.start()
    try:
        _, status, usage = os.wait4(process.pid, 0)
    finally:
        timer.cancel()
    for reader in readers:
        reader.join()
    process.returncode = os.waitstatus_to_exitcode(status)
    process.stdout.close()
    process.stderr.close()
    code = None if stopped.is_set() else process.returncode
    return outputs.get("stdout", ""), outputs.get("stderr", ""), code, usage.ru_utime + usage.ru_stime


def _account(folder, name, cpu, wall):
    with _RUNS_LOCK:
        RUNS.append((str(folder), name, float(cpu), float(wall)))


def cpu_table(runs, base=None):
    """CPU and wall seconds and run counts by folder and deck, largest CPU first.

    Digits in a run's name are taken as #, so the runs of one deck at several codes or bands
    add up.
    """
    table = {}
    for folder, name, cpu, wall in runs:
        place = Path(folder)
        if base is not None:
            try:
                place = place.relative_to(base)
            except ValueError:
                pass
        deck = re.sub(r"\d+", "#", name)
        entry = table.setdefault((str(place), deck), [0.0, 0.0, 0])
        entry[0] += cpu
        entry[1] += wall
        entry[2] += 1
    return sorted(((folder, deck, cpu, wall, count) for (folder, deck), (cpu, wall, count) in table.items()),
                  key=lambda row: -row[2])


ERROR = re.compile(r"^[ \t]*((Error|ERROR|Fatal|FATAL)\b(?!: measure)|error:(?! measure))|simulation\(s\) aborted|"
                   r"Timestep too small|no such command|Unable to open input file|"
                   r"^Undefined parameter|Too (few|many) parameters for subcircuit", re.M)


def run(deck, folder, name="run", minutes=60):
    """Run a deck in batch mode; return the log text and the raw file's path."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path, raw, log = folder / f"{name}.sp", folder / f"{name}.raw", folder / f"{name}.log"
    if raw.exists():
        raw.unlink()
    control = f".control\nset filetype=binary\nrun\nwrite {raw.name}\nquit\n.endc\n"
    deck, found = re.subn(r"(?im)^\.end\s*$", control + ".end", deck, count=1)
    if not found:
        raise SimulationError(f"{path.name} has no .end line")
    path.write_text(deck)
    environment = os.environ | {"SPICE_USERINIT_DIR": str(_init_dir(folder, name)), "OMP_NUM_THREADS": "1"}
    started = time.monotonic()
    stdout, stderr, code, cpu = _execute(["ngspice", "-b", path.name], folder, environment, minutes)
    _account(folder, name, cpu, time.monotonic() - started)
    if code is None:
        raise SimulationError(f"{path} ran out of time after {minutes} minutes")
    text = stdout + stderr
    log.write_text(text)
    found = ERROR.search(text)
    if found:
        line = text[found.start():].split("\n", 1)[0]
        raise SimulationError(f"{path}: {line.strip()}")
    if code != 0:
        raise SimulationError(f"{path}: ngspice exited with {code}")
    if ".tran" in deck.lower() and not raw.exists():
        raise SimulationError(f"{path}: no raw file was written")
    return text, raw


def collapsed(error):
    """Where a transient's time step collapsed, or None for any other failure."""
    text = str(error)
    if "Timestep too small" not in text:
        return None
    when = re.search(r"time = ([-+0-9.eE]+)", text)
    node = re.search(r'node "([^"]+)"', text)
    place = f" at {float(when[1]) * 1e9:.3f} ns" if when else ""
    return place + (f" near node {node[1]}" if node else "")


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE = re.compile(rf"(?m)^[ \t]*([A-Za-z_]\w*)[ \t]*=[ \t]*({NUMBER})"
                     r"(?:[ \t]*$|[ \t]+(?:at|from|with|targ)\b)")
FAILED = re.compile(r"(?mi)^[ \t]*error: measure\s+(\w+)|^[ \t]*\.?meas\w*\s+\w+\s+(\w+)\b.*failed|"
                    r"^[ \t]*(\w+)[ \t]*=[ \t]*failed\b")


def measures(text):
    """The 'name = value' lines that .meas and print left in a log."""
    values = {key.lower(): float(value) for key, value in MEASURE.findall(text)}

    # Drop what ngspice reports as failed, wherever the report stands
    for found in FAILED.finditer(text):
        values.pop((found[1] or found[2] or found[3]).lower(), None)
    return values


def read_raw(path):
    """Vectors of the first plot in an ngspice raw file (binary or ASCII), by lower-case name."""
    data = Path(path).read_bytes()
    if not data:
        raise SimulationError(f"{path} is empty")
    head_end = data.find(b"Binary:\n")
    binary = head_end >= 0
    if not binary:
        head_end = data.find(b"Values:\n")
        if head_end < 0:
            raise SimulationError(f"{path} has no data section")
    head = data[:head_end].decode(errors="replace")
    points = re.search(r"(?m)^No\. Points:\s*(\d+)", head)
    count = re.search(r"(?m)^No\. Variables:\s*(\d+)", head)
    listing = re.search(r"(?m)^Variables:[ \t]*$", head)
    if not points or not count or not listing:
        raise SimulationError(f"{path} has no point count, variable count or variable list")
    points, count = int(points[1]), int(count[1])
    names = re.findall(r"(?m)^\s*\d+\s+(\S+)\s+\S+", head[listing.end():])
    flags = re.search(r"(?m)^Flags:(.*)$", head)
    complex_data = bool(flags) and "complex" in flags[1]
    if count < 1 or len(names) != count:
        raise SimulationError(f"{path}: {len(names)} variable names for {count} variables")
    if points < 2:
        raise SimulationError(f"{path} holds fewer than two points")

    # Refuse a short data section rather than return part of a run
    if binary:
        body = data[head_end + len(b"Binary:\n"):]
        kind = np.dtype(np.complex128 if complex_data else np.float64)
        if len(body) < points * count * kind.itemsize:
            raise SimulationError(f"{path} is truncated: {len(body)} bytes of data for "
                                  f"{points} points of {count} variables")
        values = np.frombuffer(body, dtype=kind, count=points * count).reshape(points, count)
    else:
        try:
            words = data[head_end + len(b"Values:\n"):].decode().split()
        except UnicodeDecodeError:
            raise SimulationError(f"{path} has a garbled data section") from None
        step = count + 1
        if len(words) < points * step:
            raise SimulationError(f"{path} is truncated: {len(words) // step} of {points} points")
        table = np.array(words[:points * step]).reshape(points, step)
        try:
            numbers = table[:, 0].astype(int)
            values = np.array([[word.split(",")[0] for word in row] for row in table[:, 1:]],
                              dtype=float)
        except ValueError:
            raise SimulationError(f"{path} has a garbled data section") from None
        if np.any(numbers != np.arange(points)):
            raise SimulationError(f"{path} has its points out of order")
    return {name.lower(): values[:, index].real for index, name in enumerate(names)}
