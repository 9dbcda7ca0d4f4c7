# ============================================================================
# ngspice.py    batch runs of block and top-level decks
# ============================================================================
import os
import re
import subprocess
import threading

from .raw import RawError, read_raw

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# ngspice keeps going after some of these, so the log is searched as well as
# the exit code.
FAILURES = re.compile(
    r"^\s*(error|fatal)|simulation\(s\) aborted|singular matrix|timestep too small"
    r"|gmin stepping failed|source stepping failed|no such vector|can't find",
    re.IGNORECASE | re.MULTILINE,
)


class SimulationError(Exception):
    pass


class Corner:
    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        try:
            self.name = environment["SIGNOFF_CORNER"]
            self.header = environment["SIGNOFF_HEADER"]
            self.netlist = environment["SIGNOFF_NETLIST"]
            self.folder = environment["SIGNOFF_DIR"]
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temp = float(environment["SIGNOFF_TEMP"])
            self.vref = float(environment["SIGNOFF_VREF"])
            self.ibias = float(environment["SIGNOFF_IBIAS"])
        except KeyError as error:
            raise SimulationError(f"environment lacks {error.args[0]}")
        except ValueError as error:
            raise SimulationError(f"unreadable corner value: {error}")
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise SimulationError(f"missing {path}")
        self.root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
        if not os.path.isfile(os.path.join(self.root, "spice", "tinyshunt.spice")):
            raise SimulationError(f"no spice/tinyshunt.spice under {self.root}")


# ----------------------------------------------------------------------------
# decks from benches/blocks at the corner
# ----------------------------------------------------------------------------
def substitute_params(text, values, where):
    """Rewrites each default .param line of a deck with the value given."""
    for name, value in values.items():
        pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=.*$", re.IGNORECASE | re.MULTILINE)
        found = pattern.findall(text)
        if len(found) != 1:
            raise SimulationError(f"{where}: {len(found)} lines '.param {name} = ...', exactly one expected")
        text = pattern.sub(f".param {name} = {value:.9g}", text)
    return text


def mismatch_header(text, seed):
    """Header text with mismatch on and the seed given."""
    swaps = [(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", ".param MC_MM_SWITCH=1"),
             (r"^\.option\s+seed\s*=\s*\d+\s*$", f".option seed={int(seed)}")]
    for pattern, line in swaps:
        pattern = re.compile(pattern, re.IGNORECASE | re.MULTILINE)
        found = pattern.findall(text)
        if len(found) != 1:
            raise SimulationError(f"header holds {len(found)} lines matching {pattern.pattern}, exactly one expected")
        text = pattern.sub(line, text)
    return text


def resolve_includes(text, root, where):
    """Makes a deck's own includes absolute: $VARIABLES expanded, relative paths from the project root."""
    def resolve(match):
        path = os.path.expandvars(match.group(2).strip().strip('"'))
        if "$" in path:
            raise SimulationError(f"{where}: unset variable in '{match.group(0).strip()}'")
        if not os.path.isabs(path):
            path = os.path.join(root, path)
        if not os.path.isfile(path):
            raise SimulationError(f"{where}: no file {path} to include")
        return f'{match.group(1)} "{path}"'

    return re.sub(r"^(\.include)\s+(.+)$", resolve, text, flags=re.IGNORECASE | re.MULTILINE)


def block_deck(corner, path, values=None, header=None, netlist_lines=""):
    """A deck of benches/blocks at the corner: its title, the corner's header and cells, then its body.

    netlist_lines, such as .nodeset lines, go in ahead of the control section.
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error}")
    if not lines or not lines[0].startswith("*"):
        raise SimulationError(f"{path} has no title line")
    body = substitute_params("\n".join(lines[1:]), values or {}, path)
    body = resolve_includes(body, corner.root, path)
    if netlist_lines:
        control = re.search(r"^\.control\s*$", body, re.IGNORECASE | re.MULTILINE)
        if not control:
            raise SimulationError(f"{path} has no control section")
        body = body[:control.start()] + netlist_lines.rstrip() + "\n" + body[control.start():]
    header = corner.header if header is None else header
    return f'{lines[0]}\n.include "{header}"\n.include "{corner.netlist}"\n{body}\n'


# ----------------------------------------------------------------------------
# one batch run
# ----------------------------------------------------------------------------
def run_deck(corner, name, text, raws, timeout=600, subfolder=""):
    """Runs one deck in the blocks folder and returns its plots and the CPU seconds ngspice took."""
    folder = os.path.join(corner.folder, "blocks", subfolder)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    for raw in raws:
        path = os.path.join(folder, raw)
        if os.path.exists(path):
            os.remove(path)

    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)

    # os.wait4 gives this child's own CPU time, which stays right when two
    # runs share the process.
    log = os.path.join(folder, f"{name}.log")
    expired = threading.Event()
    with open(log, "w") as handle:
        try:
            process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                       stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise SimulationError("ngspice is not installed")
        timer = threading.Timer(timeout, lambda: (expired.set(), process.kill()))
        timer.start()
        try:
            _, status, usage = os.wait4(process.pid, 0)
        finally:
            timer.cancel()
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    if expired.is_set():
        raise SimulationError(f"{name}: ngspice timed out after {timeout} s")
    with open(log) as handle:
        output = handle.read()
    if process.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit code {process.returncode}, see {log}")
    match = FAILURES.search(output)
    if match:
        raise SimulationError(f"{name}: ngspice reported '{match.group(0).strip()}', see {log}")

    plots = {}
    for raw in raws:
        try:
            plots[raw] = read_raw(os.path.join(folder, raw))
        except RawError as error:
            raise SimulationError(f"{name}: {error}")
    return plots, cpu
