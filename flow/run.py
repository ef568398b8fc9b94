#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run.py  uvov_ctrl through ORFS, then slack per corner
# ------------------------------------------------------------------------------

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
BUILD = ROOT / "build/flow"
DESIGN = "uvov_ctrl"
PLATFORM = "sky130hd"

FLOW_MINUTES = 15
STA_MINUTES = 3

# Each corner pairs its Liberty with the matching extraction rules.
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "max"),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "min"),
}

STA_SCRIPT = """\
read_db         {odb}
read_liberty    {liberty}
read_sdc        {sdc}
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
write_spef      {spef}
read_spef       {spef}

check_setup -verbose
report_parasitic_annotation -report_unannotated
write_sdc       {written_sdc}
report_checks   -path_delay max -digits 4
report_checks   -path_delay min -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class FlowError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Report readers
# ------------------------------------------------------------------------------


def worst_slack(text, kind):
    """Worst slack in ns from report_worst_slack -max or -min output."""
    pattern = re.compile(r"^worst slack " + kind + r" (\S+)\s*$", re.MULTILINE)
    found = pattern.findall(text)
    if len(found) != 1:
        raise FlowError(f"expected one 'worst slack {kind}' line, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise FlowError(f"worst slack {kind} is not a number: {found[0]}") from None
    if abs(value) > 1e20:
        raise FlowError(f"worst slack {kind} is unbounded: no path is timed")
    return value


def derate_percent(sdc_text):
    """Global early and late derate, in percent, from write_sdc output."""
    factors = {}
    for line in sdc_text.splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        match = re.fullmatch(r"set_timing_derate -(early|late) ([0-9.]+)\s*", line)
        if not match:
            raise FlowError(f"derate not applied to every delay: {line}")
        factors[match.group(1)] = float(match.group(2))
    if set(factors) != {"early", "late"}:
        raise FlowError("early and late derates are not both set")
    early = (1.0 - factors["early"]) * 100
    late = (factors["late"] - 1.0) * 100
    return round(min(early, late), 6)


def route_violations(metrics_text):
    """Violation count left by the detailed router, from its metrics."""
    try:
        metrics = json.loads(metrics_text)
        count = metrics["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"no detailed-route violation count: {error}") from None
    if not isinstance(count, int) or count < 0:
        raise FlowError(f"violation count is not a count: {count!r}")
    return count


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------


def environment():
    env = dict(os.environ)
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not env.get(name):
            raise FlowError(f"{name} is not set")

    # yosys-abc hangs under a long TMPDIR, so the flow gets a short one.
    env["TMPDIR"] = "/tmp"
    return env


def run(command, log, cwd, env, minutes):
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, cwd=cwd, env=env, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} timed out, see {log}") from None
    if result.returncode != 0:
        tail = "".join(Path(log).read_text().splitlines(True)[-20:])
        raise FlowError(f"{command[0]} failed, see {log}\n{tail}")
    return Path(log).read_text()


def run_flow(env):
    shutil.rmtree(BUILD, ignore_errors=True)
    BUILD.mkdir(parents=True)
    command = ["make", "-f", f"{env['FLOW_HOME']}/Makefile",
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={BUILD}"]
    run(command, BUILD / "flow.log", BUILD, env, FLOW_MINUTES)


def run_corner(corner, env):
    liberty, rules = CORNERS[corner]
    pdk = Path(env["PDK_ROOT"]) / "sky130A"
    folder = BUILD / "sta" / corner
    folder.mkdir(parents=True, exist_ok=True)
    script = folder / "sta.tcl"
    written_sdc = folder / "read.sdc"
    script.write_text(STA_SCRIPT.format(
        odb=BUILD / f"results/{PLATFORM}/{DESIGN}/base/6_final.odb",
        liberty=pdk / "libs.ref/sky130_fd_sc_hd/lib" / liberty,
        sdc=FLOW / "constraint.sdc",
        rules=pdk / f"libs.tech/openlane/rules.openrcx.sky130A.{rules}.calibre",
        spef=folder / f"{DESIGN}.spef",
        written_sdc=written_sdc))

    text = run(["openroad", "-no_init", "-exit", str(script)],
               folder / "sta.log", folder, env, STA_MINUTES)
    if re.search(r"^\[ERROR", text, re.MULTILINE):
        raise FlowError(f"openroad reported an error, see {folder / 'sta.log'}")
    return {
        "setup": worst_slack(text, "max"),
        "hold": worst_slack(text, "min"),
        "derate": derate_percent(written_sdc.read_text()),
    }


def main():
    env = environment()
    run_flow(env)

    metrics = BUILD / f"logs/{PLATFORM}/{DESIGN}/base/5_2_route.json"
    violations = route_violations(metrics.read_text())

    slack = {corner: run_corner(corner, env) for corner in CORNERS}
    derates = {slack[corner]["derate"] for corner in CORNERS}
    if len(derates) != 1:
        raise FlowError(f"corners were timed with different derates: {derates}")

    print(f"route_violations = {violations}")
    print(f"derate_pct = {derates.pop():g}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {slack[corner]['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slack[corner]['hold']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
