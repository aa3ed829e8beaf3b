"""Run one ngspice deck on the corner that signoff hands over, and read back its figures.

Every bench and the model call ngspice through here, so that a failed run is never read as a
figure: an ngspice error, a failed .meas, a missing vector file or a run that ends early all
raise SimulationFailed, and the bench exits non-zero.

The corner comes from signoff: $SIGNOFF_HEADER (models, temperature, seed, .param vdd) and
$SIGNOFF_NETLIST (the leaf cells of the bench). The joining netlist cells/citrell.spice is
included by the decks that need it. Each deck runs with one thread.
"""
import concurrent.futures
import os
import pathlib
import re
import subprocess
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationFailed(RuntimeError):
    """An ngspice run that gives no trustworthy figures."""


def corner():
    """The corner signoff asked for: name, process, vdd and temperature, from its environment."""
    needed = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SimulationFailed(f"not started by signoff: {', '.join(missing)} unset (run 'signoff sim signoff/citrell.toml BENCH --corner tt')")
    return {
        "name": os.environ["SIGNOFF_CORNER"],
        "process": os.environ.get("SIGNOFF_PROCESS", ""),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "header": pathlib.Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
    }


def kit_cells(names, folder):
    """Write the kit's standard cells NAMES (full names) to FOLDER/kitcells.spice, a run-time copy."""
    text = KIT_CELLS.read_text()
    parts = []
    for name in names:
        found = re.search(rf"(?ms)^\.subckt {re.escape(name)} .*?^\.ends", text)
        if not found:
            raise SimulationFailed(f"kit cell {name} not found in {KIT_CELLS}")
        parts.append(found[0])
    path = pathlib.Path(folder) / "kitcells.spice"
    path.write_text("* run-time copy of kit cells, written by model/ngspice.py\n" + "\n".join(parts) + "\n")
    return path


SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"
STAT = pathlib.Path("/proc/stat")


def allowed_cpus():
    """The cores this process may run on (its affinity; CI may hand a bench fewer than the machine has)."""
    return sorted(os.sched_getaffinity(0))


def cpu_times(stat=STAT, cpus=None):
    """(idle, total) jiffies summed over the 'cpuN' lines of /proc/stat for N in CPUS (the
    allowed cores by default); idle counts iowait too."""
    cpus = allowed_cpus() if cpus is None else list(cpus)
    try:
        lines = {}
        for line in pathlib.Path(stat).read_text().splitlines():
            words = line.split()
            if words and re.fullmatch(r"cpu\d+", words[0]):
                lines[int(words[0][3:])] = words
        idle = total = 0
        for n in cpus:
            words = lines[n]
            if len(words) < 9:
                raise ValueError(words[:2])
            ticks = [int(x) for x in words[1:9]]
            idle += ticks[3] + ticks[4]
            total += sum(ticks)
    except (OSError, ValueError, IndexError, KeyError) as error:
        raise SimulationFailed(f"cannot read the CPU times of cores {cpus} from {stat}: {error}") from error
    return idle, total


def idle_cores(sample_s=1.0, read=cpu_times, cores=None):
    """How many of the allowed cores sat idle over SAMPLE_S seconds (rounded down)."""
    cores = cores or len(allowed_cpus()) or 1
    idle0, total0 = read()
    time.sleep(sample_s)
    idle1, total1 = read()
    if total1 <= total0:
        return 0
    return int(cores * (idle1 - idle0) / (total1 - total0))


def side_by_side(job, items, idle=None):
    """JOB(item) for each of ITEMS, results in their order; any failure raises once all have
    ended. The runs go side by side only on cores that sat idle just before (a loaded machine runs
    them one after the other), so they never oversubscribe the cores that CI's CPU budget counts."""
    items = list(items)
    if not items:
        return []
    free = idle_cores() if idle is None else idle
    jobs = max(1, min(len(items), free))
    if jobs == 1:
        return [job(item) for item in items]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(job, item) for item in items]
        concurrent.futures.wait(futures)
    return [future.result() for future in futures]


