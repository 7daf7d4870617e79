"""Decimator and pointer through the stock OpenROAD flow on sky130hd, with routing checks and timing at each corner."""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
DESIGN = "saunify_digital"
PLATFORM = "sky130hd"
TIMEOUT = 1800
PERIOD_NS = 100.0  # the clock period of the SDC

TIMING_FIGURES = ["setup_slack_ns", "hold_slack_ns", "setup_violations", "hold_violations",
                  "slew_violations", "capacitance_violations", "fanout_violations"]

ANTENNA_TCL = """read_db {odb}
check_antennas -report_file {report}
report_design_area
set box [[ord::get_db_block] getDieArea]
set unit [[ord::get_db] getDbuPerMicron]
puts "die_um = [expr {{double([$box dx]) / $unit}}] x [expr {{double([$box dy]) / $unit}}]"
"""


class FlowError(RuntimeError):
    pass


def environment_path(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_dir():
        raise FlowError(f"{name} is not set to a folder")
    return Path(value)


def run(command, log, cwd, env=None):
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT,
                                text=True, timeout=TIMEOUT)
    if result.returncode != 0:
        tail = "".join(Path(log).read_text().splitlines(keepends=True)[-20:])
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}\n{tail}")
    return Path(log).read_text()


def last_number(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise FlowError(f"no {what} found")
    return found[-1]


def one_thread_drc_deck(flow_home, work):
    # The platform's deck runs four threads. A run-time copy runs on one.
    deck = flow_home / "platforms" / PLATFORM / "drc" / f"{PLATFORM}.lydrc"
    text = deck.read_text()
    if not re.search(r"^\s*threads\(\d+\)", text, re.MULTILINE):
        raise FlowError(f"no threads() line in {deck}")
    copy = work / f"{PLATFORM}_one_thread.lydrc"
    copy.write_text(re.sub(r"^(\s*)threads\(\d+\)", r"\1threads(1)", text, flags=re.MULTILINE))
    return copy


def routing_violations(logs, reports):
    route_log = (logs / "5_2_route.log").read_text()
    if "Complete detail routing" not in route_log:
        raise FlowError("detailed routing did not complete")
    if not (reports / "5_route_drc.rpt").is_file():
        raise FlowError("no detailed-route DRC report")
    return int(last_number(r"Number of violations = (\d+)", route_log, "detailed-route violation count"))


def klayout_violations(reports):
    database = reports / "6_drc.lyrdb"
    if not database.is_file():
        raise FlowError("no KLayout DRC database")
    try:
        items = ElementTree.parse(database).getroot().find("items")
    except ElementTree.ParseError as error:
        raise FlowError(f"KLayout DRC database unreadable: {error}") from error
    if items is None:
        raise FlowError("KLayout DRC database has no item list")
    return len(items.findall("item"))


def corner_timing(corner, library, results, work):
    report = work / f"timing_{corner}.rpt"
    env = dict(os.environ, LIBERTY=str(library), NETLIST=str(results / "6_final.v"),
               SPEF=str(results / "6_final.spef"), SDC=str(FLOW / "constraint.sdc"), REPORT=str(report))
    for name in ("NETLIST", "SPEF", "SDC"):
        if not Path(env[name]).is_file():
            raise FlowError(f"missing {env[name]}")
    output = run(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "decimator_sta.tcl")],
                 work / f"timing_{corner}.log", work, env)
    if int(last_number(r"^unannotated_drivers = (\d+)$", output, "unannotated driver count")) != 0:
        raise FlowError(f"loaded nets without parasitics at {corner}, see {work / f'timing_{corner}.log'}")
    figures = {name: float(last_number(rf"^{name} = (\S+)$", output, f"{name} at {corner}"))
               for name in TIMING_FIGURES}

    # OpenSTA reports a huge slack when no path was timed
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if not math.isfinite(figures[name]) or abs(figures[name]) >= PERIOD_NS:
            raise FlowError(f"{name} = {figures[name]} at {corner}, no path timed")
    return figures


def main():
    flow_home = environment_path("FLOW_HOME")
    environment_path("PDK_ROOT")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "decimator" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    # fresh run, nothing kept from an earlier one
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    make = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            f"WORK_HOME={work}", f"SAUNIFY_ROOT={ROOT}", "NUM_CORES=1",
            f"KLAYOUT_DRC_FILE={one_thread_drc_deck(flow_home, work)}"]

    # corner libraries as the flow sees them
    output = run(make + ["print-SLOW_LIB_FILES", "print-FAST_LIB_FILES"], work / "make_print.log", work)
    libraries = {}
    for corner in ("slow", "fast"):
        library = Path(last_number(rf"^{corner.upper()}_LIB_FILES: (\S+)\s*$", output, f"{corner} Liberty"))
        if not library.is_file():
            raise FlowError(f"missing {library}")
        libraries[corner] = library

    # stock flow, then KLayout DRC of the GDS
    run(make + ["finish"], work / "make_finish.log", work)
    run(make + ["drc"], work / "make_drc.log", work)

    part = Path(PLATFORM) / DESIGN / "base"
    logs, reports, results = (work / kind / part for kind in ("logs", "reports", "results"))

    # routing checks
    counts = {"route_drc_violations": routing_violations(logs, reports),
              "klayout_drc_violations": klayout_violations(reports)}
    (work / "antenna.tcl").write_text(ANTENNA_TCL.format(odb=results / "6_final.odb", report=work / "antenna.rpt"))
    output = run(["openroad", "-no_init", "-no_splash", "-exit", str(work / "antenna.tcl")],
                 work / "antenna.log", work)
    counts["antenna_violations"] = int(last_number(r"Found (\d+) net violations", output, "antenna violation count"))
    area = float(last_number(r"Design area (\S+) um\^2", output, "design area"))
    die = last_number(r"^die_um = (\S+ x \S+)$", output, "die size")

    # timing, one corner's Liberty at a time
    timing = {corner: corner_timing(corner, library, results, work) for corner, library in libraries.items()}
    for corner, figures in timing.items():
        for name in TIMING_FIGURES:
            if name.endswith("_violations"):
                counts[f"{name}_{corner}"] = int(figures[name])

    print(f"die {die} um, cell area {area:.0f} um^2")
    for name, count in counts.items():
        print(f"{name} = {count}")
    for corner, figures in timing.items():
        print(f"setup_slack_{corner}_ns = {figures['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {sum(counts.values())}")
    for corner, figures in timing.items():
        print(f"slack_{corner}_ns = {min(figures['setup_slack_ns'], figures['hold_slack_ns']):.4f}")


if __name__ == "__main__":
    status = 0
    try:
        main()
    except (FlowError, OSError, subprocess.TimeoutExpired) as error:
        print(f"logic flow: {error}", file=sys.stderr)
        status = 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")
    sys.exit(status)
