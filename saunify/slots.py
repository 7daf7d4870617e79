"""Machine-wide slots, one a core, that every simulator run takes before it starts."""

import contextlib
import fcntl
import os
import subprocess
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

POLL_S = 0.05
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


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


def run_ngspice(decks):
    """Each {folder: deck text} as run.sp with its run.log, single-threaded ngspice in slots; exit codes."""
    logs = []
    jobs = []
    try:
        for folder, text in decks.items():
            folder.mkdir(parents=True, exist_ok=True)
            (folder / ".spiceinit").write_text(SPICEINIT)
            (folder / "run.sp").write_text(text)
            logs.append(open(folder / "run.log", "w"))
            jobs.append((["ngspice", "-b", "run.sp"], {"cwd": folder, "stdout": logs[-1], "stderr": subprocess.STDOUT}))
        return dict(zip(decks, run_all(jobs)))
    finally:
        for log in logs:
            log.close()
