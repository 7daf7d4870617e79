import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


flow = load("decimator_flow", "flow/decimator_flow.py")
bench = load("decimator_bench", "benches/decimator.py")

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 241.
[INFO DRT-0199]   Number of violations = 51.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

DRC_DATABASE = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories/>
 <items>
{items} </items>
</report-database>
"""
ITEM = "  <item><category>'m1.2'</category><cell>top</cell><values/></item>\n"


def route_folders(tmp_path, log=None, report=True):
    logs, reports = tmp_path / "logs", tmp_path / "reports"
    logs.mkdir()
    reports.mkdir()
    if log is not None:
        (logs / "5_2_route.log").write_text(log)
    if report:
        (reports / "5_route_drc.rpt").write_text("")
    return logs, reports


# routing violations
def test_route_takes_last_count(tmp_path):
    assert flow.routing_violations(*route_folders(tmp_path, ROUTE_LOG.format(last=3))) == 3


def test_route_clean(tmp_path):
    assert flow.routing_violations(*route_folders(tmp_path, ROUTE_LOG.format(last=0))) == 0


def test_route_not_complete_fails(tmp_path):
    log = ROUTE_LOG.format(last=0).replace("Complete detail routing", "")
    with pytest.raises(flow.FlowError):
        flow.routing_violations(*route_folders(tmp_path, log))


def test_route_without_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.routing_violations(*route_folders(tmp_path, ROUTE_LOG.format(last=0), report=False))


def test_route_without_log_fails(tmp_path):
    with pytest.raises(OSError):
        flow.routing_violations(*route_folders(tmp_path))


# KLayout database
@pytest.mark.parametrize("count", [0, 2])
def test_drc_items_counted(tmp_path, count):
    (tmp_path / "6_drc.lyrdb").write_text(DRC_DATABASE.format(items=ITEM * count))
    assert flow.klayout_violations(tmp_path) == count


def test_drc_garbled_fails(tmp_path):
    (tmp_path / "6_drc.lyrdb").write_text(DRC_DATABASE.format(items=ITEM * 2)[:200])
    with pytest.raises(flow.FlowError):
        flow.klayout_violations(tmp_path)


def test_drc_without_items_fails(tmp_path):
    (tmp_path / "6_drc.lyrdb").write_text("<report-database><categories/></report-database>")
    with pytest.raises(flow.FlowError):
        flow.klayout_violations(tmp_path)


def test_drc_missing_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.klayout_violations(tmp_path)


# figures of a run
def test_last_number_missing_fails():
    with pytest.raises(flow.FlowError):
        flow.last_number(r"^slack = (\S+)$", "slack: 1.0\n", "slack")


def fake_vvp(tmp_path, text):
    script = tmp_path / "fake.py"
    script.write_text(f"import sys\nsys.stdout.write({text!r})\n")
    return script


def run_fake(tmp_path, monkeypatch, text, names):
    script = fake_vvp(tmp_path, text)
    real_run = bench.subprocess.run
    monkeypatch.setattr(bench.subprocess, "run",
                        lambda command, **options: real_run([sys.executable, str(script)], **options))
    return bench.simulate(tmp_path / "bench.vvp", {}, names, tmp_path / "bench.log")


def test_bench_figures_read(tmp_path, monkeypatch):
    figures, _ = run_fake(tmp_path, monkeypatch, "outputs = 12\nfailures = 3\n", ["outputs", "failures"])
    assert figures == {"outputs": 12, "failures": 3}


def test_bench_figure_missing_fails(tmp_path, monkeypatch):
    with pytest.raises(RuntimeError):
        run_fake(tmp_path, monkeypatch, "outputs = 12\n", ["outputs", "failures"])


def test_bench_figure_twice_fails(tmp_path, monkeypatch):
    with pytest.raises(RuntimeError):
        run_fake(tmp_path, monkeypatch, "failures = 0\nfailures = 2\n", ["failures"])


def test_bench_garbled_figure_fails(tmp_path, monkeypatch):
    with pytest.raises(RuntimeError):
        run_fake(tmp_path, monkeypatch, "failures = x\n", ["failures"])
