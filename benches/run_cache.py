"""Identical ngspice runs within one sign-off run, made once.

The model, loop and ripple benches fit the same blocks with the same decks at a corner (the preset, the band
runs, the lock band's curve, the varactor ramp, the pump, slew, filter, detector and divider runs), and a fault's
copy repeats every run that its patch does not reach. With LECOR_RUN_CACHE naming a folder (the Makefile's
sign-off target makes an empty one for each configuration's run and removes it after), a run whose key matches an
earlier run's takes that run's output files instead of running ngspice again.

The key is what the simulation reads: ngspice's version, the folder's .spiceinit, every line of the deck that is
not a comment, the content of every file it includes from the project or the run's folders (and of theirs), the
paths of the kit's model files (which do not change within a run), and the definition of every subcircuit of the
cells file that the deck can reach by name. Two benches' cells files differ in which cells they hold; a cell the
deck never names cannot change its result. A deck line the key cannot read (a .lib, or an include that is
missing) gives no key, and that run is made as usual.
"""
import fcntl
import hashlib
import os
import re
import shutil
import subprocess
from contextlib import contextmanager
from pathlib import Path

ENV = "LECOR_RUN_CACHE"
_INCLUDE = re.compile(r"(?i)^\.include\s+[\"']?([^\"'\s]+)[\"']?\s*$")
_SUBCKT = re.compile(r"(?i)^\.subckt\s+(\S+)")
_ENDS = re.compile(r"(?i)^\.ends\b")
_WORD = re.compile(r"\w+")
_version = None


class Unkeyable(ValueError):
    """The deck holds something the key cannot cover: run it without the cache."""


def folder():
    """The cache folder from the environment, or None when the cache is off; a set name that is not a folder is an
    error (the caller raises it)."""
    name = os.environ.get(ENV, "")
    if not name:
        return None
    p = Path(name)
    if not p.is_dir():
        raise FileNotFoundError(f"{ENV}={name} is not a folder")
    return p


def ngspice_version():
    global _version
    if _version is None:
        out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
        text = (out.stdout + out.stderr).strip()
        if out.returncode != 0 or "ngspice" not in text.lower():
            raise Unkeyable("ngspice -v gave no version")
        _version = text
    return _version


def code_lines(text):
    """The lines of a SPICE text that are not blank or comments, stripped."""
    out = []
    for line in text.splitlines():
        s = line.strip()
        if s and not s.startswith("*"):
            out.append(s)
    return out


def split_cells(text):
    """A cells file as ({subcircuit name: [its definitions' lines]}, [lines outside any subcircuit])."""
    cells, top, cur = {}, [], None
    for s in code_lines(text):
        m = _SUBCKT.match(s)
        if m:
            if cur is not None:
                raise Unkeyable(f"nested .subckt {m.group(1)}")
            cur = [s]
            cells.setdefault(m.group(1).lower(), []).append(cur)
        elif cur is not None:
            cur.append(s)
            if _ENDS.match(s):
                cur = None
        else:
            top.append(s)
    if cur is not None:
        raise Unkeyable("a .subckt without its .ends")
    return cells, top


def reach(cells, lines):
    """Names of the cells that `lines` reach through instance lines, and those cells' own (any word that is a
    cell's name counts: more cells in the key only costs a match)."""
    seen, todo = set(), [lines]
    while todo:
        for s in todo.pop():
            for w in _WORD.findall(s.lower()):
                if w in cells and w not in seen:
                    seen.add(w)
                    todo.extend(cells[w])
    return sorted(seen)


def deck_key(deck, netlist, local_roots, spiceinit=""):
    """The key of one deck (hex), or Unkeyable. `netlist` is the cells file; includes under any of `local_roots`
    are read, any other include (the kit's models) is keyed by its path."""
    netlist = Path(netlist).resolve()
    roots = [Path(r).resolve() for r in local_roots]
    material = []

    def take(text, where):
        for s in code_lines(text):
            if s.lower().startswith(".lib"):
                raise Unkeyable(f".lib in {where}")
            m = _INCLUDE.match(s)
            if not m:
                if s.lower().startswith(".include"):
                    raise Unkeyable(f"unread include line in {where}: {s}")
                material.append(s)
                continue
            p = Path(m.group(1))
            if not p.is_absolute():
                raise Unkeyable(f"relative include {p} in {where}")
            p = p.resolve()
            if p == netlist:
                material.append(".include <cells>")
            elif any(r == p or r in p.parents for r in roots):
                if not p.is_file():
                    raise Unkeyable(f"missing include {p}")
                material.append(f".include <{p.name}>")
                take(p.read_text(errors="replace"), p.name)
            else:
                material.append(f".include {p}")

    take(deck, "the deck")
    if ".include <cells>" not in material:
        raise Unkeyable("the deck does not include the cells file")
    if not netlist.is_file():
        raise Unkeyable(f"missing cells file {netlist}")
    cells, top = split_cells(netlist.read_text(errors="replace"))
    h = hashlib.sha256()
    for part in [ngspice_version(), spiceinit] + material + ["<cells outside subcircuits>"] + top:
        h.update(part.encode() + b"\n")
    for name in reach(cells, material + top):
        for block in cells[name]:
            h.update(("\n".join(block) + "\n").encode())
    return h.hexdigest()


@contextmanager
def locked(path):
    """An exclusive lock on `path` (created), held for the block: one run of a key at a time, across benches."""
    with open(path, "a") as f:
        fcntl.flock(f, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(f, fcntl.LOCK_UN)


def fetch(cache, key, dest, skip=("run.sp", ".spiceinit")):
    """Copy a stored run's files into dest; False when the key has no stored run."""
    src = cache / key
    if not src.is_dir():
        return False
    for f in src.iterdir():
        if f.is_file() and f.name not in skip:
            shutil.copy2(f, dest / f.name)
    return True


def store(cache, key, src):
    """Store a finished run's files under its key (written whole, then renamed into place)."""
    tmp = cache / f"{key}.tmp{os.getpid()}"
    if tmp.exists():
        shutil.rmtree(tmp)
    tmp.mkdir()
    for f in Path(src).iterdir():
        if f.is_file():
            shutil.copy2(f, tmp / f.name)
    if (cache / key).exists():
        shutil.rmtree(tmp)
    else:
        os.rename(tmp, cache / key)
