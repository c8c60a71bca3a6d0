import os
import queue
import re
import subprocess
import threading
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "verta.limits.toml"
CONFIG = ROOT / "signoff" / "verta.toml"
CONFIG6 = ROOT / "signoff" / "verta6.toml"
EXTRACTED = ROOT / "build" / "extracted"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
TEMP_RANGE = (-45.0, 85.0)
PROCESS_NAMES = {"ss": "slow", "ff": "fast"}

LEAF_CELLS = [
    "att_bt05", "att_bt1", "att_bt2", "att_bt4", "att_pi8", "att_drv", "ind_q15", "replica",
    "gen_npn", "gen_pair", "gen_mirror", "gen_startup", "gen_lvlshift", "gen_follower",
]
LEAF_CELLS6 = LEAF_CELLS + ["att_pi16"]


class KitError(Exception):
    pass


def corners(every=False):
    """The specification's corners, and with every the whole circuit's own beside them."""
    entries = tomllib.loads(LIMITS.read_text())["corner"]
    if every:
        entries += tomllib.loads(CONFIG.read_text()).get("corner", [])
    return {entry["name"]: entry for entry in entries}


def corner(name):
    known = corners(every=True)
    name = PROCESS_NAMES.get(name, name)
    if name not in known:
        aliases = ", ".join(f"{process} for {corner}" for process, corner in PROCESS_NAMES.items())
        raise KitError(f"unknown corner {name!r}; use one of {', '.join(known)} ({aliases})")
    return known[name]


def check_temp(temp):
    if not TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]:
        raise KitError(f"temperature {temp:g} C is outside the range; use -45 to 85")
    return temp


def model_lines(entry, mismatch=False):
    end = "_mismatch" if mismatch else ""
    process = entry["process"]
    sections = {
        "MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}",
        "RES": f"res_{entry.get('res', 'typ')}{end}", "CAP": f"cap_{entry.get('cap', 'typ')}{end}",
        "HBT": f"hbt_{entry.get('hbt', 'typ')}{end}", "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}",
    }
    folder = MODELS / "models"
    lines = [f".lib {folder}/corner{file}.lib {section}" for file, section in sections.items()]
    return lines + [f".include {folder}/sg13g2_bondpad.lib"]


def revision():
    """The commit that a record is made on, and whether the tree had changes beyond the records themselves."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        # the records that other targets rewrite are no change to the circuits
        changed = subprocess.run(["git", "status", "--porcelain", "--", ".", ":!doc", ":!README.md"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    return f"commit {commit}" + (" with uncommitted changes" if changed else "")


def spice_options():
    return tomllib.loads(CONFIG.read_text()).get("spice", {}).get("options", "")


def header(name, temp=None, vdd=None, seed=None):
    """The same lines that signoff writes into $SIGNOFF_HEADER for a corner."""
    entry = corner(name)
    temp = entry["temp"] if temp is None else check_temp(temp)
    lines = model_lines(entry, seed is not None)
    lines += [f".option seed={seed or 1} {spice_options()}", f".temp {temp}", f".param vdd={entry['vdd'] if vdd is None else vdd}"]
    lines += [f".param {key}={value}" for key, value in entry.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def leaf_cells(bits=5):
    return LEAF_CELLS6 if bits == 6 else LEAF_CELLS


def config(bits=5):
    return CONFIG6 if bits == 6 else CONFIG


def drawn(path=CONFIG):
    """The cells that a configuration simulates from their layout, each with the project's own netlist if any."""
    return {entry["name"]: entry.get("extracted") for entry in tomllib.loads(path.read_text()).get("cell", [])
            if entry.get("layout")}


def netlist(cells=LEAF_CELLS, path=CONFIG):
    """Leaf cells as signoff gives them: drawn ones from their extraction, the rest from circuits/."""
    text, layouts = [], drawn(path)
    for cell in cells:
        if cell in layouts:
            source = ROOT / layouts[cell] if layouts[cell] else EXTRACTED / f"{cell}.spice"
            if not source.is_file():
                raise KitError(f"{source} is missing; run make extract")
        else:
            source = ROOT / "circuits" / f"{cell}.sp"
        text.append(source.read_text() + "\n")
    return "".join(text)


