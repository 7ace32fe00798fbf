"""ngspice decks, runs and their printed results."""

import math
import os
import re
import resource
import shutil
import subprocess
import threading
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "localclockcells.limits.toml"

# the options of signoff's own arcs decks, so that both simulate alike
OPTIONS = ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.2e-09"

# a table that runs longer than this is broken, not slow
TIMEOUT_S = 1800

MARK = re.compile(r"^@(\w+)\s+(.*)$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
ERROR = re.compile(r"^\s*error\b|\berror:|failed!|\bsingular\b|timestep too small|aborted", re.IGNORECASE)


class CharError(Exception):
    pass


def corners():
    """Corners of the locked limits, by name."""
    table = tomllib.loads(LIMITS.read_text())
    return {corner["name"]: corner for corner in table["corner"]}


def corner(name):
    found = corners()
    if name not in found:
        raise CharError(f"no corner {name!r}; the limits list {', '.join(found)}")
    return found[name]


def header(title, setting, netlist):
    """Title, the kit's corner models, temperature, vdd and the cell."""
    models = Path(environment()["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    res = setting.get("res", "typ")
    cap = setting.get("cap", "typ")
    return "\n".join([
        f"* {title} at {setting['process']}, {setting['vdd']} V, {setting['temp']} C",
        f".lib {models}/cornerMOSlv.lib mos_{setting['process']}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".temp {setting['temp']}",
        f".param vdd={setting['vdd']}",
        f'.include "{Path(netlist).resolve()}"',
        OPTIONS,
    ]) + "\n"


def number(text):
    """A printed figure as a float; anything else fails."""
    text = text.strip()
    if not NUMBER.match(text):
        raise CharError(f"not a number: {text!r}")
    value = float(text)
    if not math.isfinite(value):
        raise CharError(f"not a finite number: {text!r}")
    return value


def index(text):
    """A printed point or state index; anything else fails."""
    if not re.fullmatch(r"\d+", text.strip()):
        raise CharError(f"not an index: {text!r}")
    return int(text)


def marks(log):
    """Lines that the decks print as '@KIND words', in order, as (kind, [words]).

    An ngspice error line anywhere fails the whole run, since a later value may rest on it.
    """
    found = []
    for line in log.splitlines():
        if ERROR.search(line):
            raise CharError(f"ngspice: {line.strip()}")
        match = MARK.match(line.strip())
        if match:
            found.append((match.group(1), match.group(2).split()))
    if not found:
        raise CharError("ngspice printed no result")
    return found


def environment():
    if "PDK_ROOT" not in os.environ:
        raise CharError("PDK_ROOT must name the folder that holds ihp-sg13g2")
    return os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}


def run(folder, deck):
    """Runs one deck in its own folder; returns its log and the CPU seconds it took. A failed run raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    env = environment()
    shutil.copy(Path(env["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=env, stdout=log_file,
                                   stderr=subprocess.STDOUT)
        stopped = threading.Event()

        def stop():
            stopped.set()
            process.kill()

        timer = threading.Timer(TIMEOUT_S, stop)
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    if stopped.is_set():
        raise CharError(f"{folder}: ngspice ran past {TIMEOUT_S} s")
    log = (folder / "run.log").read_text()
    if process.returncode != 0:
        raise CharError(f"{folder}: ngspice exit {process.returncode}")
    return log, usage.ru_utime + usage.ru_stime


def cpu_seconds():
    """CPU time of every waited child of this process so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def subckt_ports(netlist, cell):
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CharError(f"{netlist} has no subcircuit {cell}")


def internal_nets(netlist, cell):
    """Nets of the devices that are not ports, as xdut.NET."""
    ports = set(subckt_ports(netlist, cell))
    nets = set()
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0] in "Xx":
            nets.update(words[1:5])
    return sorted(nets - ports)
