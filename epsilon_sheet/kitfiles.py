import threading
from pathlib import Path

from . import manifest

# cells built in parallel share the model header
_lock = threading.Lock()


def _build_file(build, relative, text):
    path = Path(build).resolve() / relative
    with _lock:
        path.parent.mkdir(parents=True, exist_ok=True)
        if not path.exists() or path.read_text() != text:
            path.write_text(text)
        manifest.record(build, path)
    return path


def build_netlist(kit, build, name):
    """The kit's subcircuit of one cell, as the build's decks include it."""
    _, text = kit.subcircuit(name)
    return _build_file(build, Path("netlist") / f"{name}.spice", text + "\n")


def build_header(kit, build, process):
    return _build_file(build, Path("models") / f"{process}.spice", kit.model_header(process))
