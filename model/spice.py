"""Shared pieces of the command benches: the corner, ngspice runs, printed figures and control levels."""

import fcntl
import json
import os
import pathlib
import re
import subprocess
import sys
import threading
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
REF_PERIOD = 20e-9
TARGET = 1.0e9
RATIO = 20
OSC_SETTLE = 70e-9
NGSPICE = ("ngspice", "-b")


class SimulationError(Exception):
    pass


class Corner:
    def __init__(self):
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])


def figure(name, value):
    # one write a line, since the loop bench prints from two threads
    sys.stdout.write(f"{name} = {value:.6g}\n")
    sys.stdout.flush()


def ngspice(corner, name, text):
    """Run one deck in the corner's folder and return its log."""
    run_together(corner, {name: text})
    return (corner.folder / f"{name}.log").read_text(errors="replace")


def printed(output, name):
    """The value that a deck printed as 'name = value'; a missing or garbled one fails."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", output)
    if not found:
        raise SimulationError(f"the deck printed no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise SimulationError(f"the deck printed {name} = {found[-1]}, which is not a number") from None


def code_nodes(code):
    return " ".join("vdd" if code >> bit & 1 else "0" for bit in range(7, -1, -1))


def ratio_nodes(ratio):
    program, swallow = ratio >> 1, ratio & 1
    return " ".join("vdd" if program >> bit & 1 else "0" for bit in range(3, -1, -1)) + (" vdd" if swallow else " 0")


def icp_nodes(ratio):
    return " ".join("vdd" if ratio >> bit & 1 else "0" for bit in range(4, -1, -1))


def cth_nodes(ratio):
    return " ".join("vdd" if unit < ratio - 10 else "0" for unit in range(9, -1, -1))


def oscillator_deck(corner, code, vc):
    """The ring with vtoi and its bias, the output buffer and the prescaler's load, at a fixed control voltage."""
    return f"""* oscillator at code {code}, vc {vc:.4f} V
.include {corner.header}
.include {corner.netlist}
.options method=trap
vdd vdd 0 {corner.vdd}
ven en_source 0 pwl(0 0 0.5n 0 0.58n {corner.vdd})
ren en_source en 1k
vctl vcs 0 {vc}
rctl vcs vc 1k
xbias en ibn ibp vdd 0 bias
* stand-in for the lock window's diode on ibn
xlw ibn ibn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvtoi vc en ibp vbp vbn vdd 0 vtoi
xring vbp vbn {code_nodes(code)} ring_out ring_outb vdd 0 ring
xbuf ring_out clk_out tap vdd 0 clkbuf
xdummyp dummy_out ring_outb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummyn dummy_out ring_outb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpresc tap 0 presc_out vdd 0 presc
cload clk_out 0 100f
* The ring can sit at its symmetric operating point in simulation, so one stage node starts low. The bias and the
* ring take tens of ns to start after en rises, so the period is measured from {OSC_SETTLE * 1e9:g} ns on.
.ic v(ring_out)=0
.control
set num_threads=1
tran 5p {OSC_SETTLE + 40e-9:g} 0 5p
meas tran first when v(clk_out)={corner.vdd / 2} rise=1 td={OSC_SETTLE:g}
meas tran last when v(clk_out)={corner.vdd / 2} rise=11 td={OSC_SETTLE:g}
let freq = 10 / (last - first)
print freq
.endc
.end
"""


def frequency(corner, code, vc):
    output = ngspice(corner, f"osc_{code}_{vc:.3f}", oscillator_deck(corner, code, vc))
    return printed(output, "freq")


def frequencies(corner, points):
    """Frequencies at several (code, vc) points, simulated side by side."""
    names = {point: f"osc_{point[0]}_{point[1]:.3f}" for point in points}
    run_together(corner, {name: oscillator_deck(corner, *point) for point, name in names.items()})
    return {point: printed((corner.folder / f"{name}.log").read_text(errors="replace"), "freq")
            for point, name in names.items()}


