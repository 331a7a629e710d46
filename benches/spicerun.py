"""Run ngspice decks for the command benches and read their results."""
import os
import re
import resource
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

OSDI = "/opt/pdk/asap7/models/osdi/bsimcmg.osdi"
SPICEINIT = f"""set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi {OSDI}
"""


class SimulationError(RuntimeError):
    pass


_cpu_lock = threading.Lock()
_cpu_by_folder = {}


def cpu_seconds(folder):
    """User CPU of the decks run so far in folder, counted for each run."""
    with _cpu_lock:
        return _cpu_by_folder.get(Path(folder).resolve(), 0.0)


def corner_files():
    """Header and netlist that signoff hands a command bench."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set; run through signoff") from None
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} is missing")
    return header, netlist


def require_cells(netlist, cells):
    """Raise unless every cell is a subcircuit of the netlist signoff wrote."""
    text = Path(netlist).read_text()
    absent = [cell for cell in cells if f".subckt {cell} " not in text]
    if absent:
        raise SimulationError(f"netlist lacks {', '.join(absent)}; list them in the bench's cell")


def side_by_side(jobs, *arguments, workers=2):
    """Results of jobs(*arguments) in order, run in threads that each start one ngspice."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(job, *arguments) for job in jobs]
        return [future.result() for future in futures]


def print_figures(figures):
    """'name = value' lines, the bench's CPU time last."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {**figures, "cpu_minutes": (usage.ru_utime + usage.ru_stime) / 60}
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def supply_voltage(header):
    """The corner's supply, from the .param line of signoff's header."""
    for line in Path(header).read_text().splitlines():
        words = line.replace("=", " ").split()
        if len(words) >= 3 and words[0].lower() == ".param" and words[1].lower() == "vdd":
            return float(words[2])
    raise SimulationError(f"no supply voltage in {header}")


def temperature(header):
    """The corner's temperature, from the .temp line of signoff's header."""
    for line in Path(header).read_text().splitlines():
        words = line.replace("=", " ").split()
        if len(words) >= 2 and words[0].lower() == ".temp":
            return float(words[1])
    raise SimulationError(f"no temperature in {header}")


def run_folder(name):
    """A fresh folder under the bench's own run folder."""
    base = Path(os.environ.get("SIGNOFF_DIR", "build/runs"))
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    return folder


def run(deck_text, folder, name="deck"):
    """Run one deck in batch mode and return its log.

    An ASAP7 run can abort and still exit 0, so the log must show the
    end of the control section, which every deck marks with 'deck done'.
    """
    folder = Path(folder)
    if not (folder / ".spiceinit").exists():
        (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder,
                                   stdout=out, stderr=subprocess.STDOUT)
        # wait4 gives this run's own CPU, which the children's total cannot
        # when converters run side by side
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    with _cpu_lock:
        key = folder.resolve()
        _cpu_by_folder[key] = _cpu_by_folder.get(key, 0.0) + usage.ru_utime
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise SimulationError(f"{deck} exited {process.returncode}, see {log}")
    if "deck done" not in text:
        raise SimulationError(f"{deck} did not reach its end, see {log}")
    for pattern in (r"^Error", r"timestep too small", r"doAnalyses: .*failed",
                    r"simulation\(s\) aborted", r"no such vector", r"measure .* failed"):
        if re.search(pattern, text, re.MULTILINE | re.IGNORECASE):
            raise SimulationError(f"{deck}: '{pattern}' in {log}")
    return text


def measures(log_text):
    """Values printed as 'name = number' by .meas or print."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", log_text, re.MULTILINE):
        try:
            found[match.group(1).lower()] = float(match.group(2))
        except ValueError:
            continue
    return found


def read_wrdata(path, names):
    """Columns written by 'wrdata' (time and value pairs) as a dict of arrays."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names):
        raise SimulationError(f"{path} has {data.shape[1]} columns, expected {2 * len(names)}")
    # ngspice can write one time point twice at a source breakpoint; keep the later
    repeated = np.concatenate((data[1:, 0] == data[:-1, 0], [False]))
    data = data[~repeated]
    columns = {"time": data[:, 0]}
    for index, name in enumerate(names):
        columns[name] = data[:, 2 * index + 1]
    return columns
