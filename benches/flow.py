"""Pattern logic through the OpenROAD flow."""
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
MEASURE = ROOT / "flow" / "measure.tcl"
SDC = ROOT / "flow" / "constraint.sdc"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORES = 2
FIGURES = ["setup_slack_slow", "hold_slack_slow", "setup_slack_fast", "hold_slack_fast",
           "max_slew", "max_capacitance", "max_fanout", "antenna"]


class FlowError(Exception):
    pass


def say(text):
    print(f"flow: {text}", flush=True)


def environment():
    """The caller's environment, cleared of a parent make's flags."""
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    # Yosys's abc hangs where TMPDIR is a long path.
    env["TMPDIR"] = "/tmp"
    return env


def make(flow_home, work, targets, log):
    """Run ORFS's Makefile from the work folder, so that nothing is written beside the flow."""
    verilog = " ".join(str(path) for path in sorted((work / "rtl").glob("*.sv")))
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}", f"VERILOG_FILES={verilog}", *targets]
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=work, env=environment(), stdout=output, stderr=subprocess.STDOUT)
    return result.returncode


def tail(path, lines=25):
    text = Path(path).read_text(errors="replace").splitlines()
    return "\n".join(text[-lines:])


def variables(flow_home, work, names):
    """Values of flow variables, as the Makefile resolves them."""
    log = work / "variables.log"
    if make(flow_home, work, [f"print-{name}" for name in names], log):
        raise FlowError(f"the flow's variables could not be read:\n{tail(log)}")
    found = dict(re.findall(r"^(\w+): (.*)$", log.read_text(), re.M))
    missing = [name for name in names if not found.get(name, "").strip()]
    if missing:
        raise FlowError(f"the flow leaves {', '.join(missing)} empty")
    return {name: found[name].strip() for name in names}


def sources():
    """Modification times of the flow's own files."""
    return {path: path.stat().st_mtime_ns for path in sorted((ROOT / "flow").iterdir()) if path.is_file()}


def run_stages(flow_home, work):
    times = {}
    for stage in STAGES:
        say(f"{stage} ...")
        start = time.monotonic()
        log = work / f"make_{stage}.log"
        code = make(flow_home, work, [stage], log)
        times[stage] = time.monotonic() - start
        if code:
            raise FlowError(f"stage {stage} failed after {times[stage]:.0f} s (make exit {code}), "
                            f"log {log}:\n{tail(log)}")
        say(f"{stage} done in {times[stage]:.0f} s")
    return times


def route_drc(paths):
    """Detailed-route DRC count, from the router's report and its metric, which must agree."""
    report = Path(paths["REPORTS_DIR"]) / "5_route_drc.rpt"
    metrics = Path(paths["LOG_DIR"]) / "5_2_route.json"
    for path in (report, metrics):
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    markers = len(re.findall(r"^\s*violation type:", report.read_text(), re.M))
    metric = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if not isinstance(metric, int):
        raise FlowError(f"{metrics} holds no detailedroute__route__drc_errors")
    if metric != markers:
        raise FlowError(f"the router counts {metric} DRC violations and its report lists {markers}")
    return markers


def unannotated(text, log):
    """Fail on any driver without parasitics, except the tree's dummy loads, whose outputs are open."""
    whole = re.search(r"^Found (\d+) unannotated drivers\.\n((?:\s+\S+\n)*)", text, re.M)
    partial = re.search(r"^Found (\d+) partially unannotated drivers\.", text, re.M)
    if not whole or not partial:
        raise FlowError(f"{log} holds no parasitic annotation report")
    pins = whole.group(2).split()
    if len(pins) != int(whole.group(1)):
        raise FlowError(f"{log} lists {len(pins)} unannotated drivers where it counts {whole.group(1)}")
    signal = [pin for pin in pins if not re.fullmatch(r"clkload\d+/\w+", pin)]
    if signal or int(partial.group(1)):
        raise FlowError(f"the SPEF leaves {len(signal)} signal drivers unannotated and {partial.group(1)} "
                        f"in part, {' '.join(signal[:3])}")


def measure(paths, work):
    """Slack at both corners and the electrical and antenna checks, on the routed design with its SPEF."""
    for name in ("6_final.odb", "6_final.spef"):
        if not (Path(paths["RESULTS_DIR"]) / name).is_file():
            raise FlowError(f"{name} is missing from {paths['RESULTS_DIR']}")
    env = environment()
    env.update({key: paths[key] for key in ("RESULTS_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES")})
    env["PATTERN_SDC"] = str(SDC)
    log = work / "measure.log"
    with open(log, "w") as output:
        code = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(MEASURE)], cwd=work, env=env,
                              stdout=output, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if code:
        raise FlowError(f"openroad ended with exit {code}, log {log}:\n{tail(log)}")
    unannotated(text, log)
    found = {}
    for name, value in re.findall(r"^figure (\w+) (\S+)$", text, re.M):
        try:
            found[name] = float(value)
        except ValueError:
            raise FlowError(f"figure {name} reads {value!r}, not a number") from None
    missing = [name for name in FIGURES if name not in found or not math.isfinite(found[name])]
    if missing:
        raise FlowError(f"{log} gives no finite {', '.join(missing)}")
    # OpenSTA reports a huge slack where no path is timed at all.
    untimed = [name for name in FIGURES if "slack" in name and abs(found[name]) > 1e3]
    if untimed:
        raise FlowError(f"no path is timed for {', '.join(untimed)}")
    return found


def main():
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    flow_home = Path(os.environ["FLOW_HOME"])
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"{flow_home} holds no ORFS Makefile")
    for tool in ("make", "openroad", "yosys"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on PATH")
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise FlowError("rtl/ holds no SystemVerilog")

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    # start from an empty run, so that make redoes every stage
    for folder in ("logs", "objects", "reports", "results", "rtl"):
        shutil.rmtree(work / folder, ignore_errors=True)

    # The flow reads a copy of the RTL, because make restarts from synthesis
    # whenever a source is newer than the netlist, even in the last stage.
    (work / "rtl").mkdir()
    for path in rtl:
        shutil.copy2(path, work / "rtl")
    say(f"work folder {work}, {CORES} cores")

    paths = variables(flow_home, work, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    before = sources()
    start = time.monotonic()
    times = run_stages(flow_home, work)
    total = time.monotonic() - start

    changed = [str(path.relative_to(ROOT)) for path, stamp in sources().items() if before.get(path) != stamp]
    if changed:
        raise FlowError(f"flow files changed during the run: {', '.join(changed)}")
    for stage in STAGES:
        say(f"{stage:10s} {times[stage]:7.0f} s")
    say(f"{'total':10s} {total:7.0f} s on {CORES} cores")

    say("measuring the routed design ...")
    drc = route_drc(paths)
    figures = measure(paths, work)
    counts = {"route_drc": drc, **{name: int(figures[name]) for name in
                                   ("antenna", "max_slew", "max_capacitance", "max_fanout")}}
    for name in ("setup_slack_slow", "setup_slack_fast", "hold_slack_slow", "hold_slack_fast"):
        say(f"{name} = {figures[name]:.4f} ns")
    for name, count in counts.items():
        say(f"{name} = {count}")

    print(f"violations = {sum(counts.values())}")
    print(f"setup_slack_ns = {min(figures['setup_slack_slow'], figures['setup_slack_fast']):.4f}")
    print(f"hold_slack_ns = {min(figures['hold_slack_slow'], figures['hold_slack_fast']):.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: FAILED: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
