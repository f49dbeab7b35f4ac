"""Shared pieces of the command benches: the corner, ngspice runs, printed figures and control levels."""

import fcntl
import functools
import hashlib
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile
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


class Slots:
    """Cores for a command bench's simulations beyond its first.

    signoff gives a command bench one core, which its first running simulation takes. Each further simulation that
    runs at the same time takes one of the lock files in the folder that GORSET_SLOTS names, which every command
    bench of a sign-off shares, so the machine's load stays at the cores that CI hands out. Without GORSET_SLOTS
    nothing is limited.
    """

    def __init__(self, folder=None, poll=0.5):
        self.folder = pathlib.Path(folder) if folder else None
        self.poll = poll
        self.guard = threading.Lock()
        self.own_free = True

    def take(self):
        """A held slot, or "own" for the bench's own core, or None when nothing is limited; waits until one is free."""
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
            # the folder is read again, since CI adds a slot once the drawn ring's configuration has ended
            files = sorted(self.folder.glob("slot*"))
            for path in files:
                handle = open(path, "a")
                try:
                    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    return handle
                except BlockingIOError:
                    handle.close()
            time.sleep(self.poll)

    def give(self, slot):
        if slot == "own":
            with self.guard:
                self.own_free = True
        elif slot is not None:
            fcntl.flock(slot, fcntl.LOCK_UN)
            slot.close()


SLOTS = Slots(os.environ.get("GORSET_SLOTS"))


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


# Deck cache

FOLDER_TOKEN = "${SIGNOFF_DIR}"
CACHE_FORMAT = "2"
BUSY = "busy"
INCLUDE = re.compile(r"(?im)^[ \t]*\.(?:include|inc|lib)[ \t]+(\"[^\"]*\"|'[^']*'|\S+)(?:[ \t]+(\S+))?")
WRITERS = {"wrdata", "write", "wrs2p", "hardcopy", "gnuplot", "snsave", "mdump", "mrdump"}
# commands whose reads or writes the cache cannot follow
UNFOLLOWED = {"shell", "cd", "source", "load", "codemodel", "pre_osdi", "osdi"}
# control lines in which > compares rather than redirects
COMPARING = {"let", "if", "elseif", "while", "dowhile", "until", "repeat", "meas", "measure", "alter", "alterparam",
             "set", "compose", "define"}


def tokened(text, folder):
    """The text with the run folder's path written as FOLDER_TOKEN, so benches in other folders share keys."""
    paths = sorted({str(folder), str(pathlib.Path(folder).resolve())}, key=len, reverse=True)
    for path in paths:
        text = text.replace(path, FOLDER_TOKEN)
    return text


@functools.lru_cache(maxsize=None)
def ngspice_version():
    try:
        output = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60).stdout
    except (OSError, subprocess.SubprocessError) as error:
        raise SimulationError(f"ngspice -v failed: {error}") from None
    found = re.search(r"ngspice-\S+.*", output)
    if not found:
        raise SimulationError("ngspice -v printed no version line")
    return f"{shutil.which('ngspice')}\n{output}"


def uncommented(data):
    # An included file has no title line, so a comment line anywhere in it (signoff names the bench in the
    # netlist's first line) cannot change a result.
    return b"\n".join(line for line in data.splitlines() if not line.lstrip().startswith(b"*"))