def pulse_wave(vdd, edges, stop, width=10e-9, edge=50e-12):
    """Piecewise-linear points of a clock with real edges, rising at each given time."""
    points = [(0.0, 0.0)]
    for time in edges:
        points += [(time, 0.0), (time + edge, vdd), (time + width, vdd), (time + width + edge, 0.0)]
    points.append((stop, 0.0))
    return points


# processes that each keep a core busy, counted across the machine
SIMULATORS = frozenset({"ngspice", "vvp", "openroad", "yosys", "magic", "klayout"})


def running_simulations(proc="/proc"):
    """How many simulator processes run on the machine, from each process's command name."""
    count = 0
    for entry in os.scandir(proc):
        if not entry.name.isdigit():
            continue
        try:
            name = pathlib.Path(entry.path, "comm").read_text().strip()
        except OSError:
            continue
        count += name in SIMULATORS
    return count


class Idle:
    """A core that no simulator holds. The count's lock is kept until the process has started, so that two benches
    do not take the same core."""

    def __init__(self, guard):
        self.guard = guard


class Slots:
    """Cores for a command bench's simulations beyond its first.

    signoff gives a command bench one core, which its first running simulation takes. Each further simulation that
    runs at the same time takes one of the lock files in the folder that GORSET_SLOTS names, which every command
    bench of a sign-off shares, or, where cores is given (GORSET_CORES), a core while fewer simulator processes
    than that run on the machine. The machine's load so stays at the cores that CI hands out, and cores that other
    benches have left idle are used. Without GORSET_SLOTS nothing is limited.
    """

    def __init__(self, folder=None, poll=0.5, cores=None, count=running_simulations):
        self.folder = pathlib.Path(folder) if folder else None
        self.poll = poll
        self.cores = cores
        self.count = count
        self.guard = threading.Lock()
        self.own_free = True

    def take(self):
        """A held slot, "own" for the bench's own core, an Idle core, or None when nothing is limited; waits until
        one is free."""
        if self.folder is None:
            return None
        with self.guard:
            if self.own_free:
                self.own_free = False
                return "own"
        files = sorted(self.folder.glob("slot*"))
        if not files:
            raise SimulationError(f"GORSET_SLOTS names {self.folder}, which holds no slot files")
        while True:
            with self.guard:
                if self.own_free:
                    self.own_free = False
                    return "own"
            # the folder is read again, so a slot added later is found
            files = sorted(self.folder.glob("slot*"))
            for path in files:
                handle = open(path, "a")
                try:
                    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    return handle
                except BlockingIOError:
                    handle.close()
            if self.cores and self.count() < self.cores:
                guard = open(self.folder / "count.lock", "a")
                fcntl.flock(guard, fcntl.LOCK_EX)
                if self.count() < self.cores:
                    return Idle(guard)
                guard.close()
            time.sleep(self.poll)

    def started(self, slot):
        """Called once the slot's process runs, where the count now sees it."""
        if isinstance(slot, Idle) and slot.guard is not None:
            fcntl.flock(slot.guard, fcntl.LOCK_UN)
            slot.guard.close()
            slot.guard = None

    def give(self, slot):
        if slot == "own":
            with self.guard:
                self.own_free = True
        elif isinstance(slot, Idle):
            self.started(slot)
        elif slot is not None:
            fcntl.flock(slot, fcntl.LOCK_UN)
            slot.close()


SLOTS = Slots(os.environ.get("GORSET_SLOTS"), cores=int(os.environ.get("GORSET_CORES") or 0) or None)


class Child:
    """One ngspice process and the slot it holds until it exits; a thread waits for it."""

    def __init__(self, name, folder, slots):
        self.name = name
        self.log = folder / f"{name}.log"
        self.slot = slots.take()
        handle = open(self.log, "w")
        try:
            self.process = subprocess.Popen([*NGSPICE, f"{name}.sp"], cwd=folder, stdout=handle,
                                            stderr=subprocess.STDOUT)
        except OSError:
            slots.give(self.slot)
            raise
        finally:
            handle.close()
        slots.started(self.slot)
        self.returncode = None
        self.seconds = 0.0
        self.waiter = threading.Thread(target=self.wait, args=(slots,), daemon=True)
        self.waiter.start()

    def wait(self, slots):
        # wait4 gives the child's own CPU time, which Popen.wait does not
        try:
            _, status, usage = os.wait4(self.process.pid, 0)
            self.returncode = os.waitstatus_to_exitcode(status)
            self.process.returncode = self.returncode
            self.seconds = usage.ru_utime + usage.ru_stime
        finally:
            slots.give(self.slot)


