import hashlib
import json
import os
import threading
from pathlib import Path

NAME = "manifest.json"
ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("epsilon_sheet/*.py", "decks/*.sp", "cells/*.txt", "signoff/*.toml", "synth/*.tcl", "sta/*.tcl", "sta/*.sdc",
           "demo/*.v")

_lock = threading.Lock()


class ManifestError(Exception):
    pass


def file_digest(path):
    h = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            h.update(block)
    return h.hexdigest()


def source_digest(root=ROOT):
    """One hash over the product's sources, so that a build can be tied to the tree that made it."""
    root = Path(root)
    files = sorted({path for pattern in SOURCES for path in root.glob(pattern)})
    if not files:
        raise ManifestError(f"no product sources under {root}")
    h = hashlib.sha256()
    for path in files:
        h.update(str(path.relative_to(root)).encode() + b"\0")
        h.update(file_digest(path).encode())
    return h.hexdigest()


def _load(path):
    if not path.exists():
        return {}
    try:
        entries = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ManifestError(f"{path} does not parse: {error}") from error
    if not isinstance(entries, dict):
        raise ManifestError(f"{path} does not hold a table of files")
    return entries


def record(build, path, root=ROOT):
    """Enters a file that the build has just written, with its hash and the sources' hash."""
    build = Path(build).resolve()
    path = Path(path).resolve()
    relative = str(path.relative_to(build))
    entry = {"sha256": file_digest(path), "sources": source_digest(root)}
    target = build / NAME
    with _lock:
        entries = _load(target)
        entries[relative] = entry
        partial = target.with_suffix(".part")
        partial.write_text(json.dumps(entries, indent=1, sort_keys=True))
        os.replace(partial, target)


def verified(build, relative, root=ROOT):
    """The path of a built file, once its hash and its sources agree with what the build recorded."""
    build = Path(build)
    target = build / NAME
    if not target.exists():
        raise ManifestError(f"{target} is missing: run ep all before the figure tests")
    entry = _load(target).get(str(relative))
    if entry is None:
        raise ManifestError(f"{relative} was not written by the build in {build}")
    path = build / relative
    if not path.exists():
        raise ManifestError(f"{path} is missing, although the build recorded it")
    if file_digest(path) != entry.get("sha256"):
        raise ManifestError(f"{path} has changed since the build wrote it")
    if entry.get("sources") != source_digest(root):
        raise ManifestError(f"{path} was built from other sources than the tree's: run ep all again")
    return path
