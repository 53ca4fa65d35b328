import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
THREADS = 2
CORNERS = ("slow", "fast")


def fail(message):
    print(f"flow_seq: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, cwd, env):
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=output,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if result.returncode:
        lines = log.read_text(errors="replace").splitlines()
        print("\n".join(lines[-30:]), file=sys.stderr)
        fail(f"{command[0]} exited with {result.returncode}, see {log}")


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        fail(f"{what} is {value!r}, not a number")
    return value


def metric(path, key):
    if not path.is_file():
        fail(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        fail(f"{path} is not JSON: {error}")
    if key not in metrics:
        fail(f"{path} has no {key}")
    return number(metrics[key], f"{key} in {path}")


def typical_power(report):
    if not report.is_file():
        fail(f"{report} is missing")
    lines = report.read_text().splitlines()
    try:
        start = lines.index("finish report_power")
        start = lines.index("Corner: typ", start)
    except ValueError:
        fail(f"{report} has no power report at the typical corner")
    for line in lines[start + 1:]:
        if line.startswith("Corner:"):
            break
        words = line.split()
        if words and words[0] == "Total":
            try:
                return number(float(words[4]), "the typical total power")
            except (IndexError, ValueError):
                fail(f"unreadable power line in {report}: {line!r}")
    fail(f"{report} has no total power at the typical corner")


def corner_liberty(flow, out, env):
    names = [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    result = subprocess.run(flow + [f"print-{name}" for name in names], cwd=out, env=env,
                            capture_output=True, text=True, stdin=subprocess.DEVNULL)
    if result.returncode:
        fail(f"the flow could not list its corners: {result.stderr.strip()}")
    found = dict(line.split(": ", 1) for line in result.stdout.splitlines() if ": " in line)
    liberty = {}
    for corner, name in zip(CORNERS, names):
        files = found.get(name, "").split()
        if len(files) != 1 or not Path(files[0]).is_file():
            fail(f"{name} is {files}, not one Liberty file")
        liberty[corner] = files[0]
    return liberty


def corner_slack(corner, liberty, results, out, env):
    figures = out / f"slack_{corner}.txt"
    figures.unlink(missing_ok=True)
    corner_env = dict(env,
                      COQUILL_LIBERTY=liberty,
                      COQUILL_RESULTS=str(results),
                      COQUILL_SDC=str(ROOT / "flow/constraint.sdc"),
                      COQUILL_FIGURES=str(figures))
    run(["openroad", "-no_init", "-no_splash", "-threads", str(THREADS), "-exit",
         str(ROOT / "flow/corner.tcl")], out / f"sta_{corner}.log", out, corner_env)
    if not figures.is_file():
        fail(f"{figures} was not written")
    slack = {}
    for line in figures.read_text().splitlines():
        name, _, value = line.partition(" ")
        try:
            slack[name] = number(float(value), f"{name} at {corner}")
        except ValueError:
            fail(f"unreadable line in {figures}: {line!r}")
    if set(slack) != {"setup_slack_ns", "hold_slack_ns"}:
        fail(f"{figures} holds {sorted(slack)}")
    # OpenSTA gives a slack of about 1e30 where it found no path.
    for name, value in slack.items():
        if abs(value) > 1e6:
            fail(f"no path was timed for {name} at {corner}")
    return slack


def main():
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set")
    env = dict(os.environ)
    env["FLOW_HOME"] = env.get("FLOW_HOME") or "/opt/orfs/flow"
    flow_home = Path(env["FLOW_HOME"])

    out = Path(env.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    work = out / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    logs = work / "logs/sky130hd/coquill_seq/base"
    results = work / "results/sky130hd/coquill_seq/base"

    # FLOW
    flow = ["make", "-f", str(flow_home / "Makefile"), f"FLOW_HOME={flow_home}",
            f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}", f"WORK_HOME={work}", f"NUM_CORES={THREADS}"]
    run(flow + ["finish"], out / "flow.log", out, env)

    # ROUTING AND ANTENNA CHECKS
    # Both are the counts after the router's last iteration and antenna repair.
    route = logs / "5_2_route.json"
    figures = {
        "drc_violations": int(metric(route, "detailedroute__route__drc_errors")),
        "antenna_violations": int(metric(route, "detailedroute__antenna__violating__nets")),
    }

    # SLACK AT EACH CORNER
    # Each corner is timed with the Liberty that the flow repaired it with.
    for corner, liberty in corner_liberty(flow, out, env).items():
        slack = corner_slack(corner, liberty, results, out, env)
        figures[f"setup_slack_{corner}_ns"] = round(slack["setup_slack_ns"], 4)
        figures[f"hold_slack_{corner}_ns"] = round(slack["hold_slack_ns"], 4)

    # DATASHEET
    # Core and die area and the standard cells less the taps (fillers are not
    # counted) from the final report's metrics. The power metric holds only
    # the last corner, so the typical total is read from the report's text,
    # with the flow's default switching activity.
    report = logs / "6_report.json"
    figures["core_area_um2"] = round(metric(report, "finish__design__core__area"), 1)
    figures["die_area_um2"] = round(metric(report, "finish__design__die__area"), 1)
    figures["cell_count"] = int(metric(report, "finish__design__instance__count")
                                - metric(report, "finish__design__instance__count__class:tap_cell"))
    figures["power_uw"] = round(typical_power(work / "reports/sky130hd/coquill_seq/base/6_finish.rpt") * 1e6, 3)

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