def start_decks(corner, decks, slots=None):
    """Start decks side by side, one ngspice process each, without waiting for them.

    A deck starts only once it has a core (Slots), so this can wait for other benches' simulations.
    """
    slots = slots or SLOTS
    running = []
    for name, text in decks.items():
        (corner.folder / f"{name}.sp").write_text(text)
        running.append(Child(name, corner.folder, slots))
    return running


def trouble_lines(output):
    """Lines of an ngspice log that void its run.

    A singular matrix while ngspice steps gmin or the sources towards the operating point is forgiven when a later
    method reaches it (a stepping or the transient operating point completes); any other is trouble.
    """
    trouble, pending = [], []
    for line in output.splitlines():
        if re.search(r"(?i)error|timestep too small|simulation\(s\) aborted", line):
            trouble.append(line)
        elif re.search(r"(?i)singular matrix", line):
            pending.append(line)
        elif re.search(r"(?i)stepping completed|transient op finished successfully", line):
            pending = []
    return trouble + pending


def finish_decks(corner, running):
    """Wait for every started deck, then fail if any of them failed. Returns the CPU seconds of each."""
    seconds, failures = {}, []
    for child in running:
        child.waiter.join()
        seconds[child.name] = child.seconds
        output = child.log.read_text(errors="replace")
        trouble = trouble_lines(output)
        if child.returncode != 0 or trouble:
            failures.append(f"{child.name}: ngspice returned {child.returncode}; {trouble[:2]}; see {child.log}")
    if failures:
        raise SimulationError("; ".join(failures))
    return seconds


def run_together(corner, decks, slots=None):
    """Run decks side by side, one ngspice process each, and fail if any of them fails."""
    return finish_decks(corner, start_decks(corner, decks, slots))


def scratch_corner(folder, corner, script, config, cells):
    """A corner's header and netlist for runs outside signoff, from a one-line command bench in a scratch
    configuration that runs script with --take-corner folder inside signoff."""
    folder = pathlib.Path(folder)
    if (folder / "corner.json").exists():
        return
    folder.mkdir(parents=True, exist_ok=True)
    bench = f"{pathlib.Path(script).stem}_corner"
    scratch = folder / f"{pathlib.Path(script).stem}.toml"
    scratch.write_text(f'include = "{config}"\n\n[[bench]]\nname = "{bench}"\n'
                       f'command = "python3 {script} --take-corner {folder}"\n'
                       f'cell = {json.dumps(cells)}\n')
    command = ["signoff", "sim", str(scratch), bench, "--corner", corner, "--samples", "0",
               "--out", str(folder / "signoff"), "-j", "1"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder / "signoff.log").write_text(result.stdout + result.stderr)
    if not (folder / "corner.json").exists():
        raise SimulationError(f"signoff gave no {corner} corner (exit {result.returncode}), see "
                              f"{folder / 'signoff.log'}")


def shown_folder(run):
    """The run folder as the document names it: a path inside the project, or a placeholder for one outside."""
    folder = pathlib.Path(run["folder"]).resolve()
    if folder.is_relative_to(ROOT):
        return f"`{folder.relative_to(ROOT)}`"
    return "a run folder outside the project (FOLDER)"


def shown_command(run):
    folder = pathlib.Path(run["folder"]).resolve()
    if folder.is_relative_to(ROOT):
        return run["command"]
    return run["command"].replace(str(run["folder"]), "FOLDER")


def shown_paths(run, text):
    """text with the run folder's own path written as the document names the folder (see shown_folder)."""
    folder = pathlib.Path(run["folder"]).resolve()
    shown = str(folder.relative_to(ROOT)) if folder.is_relative_to(ROOT) else "FOLDER"
    return text.replace(str(folder), shown)
