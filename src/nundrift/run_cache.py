"""A store of finished ngspice runs, so that a test session runs each deck once for all its workers."""

import fcntl
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from contextlib import contextmanager
from pathlib import Path

from . import spice

VARIABLE = "NUNDRIFT_RUN_CACHE"
MANIFEST = "manifest.json"
INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s+(['\"]?)([^'\"\s]+)\1(\s+\S+)?", re.IGNORECASE)
OSDI = re.compile(r"^\s*(?:pre_)?osdi\s+(['\"]?)([^'\"\s]+)\1", re.IGNORECASE)

# kit files by path, size and modification time; ngspice's version by its path
kit_stamps = {}
versions = {}


def from_environment():
    """The cache that the test session names, or None outside it."""
    value = os.environ.get(VARIABLE, "")
    return Cache(Path(value)) if value else None


def version(program):
    if program not in versions:
        done = subprocess.run([program, "-v"], capture_output=True, text=True, timeout=60)
        versions[program] = done.stdout.strip()
    return versions[program]


def kit_root():
    value = os.environ.get("PDK_ROOT", "")
    return Path(value).resolve() if value else None


def included(text):
    """Paths that a deck or netlist includes or loads, in order."""
    found = []
    for line in text.splitlines():
        match = INCLUDE.match(line)
        # a .lib with a path and no section opens a section of a library file
        if match and (match.group(3) or not line.lstrip().lower().startswith(".lib")):
            found.append(match.group(2))
            continue
        match = OSDI.match(line)
        if match:
            found.append(match.group(2))
    return found


def file_parts(path, seen, kit):
    """What a file adds to the key: a kit file its stamp, any other its content and its own includes."""
    path = Path(path)
    if path in seen:
        return []
    seen.add(path)
    if not path.is_file():
        return [("missing", str(path))]
    if kit is not None and path.resolve().is_relative_to(kit):
        if path not in kit_stamps:
            status = path.stat()
            kit_stamps[path] = ("kit", str(path), status.st_size, status.st_mtime_ns)
        return [kit_stamps[path]]
    data = path.read_bytes()
    parts = [("file", str(path), hashlib.sha256(data).hexdigest())]
    for name in included(data.decode(errors="replace")):
        parts += file_parts(path.parent / name, seen, kit)
    return parts


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def snapshot(folder):
    found = {}
    for directory, _, names in os.walk(folder):
        for name in names:
            path = Path(directory) / name
            status = path.stat()
            found[path.relative_to(folder).as_posix()] = (status.st_size, status.st_mtime_ns)
    return found


class Cache:
    def __init__(self, root):
        self.root = Path(root)

    def key(self, text, folder, name, lines):
        kit, seen = kit_root(), set()
        parts = [("deck", text), ("name", name), ("init", lines), ("ngspice", version(spice.ngspice()))]
        for path in included("\n".join(lines)) + included(text):
            parts += file_parts(Path(folder) / path, seen, kit)
        return hashlib.sha256(json.dumps(parts).encode()).hexdigest()

    @contextmanager
    def locked(self, key):
        self.root.mkdir(parents=True, exist_ok=True)
        with open(self.root / f"{key}.lock", "w") as handle:
            fcntl.flock(handle, fcntl.LOCK_EX)
            try:
                yield
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)

    def run(self, text, folder, name, lines, timeout, simulate):
        """The stored run of this deck, copied into the folder, or a new run that is then stored.
        Workers that ask for the same run wait for the first one's result."""
        folder = Path(folder)
        key = self.key(text, folder, name, lines)
        entry = self.root / key
        with self.locked(key):
            manifest = self.read(entry, name)
            if manifest is not None and manifest["seconds"] <= timeout:
                return self.copy(entry, manifest, folder, name)

            before = snapshot(folder)
            start = time.monotonic()
            result = simulate()
            seconds = time.monotonic() - start
            own = {".spiceinit", f"{name}.sp"}
            written = [path for path, stamp in snapshot(folder).items()
                       if path not in own and before.get(path) != stamp]
            self.store(entry, folder, written, seconds)
            return result

    def read(self, entry, name):
        """The entry's manifest, or None when there is no entry; a damaged entry is removed, so that
        the run is made again."""
        if not entry.exists():
            return None
        try:
            manifest = json.loads((entry / MANIFEST).read_text())
            files = manifest["files"]
            if not isinstance(manifest["seconds"], (int, float)) or not isinstance(files, dict):
                raise ValueError("the manifest is garbled")
            if f"{name}.out" not in files or f"{name}.err" not in files:
                raise ValueError(f"no {name}.out or {name}.err")
            for path, expected in files.items():
                if digest(entry / "files" / path) != expected:
                    raise ValueError(f"{path} differs from its digest")
        except (OSError, ValueError, KeyError, TypeError) as error:
            print(f"run cache: damaged entry {entry} ({error}); the run is made again", file=sys.stderr)
            shutil.rmtree(entry, ignore_errors=True)
            return None
        return manifest

    def copy(self, entry, manifest, folder, name):
        for path in manifest["files"]:
            target = folder / path
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copyfile(entry / "files" / path, target)
        return spice.Result(folder, (folder / f"{name}.out").read_text(), (folder / f"{name}.err").read_text())

    def store(self, entry, folder, written, seconds):
        # the entry appears whole or not at all: it is built aside and renamed into place
        staging = Path(tempfile.mkdtemp(dir=self.root, prefix=".staging-"))
        try:
            files = {}
            for path in written:
                target = staging / "files" / path
                target.parent.mkdir(parents=True, exist_ok=True)
                shutil.copyfile(folder / path, target)
                files[path] = digest(target)
            (staging / MANIFEST).write_text(json.dumps({"seconds": seconds, "files": files}, indent=1))
            # an entry too slow for this run's time limit gives way to the new run
            shutil.rmtree(entry, ignore_errors=True)
            os.replace(staging, entry)
        finally:
            shutil.rmtree(staging, ignore_errors=True)
