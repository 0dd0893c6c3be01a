import fcntl
import hashlib
import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass


class SimError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    temp: float | None
    seed: str


@dataclass(frozen=True)
class Result:
    name: str
    deck: str
    log: str
    text: str


FAILURES = [
    re.compile(r"\berror\b", re.I),
    re.compile(r"timestep too small", re.I),
    re.compile(r"simulation interrupted", re.I),
    re.compile(r"doAnalyses:", re.I),
    re.compile(r"vector \S+ is not available", re.I),
]
# option listings name the error tolerances
BENIGN = re.compile(r"error tolerence|error tolerance|truncation error", re.I)


def _file_from(var):
    path = os.environ.get(var)
    if not path:
        raise SimError(f"{var} is not set")
    if not os.path.isfile(path):
        raise SimError(f"{var} names a missing file: {path}")
    return path


def header():
    return _file_from("SIGNOFF_HEADER")


def netlist():
    return _file_from("SIGNOFF_NETLIST")


def workdir():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise SimError("SIGNOFF_DIR is not set")
    if not os.path.isdir(path):
        raise SimError(f"SIGNOFF_DIR names a missing folder: {path}")
    return path


def _number(var, value):
    try:
        x = float(value)
    except ValueError:
        raise SimError(f"{var} is not a number: {value!r}") from None
    if not math.isfinite(x):
        raise SimError(f"{var} is not a finite number: {value!r}")
    return x


def corner():
    name = os.environ.get("SIGNOFF_CORNER", "").strip()
    if not name:
        raise SimError("SIGNOFF_CORNER is not set")
    vdd = os.environ.get("SIGNOFF_VDD", "").strip()
    if not vdd:
        raise SimError("SIGNOFF_VDD is not set")
    temp = os.environ.get("SIGNOFF_TEMP", "").strip()
    return Corner(
        name=name,
        vdd=_number("SIGNOFF_VDD", vdd),
        temp=_number("SIGNOFF_TEMP", temp) if temp else None,
        seed=os.environ.get("SIGNOFF_SEED", "").strip(),
    )


def failures(text):
    bad = []
    for line in text.splitlines():
        if BENIGN.search(line):
            continue
        if any(p.search(line) for p in FAILURES):
            bad.append(line.strip())
    return bad


def run(deck_text, name, cwd):
    if not name or os.sep in name or name.startswith("."):
        raise SimError(f"bad deck name {name!r}")
    if not os.path.isdir(cwd):
        raise SimError(f"missing folder {cwd}")
    deck = os.path.join(cwd, name + ".sp")
    log = os.path.join(cwd, name + ".log")
    with open(deck, "w") as f:
        f.write(deck_text)
    try:
        with open(log, "w") as out:
            proc = subprocess.run(
                ["ngspice", "-b", name + ".sp"], cwd=cwd,
                stdin=subprocess.DEVNULL, stdout=out, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise SimError("ngspice is not on PATH") from None
    with open(log, errors="replace") as f:
        text = f.read()
    bad = failures(text)
    if proc.returncode != 0:
        raise SimError(f"{name}: ngspice exited {proc.returncode} (log {log})"
                       + "".join(f"\n  {b}" for b in bad[:10]))
    if bad:
        raise SimError(f"{name}: ngspice reported failures (log {log})"
                       + "".join(f"\n  {b}" for b in bad[:10]))
    return Result(name=name, deck=deck, log=log, text=text)


INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I)


def shared_store():
    """Folder that the benches of one signoff run share, beside their own."""
    return os.path.join(os.path.dirname(os.path.dirname(workdir())), ".points")


def deck_key(deck_text, cwd):
    """Digest of a deck with each included file's text, less its comments, in place of its path."""
    h = hashlib.sha256()
    for line in deck_text.splitlines():
        m = INCLUDE.match(line)
        if m:
            path = os.path.join(cwd, m.group(1).strip('"'))
            try:
                with open(path, "rb") as f:
                    # comment lines name the bench that wrote the file
                    h.update(b"".join(x for x in f.read().splitlines(True)
                                      if not x.lstrip().startswith(b"*")))
            except OSError as e:
                raise SimError(f"deck includes a file that can't be read: {path} ({e})") from None
        else:
            h.update(line.encode())
        h.update(b"\n")
    return h.hexdigest()[:40]


def run_shared(deck_text, name, cwd, outputs, store):
    """run(), once for each deck among all the benches that share store.

    A deck that another bench has run already has its outputs and log copied into cwd, and
    shared.txt there names the folder that ran it. A run that fails leaves nothing behind.
    """
    key = deck_key(deck_text, cwd)
    os.makedirs(store, exist_ok=True)
    entry = os.path.join(store, key)
    files = list(outputs) + [name + ".log"]
    with open(entry + ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if os.path.isdir(entry):
            deck = os.path.join(cwd, name + ".sp")
            with open(deck, "w") as f:
                f.write(deck_text)
            for x in files:
                if not os.path.isfile(os.path.join(entry, x)):
                    raise SimError(f"shared run {entry} lacks {x}")
                shutil.copyfile(os.path.join(entry, x), os.path.join(cwd, x))
            shutil.copyfile(os.path.join(entry, "shared.txt"), os.path.join(cwd, "shared.txt"))
            log = os.path.join(cwd, name + ".log")
            with open(log, errors="replace") as f:
                text = f.read()
            return Result(name=name, deck=deck, log=log, text=text)
        r = run(deck_text, name, cwd)
        part = entry + ".part"
        shutil.rmtree(part, ignore_errors=True)
        os.makedirs(part)
        for x in files:
            if not os.path.isfile(os.path.join(cwd, x)):
                raise SimError(f"{name}: the run wrote no {x} in {cwd}")
            shutil.copyfile(os.path.join(cwd, x), os.path.join(part, x))
        with open(os.path.join(part, "shared.txt"), "w") as f:
            f.write(f"simulated in {os.path.abspath(cwd)}\n")
        os.rename(part, entry)
        return r


def default_workers():
    raw = os.environ.get("WESCGM_JOBS", "1")
    try:
        n = int(raw)
    except ValueError:
        raise SimError(f"WESCGM_JOBS is not a whole number: {raw!r}") from None
    return max(n, 1)


def run_many(jobs, workers=None, outputs=None, store=None):
    """Each job is (deck text, name, folder). With outputs and store, each deck runs once among
    all the callers that share store, and those files and the log are what a later caller gets."""
    jobs = list(jobs)
    if workers is None:
        workers = default_workers()
    workers = max(int(workers), 1)
    decks = [os.path.join(os.path.abspath(job[2]), job[1]) for job in jobs]
    if len(set(decks)) != len(decks):
        raise SimError("two jobs share a deck name in one folder")

    def one(job):
        try:
            if store is not None:
                return run_shared(*job, outputs, store), None
            return run(*job), None
        except SimError as e:
            return None, e

    with ThreadPoolExecutor(max_workers=workers) as pool:
        done = list(pool.map(one, jobs))
    failed = [str(e) for _, e in done if e is not None]
    if failed:
        raise SimError(f"{len(failed)} of {len(jobs)} simulations failed:\n"
                       + "\n".join(failed))
    return [r for r, _ in done]
