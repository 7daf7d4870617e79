"""OTA1 input offset: thirty fixed-seed mismatch samples in a unity-gain loop."""

import os
import re
import resource
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from saunify import slots  # noqa: E402

PERIOD = 7.8125e-6
CYCLES = 32
SEEDS = range(1, 31)
DECK = """* saunify OTA1 input offset, unity-gain loop with the CMFB clocked
{seed}
.include {header}
.include {netlist}
.param MC_MM_SWITCH={mismatch}

.param cu = 36.2
* one MIM of n unit caps (typical area and perimeter terms, fF)
.param s70 = '(-0.76 + sqrt(0.5776 + 8*70*cu))/4'
.param s43 = '(-0.76 + sqrt(0.5776 + 8*43*cu))/4'
.param s35 = '(-0.76 + sqrt(0.5776 + 8*35*cu))/4'

vdd avdd 0 {{vdd}}
ib ib 0 dc 1u

* VCM from the string tap: 75 kOhm and the top-level decoupling cap
vcm0 vcms 0 0.75
rcm vcms vcm 75k
xcdec vcm 0 sky130_fd_pr__cap_mim_m3_1 W=70 L=70 MF=1 m=1

* clocks as from the clock generator, 20 ns non-overlap, through 1 kOhm
.param half = {half}
vp1 p1s 0 pulse(0 {{vdd}} 20n 2n 2n {{half-52n}} {period})
vp1b p1bs 0 pulse({{vdd}} 0 20n 2n 2n {{half-52n}} {period})
vp2 p2s 0 pulse(0 {{vdd}} {{half+20n}} 2n 2n {{half-52n}} {period})
vp2b p2bs 0 pulse({{vdd}} 0 {{half+20n}} 2n 2n {{half-52n}} {period})
rp1 p1s p1 1k
rp1b p1bs p1b 1k
rp2 p2s p2 1k
rp2b p2bs p2b 1k

xdut inp inn outp outn vcm p1 p1b p2 p2b ib avdd 0 saunify_ota1

* unity feedback through the summing switches of integrator 1, held on
xswp outp inn avdd 0 avdd 0 saunify_tgate
xswn outn inp avdd 0 avdd 0 saunify_tgate

* integrator 1 load: Ci1 = 70 Cu, Cs1 + 15 Cu1 = 43 Cu and wiring at the summing nodes
xcip inn outp sky130_fd_pr__cap_mim_m3_1 W={{s70}} L={{s70}} MF=1 m=1
xcin inp outn sky130_fd_pr__cap_mim_m3_1 W={{s70}} L={{s70}} MF=1 m=1
xcsp inn 0 sky130_fd_pr__cap_mim_m3_1 W={{s43}} L={{s43}} MF=1 m=1
xcsn inp 0 sky130_fd_pr__cap_mim_m3_1 W={{s43}} L={{s43}} MF=1 m=1
cwsp inn 0 30f
cwsn inp 0 30f

* next stage: Cs2 = 35 Cu and wiring on each output
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 W={{s35}} L={{s35}} MF=1 m=1
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 W={{s35}} L={{s35}} MF=1 m=1
cwop outp 0 50f
cwon outn 0 50f

.ic v(outp)=0.75 v(outn)=0.75 v(inp)=0.75 v(inn)=0.75
.tran 10n {stop}
.control
save v(inp) v(inn) v(outp) v(outn)
run
let vos = 1000*(v(inp) - v(inn))
let ocm = 0.5*(v(outp) + v(outn))
meas tran offset_mv find vos at={t_last}
meas tran offset_before_mv find vos at={t_before}
meas tran out_cm_v find ocm at={t_last}
.endc
.end
"""


def deck(env, seed):
    stop = CYCLES * PERIOD
    return DECK.format(
        # ngspice keeps the first seed option, so this one goes ahead of the header's
        seed="" if seed is None else f".option seed={seed}",
        header=env["SIGNOFF_HEADER"],
        netlist=env["SIGNOFF_NETLIST"],
        mismatch=0 if seed is None else 1,
        half=f"{PERIOD / 2:.6e}",
        period=f"{PERIOD:.6e}",
        stop=f"{stop:.6e}",
        # end of P2, where integrator 1 hands its charge on
        t_last=f"{stop - 40e-9:.6e}",
        t_before=f"{stop - PERIOD - 40e-9:.6e}",
    )


def figure(log, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.MULTILINE)
    if not found:
        raise RuntimeError(f"{name} missing from the ngspice log")
    return float(found[-1])


def run_all(env, work, runs):
    codes = slots.run_ngspice({work / name: deck(env, seed) for name, seed in runs.items()})
    failed = [name for name in runs if codes[work / name] != 0]
    if failed:
        sys.exit(f"ngspice failed in {', '.join(failed)}")
    return {name: (work / name / "run.log").read_text() for name in runs}


def offset(name, log):
    if re.search(r"^(Error|ERROR)", log, re.MULTILINE):
        sys.exit(f"ngspice error in {name}")
    last = figure(log, "offset_mv")
    before = figure(log, "offset_before_mv")
    # a loop still moving over its last cycle has not reached its offset
    if abs(last - before) > 0.01:
        sys.exit(f"{name}: offset moved {last - before:.4f} mV over the last cycle")
    return last, figure(log, "out_cm_v")


def main():
    env = os.environ
    work = Path(env["SIGNOFF_DIR"])

    # Mismatch samples run at the typical corner only, as the mismatch rows do.
    runs = {"nominal": None}
    if env.get("SIGNOFF_CORNER") == "tt":
        runs.update({f"seed_{seed}": seed for seed in SEEDS})
    logs = run_all(env, work, runs)

    nominal, out_cm = offset("nominal", logs["nominal"])
    print(f"offset_nominal_mv = {nominal:.4f}")
    print(f"out_cm_v = {out_cm:.4f}")
    if len(runs) > 1:
        samples = [offset(f"seed_{seed}", logs[f"seed_{seed}"])[0] for seed in SEEDS]
        for value in samples:
            print(f"offset_mv = {value:.4f}")
        print(f"offset_mean_mv = {statistics.mean(samples):.4f}")
        print(f"offset_sigma_mv = {statistics.stdev(samples):.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    main()