def spiceinit(folder):
    osdi = sorted((MODELS / "osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def environment():
    """Environment for ngspice: signoff's start-up file where it set one, else the folder's own."""
    return dict(os.environ, OPENBLAS_NUM_THREADS="1")


ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"Timestep too small|no such command|is not a valid .* line, ignored|Unable to open input file|"
                   r"Message: .*(failed to|cannot open|mismatched)|^Too (few|many) parameters for subcircuit|Undefined parameter",
                   re.M)


def run(deck, folder):
    """Run one deck in a folder. Returns the log; raises KitError when ngspice fails or reports an error.

    ngspice is held by its iteration counts; the time-out of a whole bench is signoff's.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if "SPICE_USERINIT_DIR" not in os.environ:
        spiceinit(folder)
    path = folder / "deck.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, env=environment())
    log = done.stdout + done.stderr
    (folder / "deck.log").write_text(log)
    found = ERROR.search(log)
    if done.returncode != 0 or found:
        raise KitError(f"ngspice failed in {folder}: {found[0].strip() if found else f'exit code {done.returncode}'}")
    return log


class Session:
    """One ngspice process in pipe mode, so that a run can take decisions between analyses."""

    def __init__(self, deck, folder):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        if "SPICE_USERINIT_DIR" not in os.environ:
            spiceinit(self.folder)
        path = self.folder / "deck.sp"
        path.write_text(deck)
        self.log = open(self.folder / "deck.log", "w")
        self.count = 0
        self.cpu_seconds = None
        self.lines = queue.Queue()
        # ngspice buffers a piped stdout, so it is run line-buffered to keep the markers in step
        self.process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-p", path.name], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, env=environment())
        self.reader = threading.Thread(target=self._read, daemon=True)
        self.reader.start()
        self.send("set noaskquit")

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line.rstrip("\n"))
        self.lines.put(None)

    def send(self, *commands):
        """Run commands and return what ngspice printed for them; raises KitError on an error."""
        self.count += 1
        marker = f"@@verta {self.count}"
        try:
            self.process.stdin.write("".join(f"{command}\n" for command in (*commands, f"echo {marker}")))
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            self._fail(f"ngspice ended before {commands[0]!r}")
        output = []
        while True:
            line = self.lines.get()
            if line is None:
                self._fail(f"ngspice ended during {commands[0]!r}")
            self.log.write(line + "\n")
            if line.strip() == marker:
                break
            output.append(line)
        text = "\n".join(output)
        found = ERROR.search(text)
        if found:
            self._fail(f"ngspice: {found[0].strip()} at {commands[0]!r}")
        return text

    def value(self, name, expression):
        """A real scalar computed by ngspice from the current plot."""
        text = self.send(f"let {name} = {expression}", f"print {name}")
        found = re.search(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
        try:
            number = float(found[1])
        except (TypeError, ValueError):
            self._fail(f"ngspice gave no number for {expression}")
        if number != number or abs(number) == float("inf"):
            self._fail(f"ngspice gave {number} for {expression}")
        return number

    def close(self):
        """Quit ngspice; returns its CPU seconds."""
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except (BrokenPipeError, OSError):
            pass
        self._wait()
        self.reader.join()
        rest = []
        while not self.lines.empty():
            line = self.lines.get()
            if line is not None:
                rest.append(line)
                self.log.write(line + "\n")
        self.log.close()
        found = ERROR.search("\n".join(rest))
        if self.process.returncode != 0 or found:
            reason = found[0].strip() if found else f"exit code {self.process.returncode}"
            raise KitError(f"ngspice failed in {self.folder}: {reason}")
        return self.cpu_seconds

    def _wait(self):
        # reaped by wait4 rather than Popen.wait, which drops the child's resource usage
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu_seconds = usage.ru_utime + usage.ru_stime

    def abort(self):
        """End ngspice if it still runs, as after a failed check."""
        if self.process.returncode is None:
            self.process.kill()
            self.process.wait()
        self.log.close()

    def _fail(self, reason):
        if self.process.poll() is None:
            self.process.kill()
        self.process.wait()
        self.log.close()
        raise KitError(reason)
