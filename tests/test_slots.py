import fcntl
import os
import re
import signal
import subprocess
import sys
from pathlib import Path

import pytest

from saunify import slots

ROOT = Path(__file__).resolve().parent.parent
# start and end time of one job, 0.3 s apart
JOB = "import sys, time; s = time.time(); time.sleep(0.3); open(sys.argv[1], 'w').write(f'{s} {time.time()}')"


@pytest.fixture
def two_slots(tmp_path, monkeypatch):
    monkeypatch.setenv("SAUNIFY_SLOTS", "2")
    monkeypatch.setenv("SAUNIFY_SLOT_DIR", str(tmp_path / "slots"))
    return tmp_path


def free(folder, index):
    """Whether slot index can be taken now, without waiting."""
    handle = os.open(folder / f"slot{index}.lock", os.O_RDONLY | os.O_CREAT)
    try:
        fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        return True
    except BlockingIOError:
        return False
    finally:
        os.close(handle)


def test_no_more_jobs_at_once_than_slots(two_slots):
    times = [two_slots / f"job{index}.txt" for index in range(5)]
    codes = slots.run_all([([sys.executable, "-c", JOB, str(path)], {}) for path in times])
    assert codes == [0] * 5
    spans = [tuple(map(float, path.read_text().split())) for path in times]
    for start, _ in spans:
        running = sum(1 for other_start, other_end in spans if other_start <= start < other_end)
        assert running <= 2


def test_exit_codes_in_order(two_slots):
    jobs = [([sys.executable, "-c", f"raise SystemExit({code})"], {}) for code in (0, 3, 0, 1)]
    assert slots.run_all(jobs) == [0, 3, 0, 1]
    assert slots.run([sys.executable, "-c", "raise SystemExit(2)"]) == 2


def test_output_and_folder_pass_through(two_slots):
    log = two_slots / "run.log"
    with open(log, "w") as handle:
        code = slots.run([sys.executable, "-c", "import os; print(os.getcwd())"], cwd=two_slots, stdout=handle)
    assert code == 0
    assert log.read_text().strip() == str(two_slots)


def test_exception_releases_the_slot(two_slots):
    folder = two_slots / "slots"
    with pytest.raises(RuntimeError):
        with slots.slot() as index:
            assert not free(folder, index)
            raise RuntimeError("fault")
    assert free(folder, index)


def test_killed_holder_releases_the_slot(two_slots, monkeypatch):
    monkeypatch.setenv("SAUNIFY_SLOTS", "1")
    folder = two_slots / "slots"
    holder = ("import time; from saunify import slots\n"
              "with slots.slot():\n    print('held', flush=True)\n    time.sleep(30)\n")
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    process = subprocess.Popen([sys.executable, "-c", holder], env=env, stdout=subprocess.PIPE, text=True)
    try:
        assert process.stdout.readline().strip() == "held"
        assert not free(folder, 0)
    finally:
        process.send_signal(signal.SIGKILL)
        process.wait()
        process.stdout.close()
    assert free(folder, 0)


@pytest.mark.parametrize("text", ["0", "-1", "two", "1.5", ""])
def test_bad_slot_count_fails(two_slots, monkeypatch, text):
    monkeypatch.setenv("SAUNIFY_SLOTS", text)
    with pytest.raises(ValueError):
        slots.run([sys.executable, "-c", "pass"])


def test_one_slot_a_core_by_default(monkeypatch):
    monkeypatch.delenv("SAUNIFY_SLOTS", raising=False)
    assert slots.count() == os.cpu_count()


def test_ngspice_decks_run_in_their_folders(two_slots):
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\necho \"vb = $&v(b)\"\n.endc\n.end\n"
    folders = [two_slots / "first", two_slots / "second"]
    codes = slots.run_ngspice({folder: deck for folder in folders})
    assert codes == {folder: 0 for folder in folders}
    for folder in folders:
        assert "set num_threads=1" in (folder / ".spiceinit").read_text()
        assert (folder / "run.sp").read_text() == deck
        assert "vb = 0.75" in (folder / "run.log").read_text()


# ngspice-45 batch output with reference values, as on this machine
NGSPICE_OUT = (b"\nNote: Compatibility modes selected: hs a\n\n\nCircuit: * rc\n\n"
               + b"".join(b" Reference value :  %.5e\r" % (cycle * 1e-5) for cycle in (0.4, 12.2, 26.1, 49.9, 51.3, 99.0))
               + b"\nNo. of Data Rows : 1001\nTransient timepoints = 1001\n")
NGSPICE_LOG = (b"\nNote: Compatibility modes selected: hs a\n\n\nCircuit: * rc\n\n"
               b"\nNo. of Data Rows : 1001\nTransient timepoints = 1001\n")


@pytest.mark.parametrize("size", [1, 7, 32, 4096])
def test_reference_values_leave_the_log_and_give_the_cycle(size):
    reader = slots.RunLog(slots.Progress("zero", 100, 1e-5))
    log = b""
    lines = []
    for start in range(0, len(NGSPICE_OUT), size):
        log += reader.feed(NGSPICE_OUT[start:start + size])
        lines += reader.lines()
    log += reader.close()
    assert log == NGSPICE_LOG
    assert lines == ["run zero: cycle 25 of 100", "run zero: cycle 50 of 100", "run zero: cycle 75 of 100"]
    assert reader.cycle() == 99
    assert reader.ended(0, 12.34) == "run zero: ended, 100 cycles, 12.3 CPU s"


def test_stopped_run_says_where():
    reader = slots.RunLog(slots.Progress("pos_rerun", 224, 1e-5))
    reader.feed(b" Reference value :  9.07e-04\r1 : condition met: stop  when time > 1e-05 when v(avdd) > 2.1\n")
    reader.close()
    assert reader.ended(0, 80) == "run pos_rerun: stopped by its stop condition near cycle 90 of 224, 80.0 CPU s"


def test_long_run_reports_on_stderr(two_slots, capfd):
    deck = ("rc\nv1 a 0 pulse(0 1 0 1n 1n 5u 10u)\nr1 a b 1k\nc1 b 0 1n\n.tran 10n 4m\n"
            ".control\nrun\necho \"done = 1\"\n.endc\n.end\n")
    folder = two_slots / "rc"
    codes = slots.run_ngspice({folder: deck}, {folder: slots.Progress("rc", 400, 1e-5)})
    assert codes == {folder: 0}
    log = (folder / "run.log").read_text()
    assert "done = 1" in log and "Reference value" not in log
    assert "set norefvalue" not in (folder / ".spiceinit").read_text()
    printed = capfd.readouterr().err.splitlines()
    assert printed[0] == "run rc: started (400 cycles)"
    assert re.fullmatch(r"run rc: ended, 400 cycles, [0-9.]+ CPU s", printed[-1])
    assert all(re.fullmatch(r"run rc: cycle \d+ of 400", line) for line in printed[1:-1])
