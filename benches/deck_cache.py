"""Reuse of block decks that an earlier bench ran with the same text, includes, kit and simulator."""

import fcntl
import hashlib
import json
import os
import re
import shutil
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CACHE = ROOT / "build" / "cache" / "ngspice"
INCLUDE = re.compile(r"^\s*\.(include|inc|lib)\s+(\S+)(.*)$", re.IGNORECASE)


class CacheError(RuntimeError):
    pass


def kit_root():
    value = os.environ.get("PDK_ROOT")
    return Path(value).resolve() if value else None


def file_stamp(path):
    stat = path.stat()
    return f"{path}:{stat.st_size}:{stat.st_mtime_ns}"


def spice_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


class Netlist:
    """A deck with its included files read in: top-level lines in order, and subcircuits by name.

    Kit files enter by path, size and time, because the model cards run to tens of megabytes
    and never change within a run.
    """

    def __init__(self, deck, kit):
        self.kit = kit
        self.top = []
        self.subcircuits = {}
        self.read(deck.resolve(), frozenset())

    def read(self, path, seen):
        if path in seen:
            raise CacheError(f"{path} includes itself")
        inside = None
        for line in spice_lines(path.read_text(errors="replace")):
            match = INCLUDE.match(line)
            if match:
                name = match.group(2).strip("'\"")
                included = (Path(name) if os.path.isabs(name) else path.parent / name).resolve()
                if not included.is_file():
                    raise CacheError(f"{path}: the included file {name} does not exist")
                if self.kit and self.kit in included.parents:
                    (self.top if inside is None else self.subcircuits[inside]).append(
                        f".{match.group(1).lower()} <{file_stamp(included)}>{match.group(3)}")
                else:
                    self.read(included, seen | {path})
                continue
            words = line.lower().split()
            if words[0] == ".subckt" and len(words) > 1:
                inside = words[1]
                self.subcircuits.setdefault(inside, []).append(line)
            elif words[0] == ".ends":
                if inside is not None:
                    self.subcircuits[inside].append(line)
                inside = None
            else:
                (self.top if inside is None else self.subcircuits[inside]).append(line)

    def used(self):
        """Names of the subcircuits that the top level reaches."""
        found, waiting = set(), list(instance_subcircuits(self.top))
        while waiting:
            name = waiting.pop()
            if name in found or name not in self.subcircuits:
                continue
            found.add(name)
            waiting += instance_subcircuits(self.subcircuits[name])
        return sorted(found)

    def text(self):
        parts = list(self.top)
        for name in self.used():
            parts += self.subcircuits[name]
        return "\n".join(parts)


def instance_subcircuits(lines):
    names = []
    for line in lines:
        if line[0] in "xX":
            words = [word for word in line.lower().split()[1:] if "=" not in word and word != "params:"]
            if words:
                names.append(words[-1])
    return names


def simulator_key(folder):
    """The simulator's binary, its start-up files and the environment that it reads.

    signoff points SPICE_USERINIT_DIR at a folder of each run, so that folder's start-up
    file enters by its content, with the project's root taken out as in the deck.
    """
    parts = []
    binary = shutil.which("ngspice")
    if binary is None:
        raise CacheError("ngspice is not on the path")
    parts.append(f"ngspice:{file_stamp(Path(binary).resolve())}")
    folders = [Path.home(), folder]
    if os.environ.get("SPICE_USERINIT_DIR"):
        folders.append(Path(os.environ["SPICE_USERINIT_DIR"]))
    for init in (path / ".spiceinit" for path in folders):
        if init.is_file():
            text = init.read_text(errors="replace").replace(str(ROOT), "$ROOT")
            parts.append(f"{init.parent == folder}:{hashlib.sha256(text.encode()).hexdigest()}")
    parts += [f"{name}={value}" for name, value in sorted(os.environ.items())
              if name.startswith(("SPICE", "NGSPICE")) and name != "SPICE_USERINIT_DIR"]
    return "\n".join(parts)


def deck_key(deck):
    """Digest of the deck as simulated, the files that it names and the simulator.

    Only the subcircuits that the deck instantiates count, so a library with one cell
    changed still gives the other cells' decks their earlier runs. A file named outside an
    include line (a stimulus, say) enters by its content. The deck's own folder and the
    project's root are taken out of the text, so that two benches' copies of one deck share
    a key, and so do the copies of a project.
    """
    folder = deck.parent.resolve()
    netlist = Netlist(deck, kit_root())
    text = netlist.text()
    named = sorted({token for token in re.findall(r"(?<![\w.$])/[^\s'\"=(),]+", text) if Path(token).is_file()})
    parts = [text.replace(str(folder), "$FOLDER").replace(str(ROOT), "$ROOT")]
    kit = netlist.kit
    parts += sorted(f"named file: {file_stamp(Path(token)) if kit and kit in Path(token).resolve().parents else hashlib.sha256(Path(token).read_bytes()).hexdigest()}"
                    for token in named)
    parts.append(simulator_key(folder))
    return hashlib.sha256("\n".join(parts).encode()).hexdigest()


def snapshot(folder):
    return {path.name: (path.stat().st_mtime_ns, path.stat().st_size)
            for path in folder.iterdir() if path.is_file()}


def restore(entry, folder):
    for name in json.loads((entry / "meta.json").read_text())["files"]:
        source = entry / "files" / name
        if not source.is_file():
            raise CacheError(f"{entry}: the stored run lacks {name}")
        shutil.copyfile(source, folder / name)


def cached_run(deck, run, cache=None):
    """Runs the deck through run(deck) unless the same deck has run before.

    run returns the CPU seconds used and raises on a failed run. Every file that the run
    writes or changes in the deck's folder is kept, and a later deck with the same key gets
    copies of them. Returns the CPU seconds of this call (0 when the run is reused) and
    whether it was reused. Runs with one key wait for each other, so concurrent benches
    that need the same deck simulate it once.
    """
    cache = Path(cache or CACHE)
    cache.mkdir(parents=True, exist_ok=True)
    folder = deck.parent
    key = deck_key(deck)
    entry = cache / key
    with open(cache / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if (entry / "meta.json").is_file():
            restore(entry, folder)
            return 0.0, True

        before = snapshot(folder)
        cpu = run(deck)
        after = snapshot(folder)
        written = sorted(name for name, stamp in after.items()
                         if name != deck.name and before.get(name) != stamp)

        staging = Path(tempfile.mkdtemp(prefix=f"{key}.", dir=cache))
        (staging / "files").mkdir()
        for name in written:
            shutil.copyfile(folder / name, staging / "files" / name)
        (staging / "meta.json").write_text(json.dumps(dict(deck=str(deck), cpu_s=cpu, files=written), indent=1))
        os.rename(staging, entry)
        return cpu, False
