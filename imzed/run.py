"""Worker pool, run folders and result cache."""

import hashlib
import json
import os
import queue
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from imzed.measure import RunError, parse_output

INCLUDE = re.compile(r"""^\s*\.(?:include|inc)\s+["']?([^"'\s]+)["']?""", re.IGNORECASE)
LIBRARY = re.compile(r"""^\s*\.lib\s+["']?([^"'\s]+)["']?\s+\w+""", re.IGNORECASE)
OSDI = re.compile(r"""^\s*osdi\s+["']?([^"'\s]+)["']?""", re.IGNORECASE)


@dataclass
class Deck:
    name: str
    text: str
    spiceinit: list[str]
    env: dict
    # further ngspice output lines that this deck's models are known to print
    quiet: tuple = ()


def expand(path: str, env: dict) -> str:
    merged = {**os.environ, **env}
    return re.sub(r"\$\{?(\w+)\}?", lambda match: merged.get(match.group(1), match.group(0)), path)


def file_digest(path: Path, env: dict, seen: dict) -> str:
    path = path.resolve()
    if path in seen:
        return seen[path]
    if not path.is_file():
        raise RunError(f"included file not found: {path}")
    seen[path] = "cycle"
    text = path.read_bytes().decode("latin-1")
    seen[path] = hashlib.sha256(keyed_text(text, path.parent, env, seen).encode()).hexdigest()
    return seen[path]


def keyed_text(text: str, base: Path, env: dict, seen: dict) -> str:
    lines = []
    for line in text.splitlines():
        match = INCLUDE.match(line) or LIBRARY.match(line) or OSDI.match(line)
        if match:
            target = Path(expand(match.group(1), env))
            if not target.is_absolute():
                target = base / target
            # key the file by its content, not by where the repository lies
            line = line[:match.start(1)] + file_digest(target, env, seen) + line[match.end(1):]
        lines.append(line)
    return "\n".join(lines)


_VERSION = None


def ngspice_version() -> str:
    global _VERSION
    if _VERSION is None:
        try:
            done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
        except FileNotFoundError:
            raise RunError("ngspice is not installed")
        lines = [line for line in done.stdout.splitlines() if "ngspice-" in line]
        if done.returncode != 0 or not lines:
            raise RunError("cannot read the ngspice version")
        _VERSION = lines[0].strip()
    return _VERSION


def deck_key(deck: Deck) -> str:
    seen = {}
    body = keyed_text(deck.text, Path.cwd(), deck.env, seen)
    init = keyed_text(spiceinit_text(deck), Path.cwd(), deck.env, seen)
    payload = "\n".join([ngspice_version(), init, body])
    return hashlib.sha256(payload.encode()).hexdigest()


class Pool:
    def __init__(self, root="build", jobs=None, cache=True, progress=None, beat=10.0):
        self.root = Path(root)
        self.jobs = jobs or len(os.sched_getaffinity(0)) or 1
        self.cache = cache
        self.progress = progress or log
        self.beat = beat
        self.folders = queue.Queue()
        # name the folders by process too, so that two commands can share one build folder
        for worker in range(self.jobs):
            self.folders.put(self.root / "runs" / f"p{os.getpid()}w{worker}")
        self.lock = threading.Lock()
        self.done = 0
        self.total = 0
        self.reserved = 0
        self.started = time.perf_counter()
        self.simulated = 0
        self.seconds = 0.0
        self.running = {}

    def plan(self, count: int):
        """Count decks that later calls of run() will bring, so that the total is known from the start."""
        with self.lock:
            self.total += count
            self.reserved += count

    def status(self) -> str:
        elapsed = time.perf_counter() - self.started
        text = f"{self.done}/{self.total} decks, {elapsed:.0f} s elapsed"
        if self.simulated:
            left = max(self.total - self.done, 0) * self.seconds / self.simulated / self.jobs
            text += f", about {left:.0f} s left"
        return text

    def cached(self, key: str):
        path = self.root / "cache" / f"{key}.json"
        if self.cache and path.is_file():
            return json.loads(path.read_text())
        return None

    def store(self, key: str, result: dict):
        path = self.root / "cache" / f"{key}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        temporary = path.with_suffix(".tmp")
        temporary.write_text(json.dumps(result))
        temporary.replace(path)

    def run_one(self, deck: Deck) -> dict:
        key = deck_key(deck)
        result = self.cached(key)
        if result is None:
            folder = self.folders.get()
            start = time.perf_counter()
            with self.lock:
                self.running[deck.name] = start
            try:
                result = simulate(deck, folder)
            finally:
                self.folders.put(folder)
                with self.lock:
                    self.running.pop(deck.name, None)
            self.store(key, result)
            seconds = time.perf_counter() - start
            with self.lock:
                self.simulated += 1
                self.seconds += seconds
            how = f"simulated in {seconds:.1f} s"
        else:
            how = "from cache"
        with self.lock:
            self.done += 1
            self.progress(f"[{self.done}/{self.total}] {deck.name}: {how}; {self.status()}")
        return result

    def run(self, decks: list[Deck]) -> list:
        with self.lock:
            taken = min(self.reserved, len(decks))
            self.reserved -= taken
            self.total += len(decks) - taken
        stop = threading.Event()
        watcher = threading.Thread(target=self.watch, args=(stop,), daemon=True)
        watcher.start()
        try:
            with ThreadPoolExecutor(max_workers=self.jobs) as executor:
                futures = [executor.submit(self.capture, deck) for deck in decks]
                return [future.result() for future in futures]
        finally:
            stop.set()
            watcher.join()

    def watch(self, stop: threading.Event):
        """Say what is running every few seconds, so that a long deck is never silent."""
        while not stop.wait(self.beat):
            with self.lock:
                if not self.running:
                    continue
                now = time.perf_counter()
                decks = ", ".join(f"{name} {now - start:.0f} s" for name, start in sorted(self.running.items()))
                self.progress(f"running: {decks}; {self.status()}")

    def capture(self, deck: Deck):
        try:
            return self.run_one(deck)
        except RunError as error:
            with self.lock:
                self.done += 1
                self.progress(f"[{self.done}/{self.total}] {deck.name}: FAILED {error}; {self.status()}")
            return error


def spiceinit_text(deck: Deck) -> str:
    return "\n".join(deck.spiceinit + ["set num_threads=1"]) + "\n"


def simulate(deck: Deck, folder: Path) -> dict:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text(deck))
    (folder / "deck.sp").write_text(deck.text)
    env = {**os.environ, **deck.env, "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              env=env, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise RunError("ngspice is not installed")
    output = done.stdout + "\n" + done.stderr
    (folder / "deck.log").write_text(output)
    if done.returncode != 0:
        tail = "; ".join(output.strip().splitlines()[-3:])
        raise RunError(f"ngspice exited with {done.returncode}: {tail}")
    segments = parse_output(done.stdout, done.stderr, deck.quiet)
    return {"segments": [segment.__dict__ for segment in segments]}


def log(message: str):
    print(message, file=sys.stderr, flush=True)