def logical_lines(text):
    """Lines of a netlist with continuations joined, comments dropped and case folded, as ngspice reads them."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance_model(line):
    """The subcircuit that an instance line (x...) calls: its last word that is not a parameter."""
    words = [word for word in line.split()[1:] if "=" not in word and not word.endswith(":")]
    return words[-1] if line.startswith("x") and words else None


def split_subcircuits(lines):
    """The lines outside any .subckt, and each subcircuit's lines by name; None when definitions nest or are left
    open, which the caller then keys whole."""
    top, blocks, current = [], {}, None
    for line in lines:
        if line.startswith(".subckt"):
            words = line.split()
            if current is not None or len(words) < 2:
                return None
            current = words[1]
            blocks[current] = [line]
        elif line.startswith(".ends"):
            if current is None:
                return None
            blocks[current].append(line)
            current = None
        elif current is not None:
            blocks[current].append(line)
        else:
            top.append(line)
    return None if current is not None else (top, blocks)


def used_subcircuits(roots, blocks):
    """Names of the subcircuits in blocks that the root lines reach, through the instances inside them too."""
    used, pending = set(), [name for name in map(instance_model, roots) if name]
    while pending:
        name = pending.pop()
        if name in used or name not in blocks:
            continue
        used.add(name)
        pending += [model for model in map(instance_model, blocks[name][1:]) if model]
    return used


def included_files(folder, text):
    """(label, content) of every file that a deck in the folder reads through .include and .lib.

    A file in the run folder is labelled by its path from there and keyed by its content, a file in the PDK by its
    path, size and time, and any other file by its path and content. Files outside the PDK are followed into their
    own includes.
    """
    folder = pathlib.Path(folder).resolve()
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()
    found, seen = [], set()

    def walk(text, base):
        for match in INCLUDE.finditer(text):
            word = match.group(1).strip("\"'")
            section = match.group(2) or ""
            candidates = [pathlib.Path(word)] if os.path.isabs(word) else [base / word, folder / word]
            path = next((candidate.resolve() for candidate in candidates if candidate.is_file()), None)
            if path is None:
                found.append((f"missing {word} {section}", b""))
                continue
            if path.is_relative_to(folder):
                label = f"folder {path.relative_to(folder)} {section}"
            else:
                label = f"file {path} {section}"
            if path.is_relative_to(pdk):
                status = path.stat()
                found.append((label, f"{status.st_size} {status.st_mtime_ns}".encode()))
                continue
            if path in seen:
                found.append((label, b"again"))
                continue
            seen.add(path)
            data = path.read_bytes()
            found.append((label, uncommented(data) if path.is_relative_to(folder) else data))
            walk(data.decode(errors="replace"), path.parent)

    walk(text, folder)
    return found


def deck_key(folder, name, text):
    """A hash of all that can change a deck's results: its text, what it includes, ngspice's version and its
    start-up files."""
    digest = hashlib.sha256()

    def add(part):
        data = part if isinstance(part, bytes) else part.encode()
        digest.update(len(data).to_bytes(8, "little"))
        digest.update(data)

    for part in ("gorset deck", CACHE_FORMAT, ngspice_version(), name, tokened(text, folder)):
        add(part)
    # signoff sets options such as ngbehavior in a .spiceinit of its own
    for start in (os.environ.get("SPICE_USERINIT_DIR"), os.environ.get("HOME"), folder):
        path = pathlib.Path(start or folder) / ".spiceinit"
        # the project's own path (a search path for includes) differs in a planted fault's copy
        add(path.read_bytes().replace(str(ROOT).encode(), b"${ROOT}") if path.is_file() else b"none")
    for label, content in relevant_parts(text, included_files(folder, text)):
        add(label)
        add(content)
    return digest.hexdigest()


def relevant_parts(text, files):
    """The included files as keyed: a file of the run folder keeps its lines outside subcircuits and only the
    subcircuits that the deck reaches, so a change in a cell that the deck never calls (a planted fault in the pump,
    for an oscillator deck) leaves its key alone. Files that cannot be split are keyed whole."""
    parsed = {}
    for label, content in files:
        if label.startswith("folder "):
            parsed[label] = split_subcircuits(logical_lines(content.decode(errors="replace")))
    if any(value is None for value in parsed.values()):
        return files
    roots = [line for line in logical_lines(netlist_part(text)) if not line.startswith(".")]
    blocks = {}
    for top, found in parsed.values():
        roots += top
        for name, lines in found.items():
            if name in blocks:
                return files
            blocks[name] = lines
    used = used_subcircuits(roots, blocks)
    kept = []
    for label, content in files:
        if label in parsed:
            top, found = parsed[label]
            lines = top + [line for name in sorted(found) if name in used for line in found[name]]
            content = "\n".join(lines).encode()
        kept.append((label, content))
    return kept


def netlist_part(text):
    """The deck's netlist part, without its control section."""
    return re.sub(r"(?ims)^[ \t]*\.control\b.*?^[ \t]*\.endc\b", "", text)


def written_files(folder, name, text):
    """Paths that the deck's control section writes. Each must lie in the run folder and be named after the deck
    (name.*), or the deck cannot be cached and this fails."""
    folder = pathlib.Path(folder).resolve()
    targets, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        command = words[0].lower()
        if command in (".control", ".endc"):
            inside = command == ".control"
            continue
        if not inside:
            continue
        if command in UNFOLLOWED:
            raise SimulationError(f"{name}: the deck cache cannot follow '{command}' in a deck")
        if command in WRITERS:
            targets.append(words[1] if len(words) > 1 else "")
        redirect = re.search(r">>?\s*(\S+)", line)
        if redirect and command not in COMPARING:
            targets.append(redirect.group(1))
    paths = []
    for target in targets:
        path = pathlib.Path(target.strip("\"'"))
        path = (path if path.is_absolute() else folder / path).resolve()
        if not target or path.parent != folder or not path.name.startswith(f"{name}."):
            raise SimulationError(f"{name} writes '{target}', which the deck cache cannot file: a cached deck may "
                                  f"write only files named {name}.* in its run folder")
        paths.append(path)
    return paths


