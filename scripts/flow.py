"""lilcap_trim through the kit's OpenROAD flow, timed after routing at the slow and the fast corner."""

import itertools
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
STAGES = Path("ihp-sg13g2") / "lilcap_trim" / "base"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FLOW_SECONDS = 900
STA_SECONDS = 300

VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", re.M)
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
DERATE_FLAGS = {
    "-early": ("side", "early"), "-late": ("side", "late"),
    "-cell_delay": ("kind", "cell_delay"), "-net_delay": ("kind", "net_delay"), "-cell_check": ("kind", "cell_check"),
    "-clock": ("path", "clock"), "-data": ("path", "data"),
    "-rise": ("edge", "rise"), "-fall": ("edge", "fall"),
}
DERATE_SCOPE = {
    "side": ("early", "late"),
    "kind": ("cell_delay", "net_delay", "cell_check"),
    "path": ("clock", "data"),
    "edge": ("rise", "fall"),
}


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} reads '{text}', no number") from None
    # OpenSTA reports an unconstrained design as a slack of about 1e30
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{what} reads {text}, so nothing was timed")
    return value


def route_violations(log):
    """Violations left by the last iteration of detailed routing, from its log."""
    counts = VIOLATIONS.findall(log)
    if not counts:
        raise FlowError("the detailed routing log has no count of violations")
    if not counts[-1].isdigit():
        raise FlowError(f"the detailed routing log counts '{counts[-1]}' violations")
    return int(counts[-1])


def worst_slacks(report):
    """(setup, hold) worst slack in ns, from report_worst_slack -max and -min."""
    found = {}
    for side, text in WORST_SLACK.findall(report):
        if side in found:
            raise FlowError(f"the timing report has two worst {side} slacks")
        found[side] = number(text, f"worst {side} slack")
    missing = {"max", "min"} - set(found)
    if missing:
        raise FlowError(f"the timing report has no worst {' or '.join(sorted(missing))} slack")
    return found["max"], found["min"]


def worst(slacks):
    if not slacks:
        raise FlowError("no corner was timed")
    return min(slacks)


def derate_pct(sdc):
    """The smallest on-chip-variation derate on cell and net delays, early and late, from write_sdc's lines."""
    factors = {}
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        chosen = {}
        for word in words[1:-1]:
            if word not in DERATE_FLAGS:
                raise FlowError(f"unread derate line: {line.strip()}")
            group, name = DERATE_FLAGS[word]
            chosen.setdefault(group, []).append(name)
        if len(words) < 3 or len(chosen.get("side", [])) != 1:
            raise FlowError(f"unread derate line: {line.strip()}")
        factor = number(words[-1], "a derate")
        scope = [chosen.get(group, names) for group, names in DERATE_SCOPE.items()]
        for key in itertools.product(*scope):
            factors[key] = factor

    margins = []
    for key in itertools.product(*(names for group, names in DERATE_SCOPE.items() if group != "kind")):
        side, path, edge = key
        for kind in ("cell_delay", "net_delay"):
            factor = factors.get((side, kind, path, edge))
            if factor is None:
                raise FlowError(f"no {side} derate on {kind} of {path} {edge}")
            margins.append(100 * (1 - factor) if side == "early" else 100 * (factor - 1))
    return round(min(margins), 6)


def design_area(text):
    """(cell area, core area) in um2, from the flow's last 'Design area' line."""
    found = re.findall(r"^Design area (\d+(?:\.\d+)?) um\^2 (\d+(?:\.\d+)?)% utilization", text, re.M)
    if not found:
        raise FlowError("the flow's report has no design area")
    cells, utilization = (float(value) for value in found[-1])
    if utilization <= 0:
        raise FlowError("the flow's report gives no utilization")
    return cells, cells / (utilization / 100)


def run(command, log, seconds, **settings):
    environment = {**os.environ, **settings}
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment,
                                    timeout=seconds)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{command[0]} ran past {seconds} s, see {log}") from None
    except OSError as error:
        raise FlowError(f"{command[0]} did not start: {error}") from None
    if result.returncode != 0:
        raise FlowError(f"{command[0]} stopped with exit code {result.returncode}, see {log}")
    return Path(log).read_text(errors="replace")


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def flow(work):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # abc hangs with a long TMPDIR
    scratch = tempfile.mkdtemp(prefix="lt", dir="/tmp")
    try:
        run(["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
             "NUM_CORES=2", "finish"], work / "flow.log", FLOW_SECONDS, TMPDIR=scratch)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)


def timing(work, corner):
    results = work / "results" / STAGES
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")
    written = work / f"sta_{corner}.sdc"
    written.unlink(missing_ok=True)
    report = run(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(FLOW / "sta.tcl")],
                 work / f"sta_{corner}.log", STA_SECONDS,
                 LILCAP_LIBERTY=str(FLOW_HOME / "platforms" / "ihp-sg13g2" / "lib" / LIBERTY[corner]),
                 LILCAP_ODB=str(results / "6_final.odb"), LILCAP_SPEF=str(results / "6_final.spef"),
                 LILCAP_SDC=str(FLOW / "lilcap_trim.sdc"), LILCAP_SDC_OUT=str(written))
    if re.search(r"^\[ERROR ", report, re.M):
        raise FlowError(f"openroad reported an error at the {corner} corner, see {work / f'sta_{corner}.log'}")
    return worst_slacks(report), derate_pct(read(written))


def main(argv):
    if len(argv) > 1:
        work = Path(argv[1])
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
    else:
        work = ROOT / "build" / "flow"
    work = work.resolve()

    start = time.monotonic()
    try:
        flow(work)

        violations = route_violations(read(work / "logs" / STAGES / "5_2_route.log"))
        print(f"route_violations = {violations}", flush=True)

        # one corner loaded at a time
        corners = {corner: timing(work, corner) for corner in LIBERTY}
        setup = worst([slacks[0] for slacks, derate in corners.values()])
        hold = worst([slacks[1] for slacks, derate in corners.values()])
        derate = min(derate for slacks, derate in corners.values())
        cells, core = design_area(read(work / "logs" / STAGES / "6_report.log"))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"derate_pct = {derate:g}")
    print(f"cell_area_um2 = {cells:.0f}")
    print(f"core_area_um2 = {core:.0f}")
    print(f"flow: {time.monotonic() - start:.0f} s in {work}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