def run(deck, folder, name, expect=()):
    """Run DECK (text) in FOLDER as NAME.sp; return (log text, {measure: value}).

    EXPECT names measures that must be present in the result. Any ngspice error or failed
    measure raises SimulationFailed. A run is never stopped by wall clock: signoff's own limit
    on the bench is the only one.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    init = folder / ".spiceinit"
    if not init.exists() or init.read_text() != SPICEINIT:
        part = folder / f".spiceinit.{name}"
        part.write_text(SPICEINIT)
        part.replace(init)  # whole or not at all: runs side by side read it
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    check(log, path)
    if done.returncode != 0:
        raise SimulationFailed(f"ngspice exited {done.returncode} on {path}; see {folder / (name + '.log')}")
    values = measures(log)
    lost = [key for key in expect if key not in values]
    if lost:
        raise SimulationFailed(f"{path}: no value for {', '.join(lost)}")
    return log, values


class Session:
    """One ngspice run driven command by command through a pipe (ngspice -p), for a bench whose
    next step depends on what the run has measured so far: a search inside one transient (stop,
    alter, resume) whose decisions Python takes. Each answer is checked as a batch run's log is
    (an error, a failed measure or an aborted run raises SimulationFailed), and so is a run that
    ends before it answers. The whole exchange goes to NAME.log in FOLDER.

        with Session(deck, folder, "trim") as run:
            values = run.send(["stop when time = 12n", "tran 2p 100n"], expect=["q0"])
    """

    def __init__(self, deck, folder, name):
        folder = pathlib.Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        self.path = folder / f"{name}.sp"
        self.path.write_text(deck)
        self.log_path = folder / f"{name}.log"
        init = folder / ".spiceinit"
        if not init.exists() or init.read_text() != SPICEINIT:
            part = folder / f".spiceinit.{name}"
            part.write_text(SPICEINIT)
            part.replace(init)
        self.answers = []
        self.steps = 0
        self.process = subprocess.Popen(["ngspice", "-p", self.path.name], cwd=folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.send(["set noaskquit"])

    def send(self, lines, expect=()):
        """Send LINES (control commands), wait for their answer; return {measure: value} printed
        in it. EXPECT names values that the answer must hold."""
        self.steps += 1
        marker = f"pipe step {self.steps} answered"
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in [*lines, f"echo {marker}"]))
            self.process.stdin.flush()
        except (BrokenPipeError, OSError) as error:
            self._save()
            raise SimulationFailed(f"{self.path}: ngspice no longer reads its commands ({error}); see {self.log_path}") from error
        answer = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.answers.append("".join(answer))
                self._save()
                raise SimulationFailed(f"{self.path}: ngspice ended before answering step {self.steps}; see {self.log_path}")
            if line.strip() == marker:
                break
            answer.append(line)
        text = "".join(answer)
        self.answers.append(text)
        self._save()
        check(text, self.path)
        values = measures(text)
        lost = [key for key in expect if key.lower() not in values]
        if lost:
            raise SimulationFailed(f"{self.path}: no value for {', '.join(lost)} at step {self.steps}")
        return values

    def _save(self):
        self.log_path.write_text("".join(self.answers))

    def close(self):
        """Quit and wait for ngspice; a non-zero exit fails."""
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
            except (BrokenPipeError, OSError):
                pass
        rest = self.process.communicate()[0]
        self.answers.append(rest or "")
        self._save()
        if self.process.returncode != 0:
            raise SimulationFailed(f"ngspice exited {self.process.returncode} on {self.path}; see {self.log_path}")

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if kind is None:
            self.close()
        else:
            self.process.kill()
            self.process.communicate()
            self._save()
        return False


ERRORS = re.compile(r"(?im)^(?:.*\berror\b.*|.*\bfailed\b.*|.*\baborted\b.*|.*timestep too small.*|.*singular matrix.*|.*no such vector.*|.*non-existent node.*)$")
HARMLESS = re.compile(r"(?i)(warning: (?!.*non-existent node).*|.*no compatibility mode selected.*)")


def check(log, path="deck"):
    """Raise SimulationFailed where LOG shows an error, a failed measure or an aborted run."""
    bad = [line.strip() for line in ERRORS.findall(log) if not HARMLESS.fullmatch(line.strip())]
    if bad:
        raise SimulationFailed(f"{path}: {bad[0]}")


def measures(log):
    """Every 'name = number' a measure or echo printed, the last value of each name."""
    values = {}
    for key, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})(?=\s|$)", log):
        values[key.lower()] = float(value)
    return values


def read_table(path, columns):
    """Read a wrdata file (pairs of time, value columns) into {name: (t, y)} numpy arrays."""
    import numpy as np

    path = pathlib.Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SimulationFailed(f"missing or empty vector file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationFailed(f"garbled vector file {path}: {error}") from error
    if data.shape[1] != 2 * len(columns):
        raise SimulationFailed(f"{path} has {data.shape[1]} columns, expected {2 * len(columns)} for {columns}")
    return {name: (data[:, 2 * k], data[:, 2 * k + 1]) for k, name in enumerate(columns)}