def deck_outputs(folder, name):
    """The deck's log and every file in the run folder named after it, the deck itself aside."""
    return sorted(path for path in pathlib.Path(folder).iterdir()
                  if path.name.startswith(f"{name}.") and path.name != f"{name}.sp" and path.is_file())


class DeckCache:
    """Results of decks, shared by the command benches of a sign-off and filed under deck_key.

    An entry is a folder of a deck's outputs and a manifest of their hashes, built under a temporary name and
    renamed into place, so a reader finds a whole entry or none. An entry that does not match its manifest is a
    miss. The bench that runs a key holds the key's lock file (flock, which a crashed process gives up) until the
    entry is stored; another bench that wants the key waits on the lock and holds no core meanwhile.
    """

    def __init__(self, folder):
        self.folder = pathlib.Path(folder)
        self.entries = self.folder / "entries"
        self.locks = self.folder / "locks"
        self.entries.mkdir(parents=True, exist_ok=True)
        self.locks.mkdir(parents=True, exist_ok=True)

    @classmethod
    def from_environment(cls):
        folder = os.environ.get("GORSET_CACHE")
        return cls(folder) if folder else None

    def lock(self, key, wait=True):
        """The key's held lock file, or None when another process or thread holds it and wait is False."""
        handle = open(self.locks / f"{key}.lock", "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | (0 if wait else fcntl.LOCK_NB))
        except BlockingIOError:
            handle.close()
            return None
        return handle

    @staticmethod
    def unlock(handle):
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()

    def load(self, key, folder, name):
        """Copy a stored entry's outputs into the run folder. False when the entry is missing or damaged."""
        entry = self.entries / key
        try:
            manifest = json.loads((entry / "manifest.json").read_text())
            files = manifest["files"]
            if manifest["deck"] != name or f"{name}.log" not in files:
                return False
            contents = {}
            for filename, digest in files.items():
                if "/" in filename or not filename.startswith(f"{name}."):
                    return False
                data = (entry / filename).read_bytes()
                if hashlib.sha256(data).hexdigest() != digest:
                    return False
                contents[filename] = data
        except (OSError, ValueError, KeyError, TypeError, AttributeError):
            return False
        folder = pathlib.Path(folder)
        for filename, data in contents.items():
            if filename == f"{name}.log":
                data = data.replace(FOLDER_TOKEN.encode(), str(folder).encode())
            partial = folder / f".{filename}.partial"
            partial.write_bytes(data)
            os.replace(partial, folder / filename)
        return True

    def store(self, key, folder, name):
        """File the outputs of a deck that has just run cleanly. The caller holds the key's lock."""
        partial = pathlib.Path(tempfile.mkdtemp(prefix=".partial-", dir=self.entries))
        try:
            files = {}
            for path in deck_outputs(folder, name):
                data = path.read_bytes()
                if path.name == f"{name}.log":
                    data = tokened(data.decode(errors="surrogateescape"), folder).encode(errors="surrogateescape")
                (partial / path.name).write_bytes(data)
                files[path.name] = hashlib.sha256(data).hexdigest()
            (partial / "manifest.json").write_text(json.dumps({"deck": name, "files": files}, indent=1))
            entry = self.entries / key
            # a damaged entry is moved aside first, since a rename cannot replace a folder that holds files
            if entry.exists():
                stale = pathlib.Path(tempfile.mkdtemp(prefix=".stale-", dir=self.entries))
                os.rename(entry, stale / key)
                shutil.rmtree(stale, ignore_errors=True)
            os.rename(partial, entry)
        except BaseException:
            shutil.rmtree(partial, ignore_errors=True)
            raise


def run_deck(corner, name, text, cache=None, slots=None, wait=True):
    """Run one deck, or take its outputs from the cache. Returns (CPU seconds, reused), or BUSY when another bench
    holds the deck's key and wait is False.

    A deck that fails is never stored, so a bench that waited on it then runs it itself.
    """
    if cache is None:
        return run_together(corner, {name: text}, slots)[name], False
    folder = corner.folder
    written = written_files(folder, name, text)
    key = deck_key(folder, name, text)
    (folder / f"{name}.sp").write_text(text)
    if cache.load(key, folder, name):
        return 0.0, True
    handle = cache.lock(key, wait)
    if handle is None:
        return BUSY
    try:
        if cache.load(key, folder, name):
            return 0.0, True
        for path in deck_outputs(folder, name):
            path.unlink()
        seconds = run_together(corner, {name: text}, slots)[name]
        if all(path.exists() for path in written):
            cache.store(key, folder, name)
        return seconds, False
    finally:
        cache.unlock(handle)
