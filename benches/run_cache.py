"""Work that several benches of one run would do identically, done once under a lock in build/cache."""
import contextlib
import fcntl
import hashlib
import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CACHE = os.path.join(ROOT, "build", "cache")


# The key covers everything that goes into the result (file contents, tool versions, settings), so a
# changed cell, header or RTL file gives a new entry and a fresh run, never a stale one.
def key(*parts):
    """A short hash of the parts, each taken as text."""
    h = hashlib.sha256()
    for part in parts:
        h.update(str(part).encode() + b"\0\0")
    return h.hexdigest()[:20]


def contents(*paths):
    """The files' texts, one after the other."""
    texts = []
    for path in paths:
        with open(path) as f:
            texts.append(f.read())
    return "\0".join(texts)


def spice_lines(path):
    """A netlist's text without its whole-line comments, which differ between benches' copies."""
    with open(path) as f:
        return "".join(ln for ln in f if not ln.lstrip().startswith("*"))


@contextlib.contextmanager
def held(kind, k):
    """The entry's folder, with its lock held: a second bench asking for the same entry waits here
    until the first has finished with it."""
    folder = os.path.join(CACHE, f"{kind}-{k}")
    os.makedirs(CACHE, exist_ok=True)
    with open(folder + ".lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            os.makedirs(folder, exist_ok=True)
            yield folder
        finally:
            fcntl.flock(lock, fcntl.LOCK_UN)
