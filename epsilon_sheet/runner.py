import functools
import hashlib
import json
import os
import queue
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .manifest import file_digest as uncached_digest

TIME = "/usr/bin/time"
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\n"
RAW_NAME = "out.raw"

# ngspice reports many faults on stdout and still exits 0
ERROR_PATTERN = re.compile(
    r"^\s*(error|.*\berror:|.*fatal|.*aborted|.*timestep too small|.*singular matrix|"
    r".*could not find a valid modelname|.*unknown subckt|.*no such vector)",
    re.IGNORECASE | re.MULTILINE,
)


class RunError(Exception):
    pass


@dataclass
class Deck:
    name: str
    text: str
    depends: list = field(default_factory=list)
    points: int = 1

    def digest(self):
        h = hashlib.sha256()
        h.update(ngspice_version().encode())
        h.update(SPICEINIT.encode())
        h.update(self.text.encode())
        for path in self.depends:
            h.update(file_digest(str(path)).encode())
        return h.hexdigest()


@dataclass
class Result:
    deck: Deck
    digest: str
    raw: Path
    cached: bool
    cpu_s: float
    peak_mb: float


@functools.cache
def ngspice_version():
    out = subprocess.run(["ngspice", "--version"], capture_output=True, text=True, check=False)
    match = re.search(r"ngspice-\S+", out.stdout)
    if not match:
        raise RunError(f"ngspice did not report a version: {out.stdout.strip()} {out.stderr.strip()}")
    return match.group(0)


# the kit's model and netlist files do not change while a build runs
file_digest = functools.cache(uncached_digest)


def cores():
    """The cores this process may run on, which a CPU set or taskset can make fewer than the machine's."""
    return len(os.sched_getaffinity(0)) or 1


class Runner:
    def __init__(self, build, workers=None, root=None):
        self.build = Path(build).resolve()
        self.root = Path(root).resolve() if root else self.build
        self.cache = self.build / "cache"
        self.cache.mkdir(parents=True, exist_ok=True)
        self.workers = workers or cores()
        self.folders = queue.Queue()
        for index in range(self.workers):
            folder = self.build / "run" / f"worker{index}"
            folder.mkdir(parents=True, exist_ok=True)
            self.folders.put(folder)

    def run(self, decks):
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            return list(pool.map(self._one, decks))

    def portable(self, deck):
        """The deck with files under the root named from the run folder, two levels below the build.

        A copy of the root at another path, such as signoff's copy for a planted fault or a clean clone's
        sign-off folder, then renders the same text, hits the same cache and gives the same digest.
        """
        text = deck.text.replace(f"{self.root}/", os.path.relpath(self.root, self.build / "run" / "worker") + "/")
        return Deck(deck.name, text, deck.depends, deck.points)

    def digest(self, deck):
        return self.portable(deck).digest()

    def _one(self, deck):
        portable = self.portable(deck)
        digest = portable.digest()
        raw = self.cache / f"{digest}.raw"
        stats = self.cache / f"{digest}.json"
        if raw.exists() and stats.exists():
            record = json.loads(stats.read_text())
            return Result(deck, digest, raw, True, record["cpu_s"], record["peak_mb"])
        folder = self.folders.get()
        try:
            result = self._simulate(portable, digest, folder)
            result.deck = deck
            return result
        finally:
            self.folders.put(folder)

    def _simulate(self, deck, digest, folder):
        for item in folder.iterdir():
            if item.is_dir():
                shutil.rmtree(item)
            else:
                item.unlink()
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "deck.sp").write_text(deck.text)
        environment = dict(os.environ, OMP_NUM_THREADS="1")
        # GNU time forks ngspice from a small process, so its peak is ngspice's own and not this
        # Python process's, which a fork from here would carry until exec
        with open(folder / "ngspice.log", "w") as log:
            status = subprocess.run(
                [TIME, "-f", "%U %S %M", "-o", "usage.txt", "ngspice", "-b", "deck.sp"], cwd=folder,
                env=environment, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
            ).returncode
        text = (folder / "ngspice.log").read_text(errors="replace")
        where = f"deck {deck.name} ({digest[:12]}) in {folder}"
        if status != 0:
            raise RunError(f"ngspice exited {status} on {where}:\n{tail(text)}")
        try:
            user, system, peak_kb = (folder / "usage.txt").read_text().split()[-3:]
            cpu_s, peak_mb = float(user) + float(system), float(peak_kb) / 1024.0
        except (OSError, ValueError) as error:
            raise RunError(f"no resource usage from {TIME} on {where}: {error}") from error
        match = ERROR_PATTERN.search(text)
        if match:
            raise RunError(f"ngspice reported an error on {where}: {match.group(0).strip()}\n{tail(text)}")
        produced = folder / RAW_NAME
        if not produced.exists():
            raise RunError(f"ngspice wrote no raw file on {where}:\n{tail(text)}")
        # Two workers may run the same deck at once, as the cells of a corner do with its lumped loads,
        # so each moves its files in under a name of its own and replaces the cached ones whole.
        raw = self.cache / f"{digest}.raw"
        partial = self.cache / f"{digest}.{folder.name}.part"
        shutil.move(produced, partial)
        os.replace(partial, raw)
        shutil.copyfile(folder / "ngspice.log", partial)
        os.replace(partial, self.cache / f"{digest}.log")
        record = {
            "deck": deck.name,
            "points": deck.points,
            "cpu_s": cpu_s,
            "peak_mb": peak_mb,
            "finished": time.time(),
        }
        partial.write_text(json.dumps(record))
        os.replace(partial, self.cache / f"{digest}.json")
        return Result(deck, digest, raw, False, record["cpu_s"], record["peak_mb"])


def tail(text, lines=20):
    return "\n".join(text.splitlines()[-lines:])
