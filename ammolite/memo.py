"""Batch ngspice runs remembered for the length of one signoff run, so that benches that simulate the same deck
share one simulation of it.

Where AMMOLITE_SIM_MEMO names a folder (the Makefile's signoff target empties one for each run), a deck's
printed output and the files it writes in its run folder are kept there under a key made of everything the
simulation reads:

- the deck's text, with the paths of its run folder and of the project's root taken out;
- for each .include of a file outside the kit, that file's text, except that a file defining subcircuits (the
  bench's cells netlist) stands in the key by the subcircuits the deck reaches in it, and by its lines outside
  them; the kit's files stand by their paths, which do not change within a run;
- the .spiceinit of the run folder and of SPICE_USERINIT_DIR, with the project's root taken out.

So the model, agree and logic benches, which fit the same corner from the same decks, simulate each deck once,
and a planted fault's run simulates again only the decks that reach the cell it changes. Only runs that end
without error are kept. Two processes that need one deck at once take turns on a lock, and the second reads
what the first kept. Without the variable every deck runs.
"""

import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess
import tempfile
import threading
from pathlib import Path

VARIABLE = "AMMOLITE_SIM_MEMO"
ROOT = Path(__file__).resolve().parent.parent
# changed whenever an entry's layout or the key's recipe changes
LAYOUT = "2"
INCLUDE = re.compile(r"^\s*\.(?:include|inc)\s+(\S+)\s*$", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)

# deck names whose runs were read back in this process, for the benches' reports
remembered = []
_list_lock = threading.Lock()
_thread = threading.local()


class Completed:
    """What subprocess.run gives, with the child CPU seconds of the run (zero where it was read back)."""

    def __init__(self, returncode, stdout, stderr, seconds, hit):
        self.returncode, self.stdout, self.stderr, self.seconds, self.hit = returncode, stdout, stderr, seconds, hit


def logical_lines(text):
    """Lines with SPICE continuations (+) joined and comments (*) dropped."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.rstrip())
    return lines


def instance_of(line):
    """The subcircuit that an X line instantiates, in lower case, or None for any other line."""
    stripped = line.strip()
    if not stripped or stripped[0] not in "xX":
        return None
    tokens = re.sub(r"\s*=\s*", "=", stripped).split()
    names = [token for token in tokens[1:] if "=" not in token and token.lower() != "params:"]
    return names[-1].lower() if names else None


class Netlist:
    """A file of subcircuits: each subcircuit's lines by lower-case name, and the lines outside them."""

    def __init__(self, text):
        self.blocks, self.outside = {}, []
        current = None
        for line in logical_lines(text):
            opened = SUBCKT.match(line)
            if opened:
                current = opened.group(1).lower()
                self.blocks[current] = [line]
            elif current is not None:
                self.blocks[current].append(line)
                if ENDS.match(line):
                    current = None
            else:
                self.outside.append(line)

    def reached(self, roots):
        """Names of the subcircuits that `roots` instantiate, directly or through others, in sorted order."""
        seen, stack = set(), [name for name in roots if name in self.blocks]
        while stack:
            name = stack.pop()
            if name in seen:
                continue
            seen.add(name)
            stack += [child for child in map(instance_of, self.blocks[name][1:]) if child in self.blocks]
        return sorted(seen)


def kit_file(path):
    root = os.environ.get("PDK_ROOT")
    return bool(root) and str(path).startswith(str(Path(root).resolve()) + os.sep)


def key(deck_text, cwd):
    """The key of a deck run in `cwd`: a hash of everything that the simulation reads (module docstring)."""
    cwd = Path(cwd).resolve()
    own, netlists, parts = [], [], [f"layout {LAYOUT}"]

    def expand(text, origin, depth=0):
        if depth > 8:
            raise RuntimeError(f"includes nest more than 8 deep below {origin}")
        for line in logical_lines(text):
            match = INCLUDE.match(line)
            if not match:
                own.append(line.replace(str(cwd), "<run>").replace(str(ROOT), "<project>"))
                continue
            path = (origin / match.group(1).strip("'\"")).resolve()
            if kit_file(path):
                own.append(f".include <kit>/{path.relative_to(Path(os.environ['PDK_ROOT']).resolve())}")
                continue
            body = path.read_text()
            if re.search(r"(?im)^\s*\.subckt\b", body):
                netlists.append(Netlist(body))
                own.append(".include <netlist>")
            else:
                own.append(".include <file>")
                expand(body, path.parent, depth + 1)

    expand(deck_text, cwd)
    parts += own
    roots = {name for name in map(instance_of, own) if name}
    for index, netlist in enumerate(netlists):
        parts.append(f"* netlist {index}")
        parts += netlist.outside
        for name in netlist.reached(roots):
            parts += netlist.blocks[name]
    for folder in (cwd, os.environ.get("SPICE_USERINIT_DIR")):
        init = Path(folder) / ".spiceinit" if folder else None
        # signoff's .spiceinit names the project's root in its sourcepath, which a planted fault's copy moves
        text = init.read_text().replace(str(ROOT), "<project>") if init and init.is_file() else ""
        parts.append(f"* spiceinit {text}")
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()


def outputs_of(text):
    """The files that a deck's control block writes (wrdata and write), by name."""
    return sorted({match.group(1) for match in re.finditer(r"(?im)^\s*(?:wrdata|write)\s+(\S+)", text)})


def add_seconds(seconds):
    _thread.seconds = getattr(_thread, "seconds", 0.0) + seconds


def thread_seconds():
    """CPU seconds of the ngspice runs that this thread has made so far; runs read back count nothing."""
    return getattr(_thread, "seconds", 0.0)


def simulate(deck, cwd):
    """ngspice -b on `deck` (a path, or a name in `cwd`) in `cwd`, or the outputs that a run of the same deck
    left in the memo. The outputs are the files that its control block writes; a run that ends without error
    but leaves one of them unwritten is not kept."""
    cwd = Path(cwd)
    store = os.environ.get(VARIABLE)
    if not store:
        return execute(deck, cwd)
    store = Path(store)
    store.mkdir(parents=True, exist_ok=True)
    text = Path(cwd, deck).read_text()
    digest = key(text, cwd)
    entry = store / digest
    with open(store / f"{digest}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (entry / "run.json").is_file():
            record = json.loads((entry / "run.json").read_text())
            for name in record["files"]:
                shutil.copyfile(entry / "files" / name, cwd / name)
            with _list_lock:
                remembered.append(Path(deck).stem)
            return Completed(0, record["stdout"], record["stderr"], 0.0, True)
        completed = execute(deck, cwd)
        written = outputs_of(text)
        if completed.returncode == 0 and all((cwd / name).is_file() for name in written):
            partial = store / f"{digest}.partial"
            shutil.rmtree(partial, ignore_errors=True)
            (partial / "files").mkdir(parents=True)
            for name in written:
                shutil.copyfile(cwd / name, partial / "files" / name)
            (partial / "run.json").write_text(json.dumps(dict(deck=Path(deck).name, stdout=completed.stdout,
                                                              stderr=completed.stderr, files=written,
                                                              seconds=completed.seconds)))
            os.rename(partial, entry)
        return completed


def execute(deck, cwd):
    """One ngspice run, its CPU seconds read from its own exit (os.wait4), so that runs of other threads of the
    process do not count in it."""
    with tempfile.TemporaryFile("w+") as out, tempfile.TemporaryFile("w+") as err:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=cwd, stdout=out, stderr=err, text=True)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        seconds = usage.ru_utime + usage.ru_stime
        add_seconds(seconds)
        return Completed(process.returncode, out.read(), err.read(), seconds, False)
