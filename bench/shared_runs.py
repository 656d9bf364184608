# ------------------------------------------------------------------------------
# shared_runs.py    corner runs that several benches of one sign-off share
# ------------------------------------------------------------------------------
# One sign-off run starts the dco, model, loop and closing benches at each
# corner, and each of them needs some of the same corner runs: the DAC table,
# the ring curve, the detector's trim sweep, the DCAL search and the held bias.
# Each such run is made once in a sign-off run. The first bench that asks for
# it runs it in its own folder and stores the result; a bench that asks while
# it runs waits on the same file lock, and then reads the result.
#
# The result is stored under the sign-off's output folder, which every sign-off
# run empties first, and its key also holds the sign-off process, so no result
# outlives the run that made it. The key hashes everything that the result
# follows from: the call and its arguments, the corner's kit header, the
# netlist's parameters and every subcircuit that the decks reach, the circuits,
# and the bench sources and decks. A patched copy of the project therefore
# shares nothing with the design's own runs.
#
# The sign-off starts every bench run at once (make signoff), and a bench may
# start several simulator runs of its own. Every simulator process
# therefore takes one of as many core tokens first, so the machine is never
# loaded past its cores; under such a load each run took up to 1.8 times its
# CPU time. The tokens are file locks beside the shared results.
#
# An edge sample holds its token for the whole sample, and nothing waits on
# its result, while the shared runs, the model and the long loop and closing
# runs are what the sign-off's end waits for. A sample's process therefore
# waits in the background: it takes a free token only while no other run is
# waiting for one. A waiting run marks itself with a file named by its process
# and thread, and a mark whose process has ended is not counted.

import contextlib
import fcntl
import hashlib
import os
import pickle
import re
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "bench" / "decks"
SOURCES = ("bench/*.py", "bench/decks/*", "circuits/*.spice", "model/*.py", "rtl/*.sv")
SUBCKT = re.compile(r"^\.subckt\s+(\S+).*?^\.ends[^\n]*\n", re.M | re.S | re.I)


def instance_tokens(text):
    """Every token of the instance lines (X...) of a deck or a body."""
    tokens = set()
    for line in text.splitlines():
        if line[:1].lower() == "x":
            tokens.update(word.lower() for word in line.split("$")[0].split()[1:])
    return tokens


def netlist_part(netlist, decks):
    """The netlist's lines outside subcircuits and every subcircuit that the
    decks reach, in a fixed order, so that benches with other cell lists
    agree on the part that these decks use."""
    text = Path(netlist).read_text()
    bodies = {match.group(1).lower(): match.group(0) for match in SUBCKT.finditer(text)}
    outside = [line for line in SUBCKT.sub("", text).splitlines() if line.strip() and not line.startswith("*")]
    wanted, queue = set(), set()
    for deck in decks:
        queue |= instance_tokens((DECKS / deck).read_text()) & set(bodies)
    while queue:
        name = queue.pop()
        wanted.add(name)
        queue |= (instance_tokens(bodies[name]) & set(bodies)) - wanted
    return "\n".join(outside + [bodies[name] for name in sorted(wanted)])


def source_digest():
    digest = hashlib.sha256()
    for pattern in SOURCES:
        for path in sorted(ROOT.glob(pattern)):
            if path.is_file():
                digest.update(str(path.relative_to(ROOT)).encode())
                digest.update(path.read_bytes())
    return digest.hexdigest()


CORES = os.cpu_count() or 1
WAIT  = 0.2                     # seconds between two looks for a free core


def sign_off_folder(folder):
    """OUT for a bench folder OUT/spec/BENCH/CORNER, or None outside a sign-off run."""
    folder = Path(folder).resolve()
    return folder.parents[2] if len(folder.parents) > 2 else None


@contextlib.contextmanager
def core(background=False):
    """One core token for the duration of a simulator process. A background
    run takes one only while no other run waits. Outside a sign-off run
    there is no pool, and the run goes ahead at once."""
    if "SIGNOFF_DIR" not in os.environ or sign_off_folder(os.environ["SIGNOFF_DIR"]) is None:
        yield None
        return
    pool = sign_off_folder(os.environ["SIGNOFF_DIR"]) / "shared" / "cores"
    waiting = pool / "waiting"
    waiting.mkdir(parents=True, exist_ok=True)
    mark = None if background else waiting / f"{os.getpid()}_{threading.get_ident()}"
    if mark:
        mark.touch()
    try:
        while not (token := None if background and others_waiting(waiting) else free_token(pool)):
            time.sleep(WAIT)
    finally:
        if mark:
            mark.unlink(missing_ok=True)
    index, handle = token
    try:
        yield index
    finally:
        fcntl.flock(handle, fcntl.LOCK_UN)
        handle.close()


def free_token(pool):
    """The index and locked file of a free core token, or None."""
    for index in range(CORES):
        handle = open(pool / f"core_{index}.lock", "w")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return index, handle
    return None


def others_waiting(waiting):
    """Whether a run of a live process waits for a token."""
    for mark in waiting.iterdir():
        try:
            os.kill(int(mark.name.split("_")[0]), 0)
        except ProcessLookupError:
            continue
        except (ValueError, PermissionError):
            pass
        return True
    return False


def store(corner):
    """Folder of the shared results: beside the benches' folders of this
    sign-off run (OUT/spec/BENCH/CORNER), so the run's own emptying clears it."""
    folder = Path(os.environ.get("SIGNOFF_DIR", corner.folder)).resolve()
    path = (sign_off_folder(folder) or folder) / "shared"
    path.mkdir(parents=True, exist_ok=True)
    return path


def shared(corner, name, decks, arguments, compute, extra=()):
    """compute(), once in a sign-off run for the same key. `decks` are the
    body decks that the computation runs, `arguments` every value it takes
    besides the corner, and `extra` any further files it reads."""
    digest = hashlib.sha256()
    for part in (name, repr(arguments), str(os.getppid()), Path(corner.header).read_text(),
                 netlist_part(corner.netlist, decks), source_digest(),
                 *(Path(path).read_text() for path in extra)):
        digest.update(part.encode())
        digest.update(b"\0")
    key = f"{name}_{corner.name}_{digest.hexdigest()[:16]}"
    folder = store(corner)
    result, lock = folder / f"{key}.pickle", folder / f"{key}.lock"
    with open(lock, "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            if result.is_file():
                maker = (folder / f"{key}.by").read_text().strip()
                print(f"# shared: {name} at {corner.name} read from {result.name}, run by {maker}", file=sys.stderr)
                return pickle.loads(result.read_bytes())
            value = compute()
            partial = result.with_suffix(".partial")
            partial.write_bytes(pickle.dumps(value))
            (folder / f"{key}.by").write_text(f"{corner.folder}\n")
            partial.replace(result)
            return value
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)
