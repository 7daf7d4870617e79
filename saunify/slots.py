"""Machine-wide slots, one a core, that every simulator run takes before it starts."""

import contextlib
import fcntl
import os
import re
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

POLL_S = 0.05
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
# Without norefvalue ngspice-45 in batch mode writes the simulated time to
# stdout as " Reference value :  1.23456e-05\r", flushed, four times a second;
# those are taken out of run.log, which is otherwise as before.
QUIET = "set norefvalue\n"
REFERENCE = re.compile(rb" Reference value :\s*(\S+)\r")
STOPPED = b"condition met: stop"
PROGRESS_EVERY = 25


def count():
    text = os.environ.get("SAUNIFY_SLOTS")
    if text is None:
        return os.cpu_count() or 1
    try:
        value = int(text)
    except ValueError:
        raise ValueError(f"SAUNIFY_SLOTS is not an integer: {text!r}") from None
    if value < 1:
        raise ValueError(f"SAUNIFY_SLOTS must be 1 or more, not {value}")
    return value


def folder():
    # Fixed and outside the project: the planted-fault copies must share it.
    path = Path(os.environ.get("SAUNIFY_SLOT_DIR") or Path(tempfile.gettempdir()) / "saunify-slots")
    path.mkdir(parents=True, exist_ok=True)
    return path


@contextlib.contextmanager
def slot():
    """Hold one slot until the block ends; the kernel frees it if the process dies."""
    total = count()
    where = folder()
    while True:
        for index in range(total):
            handle = os.open(where / f"slot{index}.lock", os.O_RDONLY | os.O_CREAT, 0o666)
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                os.close(handle)
                continue
            try:
                yield index
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                os.close(handle)
            return
        time.sleep(POLL_S)


def run(args, **popen_kwargs):
    """Run one command in a slot; its exit code."""
    with slot():
        with subprocess.Popen(args, **popen_kwargs) as process:
            return process.wait()


def run_all(jobs):
    """(args, kwargs) pairs side by side as slots allow; exit codes in order."""
    if not jobs:
        return []
    with ThreadPoolExecutor(max_workers=min(len(jobs), count())) as pool:
        futures = [pool.submit(run, args, **kwargs) for args, kwargs in jobs]
        return [future.result() for future in futures]


@dataclass
class Progress:
    """A long transient that reports on stderr: its name, cycles and clock period."""
    name: str
    cycles: int
    period: float


class RunLog:
    """ngspice's output with the reference values taken out; the simulated time and the lines to report."""

    def __init__(self, progress=None):
        self.progress = progress
        self.pending = b""
        self.time = None
        self.stopped = False
        self.shown = 0

    def feed(self, data):
        """The text of data for run.log; a line cut short waits for its end."""
        self.pending += data
        end = max(self.pending.rfind(b"\n"), self.pending.rfind(b"\r")) + 1
        whole, self.pending = self.pending[:end], self.pending[end:]
        return self._strip(whole)

    def close(self):
        rest, self.pending = self.pending, b""
        return self._strip(rest)

    def _strip(self, text):
        def taken(match):
            self.time = float(match[1])
            return b""

        text = REFERENCE.sub(taken, text)
        self.stopped = self.stopped or STOPPED in text
        return text

    def cycle(self):
        return int(self.time / self.progress.period + 1e-6) if self.time is not None else 0

    def lines(self):
        """Progress lines due since the last call, every PROGRESS_EVERY cycles."""
        if self.progress is None:
            return []
        reached = min(self.cycle(), self.progress.cycles - 1)
        due = range(self.shown + PROGRESS_EVERY, reached + 1, PROGRESS_EVERY)
        self.shown = due[-1] if due else self.shown
        return [f"run {self.progress.name}: cycle {cycle} of {self.progress.cycles}" for cycle in due]

    def ended(self, code, cpu_seconds):
        name, cycles = self.progress.name, self.progress.cycles
        if code == 0 and not self.stopped:
            return f"run {name}: ended, {cycles} cycles, {cpu_seconds:.1f} CPU s"
        how = "stopped by its stop condition" if self.stopped else f"ngspice exit code {code}"
        return f"run {name}: {how} near cycle {self.cycle()} of {cycles}, {cpu_seconds:.1f} CPU s"


def report(line):
    print(line, file=sys.stderr, flush=True)


def run_deck(folder, progress=None):
    """ngspice on folder/run.sp in a slot, its output in run.log; the exit code."""
    with slot():
        if progress:
            report(f"run {progress.name}: started ({progress.cycles} cycles)")
        reader = RunLog(progress)
        with open(folder / "run.log", "wb") as log, \
                subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE,
                                 stderr=subprocess.STDOUT) as process:
            for data in iter(lambda: os.read(process.stdout.fileno(), 65536), b""):
                log.write(reader.feed(data))
                for line in reader.lines():
                    report(line)
            log.write(reader.close())
            # wait4 for this run's own CPU time
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
    if progress:
        report(reader.ended(process.returncode, usage.ru_utime + usage.ru_stime))
    return process.returncode


def run_ngspice(decks, progress=None):
    """Each {folder: deck text} as run.sp with its run.log, single-threaded ngspice in slots; exit codes.

    A folder in progress ({folder: Progress}) reports its start, every 25 cycles and its end on stderr.
    """
    progress = progress or {}
    for folder, text in decks.items():
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT + ("" if folder in progress else QUIET))
        (folder / "run.sp").write_text(text)
    if not decks:
        return {}
    with ThreadPoolExecutor(max_workers=min(len(decks), count())) as pool:
        futures = {folder: pool.submit(run_deck, folder, progress.get(folder)) for folder in decks}
        return {folder: future.result() for folder, future in futures.items()}
