#!/usr/bin/env python3
"""Pattern logic benches in Icarus."""
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl"
BENCHES = ROOT / "benches" / "logic"

# Each testbench is benches/logic/<name>.sv with a top module of the same name. Optional keys:
# "sources", more files (from the project root) compiled after the RTL and before the bench,
# and "flags", more iverilog options such as -Wno-timescale for a bench with its own time
# unit. The vvp arguments may name {root}. Every bench ends with failures = N, and the reset
# bench also with reset_unknowns = N.
TESTBENCHES = [
    {"name": "tb_prbs", "args": [], "figures": ["failures"]},
    {"name": "tb_coder", "args": ["+lane_pattern={root}/tests/cases/lane_pattern.txt"], "figures": ["failures"]},
    {"name": "tb_reset", "args": [], "figures": ["failures", "reset_unknowns"]},
    {"name": "tb_loop", "args": [], "figures": ["failures"]},
    {"name": "tb_lane", "args": ["+params={root}/model/parameters_tt.txt"], "figures": ["failures"],
     "sources": ["model/sawdex_model_pkg.sv", *sorted(str(path.relative_to(ROOT)) for path in (ROOT / "model").glob("*.sv")
                                                      if path.name != "sawdex_model_pkg.sv")],
     "flags": ["-Wno-timescale"]},
]

SUMMARY = re.compile(r"^(\w+) = (-?\d+)$")
COMPILER_TROUBLE = re.compile(r"warning|sorry|error", re.I)


class BenchError(Exception):
    pass


def build_folder():
    """Build products go to $SIGNOFF_DIR under signoff, otherwise to build/logic."""
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def sources():
    """RTL files with the packages first, so that Icarus sees them before their users."""
    files = sorted(RTL.glob("*.sv"), key=lambda path: (not path.stem.endswith("_pkg"), path.name))
    if not files:
        raise BenchError(f"no SystemVerilog files in {RTL}")
    return files


def need(tool):
    path = shutil.which(tool)
    if not path:
        raise BenchError(f"{tool} is not on PATH")
    return path


def compile_bench(bench, folder):
    name = bench["name"]
    source = BENCHES / f"{name}.sv"
    if not source.is_file():
        raise BenchError(f"{name}: no testbench file {source}")
    extra = [ROOT / path for path in bench.get("sources", [])]
    missing = [str(path) for path in extra if not path.is_file()]
    if missing:
        raise BenchError(f"{name}: missing source {', '.join(missing)}")
    image = folder / f"{name}.vvp"
    command = [need("iverilog"), "-g2012", "-Wall", *bench.get("flags", []), "-o", str(image), "-s", name,
               *map(str, sources()), *map(str, extra), str(source)]
    print(f"{name}: compiling", flush=True)
    done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    output = (done.stdout + done.stderr).strip()
    if output:
        print(output, flush=True)

    # any warning counts, because Icarus reports unsupported constructs as warnings or sorry
    if done.returncode != 0 or COMPILER_TROUBLE.search(output):
        raise BenchError(f"{name}: iverilog failed (exit {done.returncode})")
    return image


def run_bench(bench, image, folder):
    name = bench["name"]
    arguments = [argument.format(root=ROOT) for argument in bench["args"]]
    print(f"{name}: running", flush=True)
    process = subprocess.Popen([need("vvp"), "-n", str(image), *arguments], cwd=folder,
                               stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    lines = []
    for line in process.stdout:
        line = line.rstrip("\n")
        lines.append(line)
        print(f"{name}: {line}", flush=True)
    errors = process.stderr.read().strip()
    process.wait()
    if errors:
        print(errors, flush=True)
        raise BenchError(f"{name}: vvp wrote to stderr")
    if process.returncode != 0:
        raise BenchError(f"{name}: vvp exit {process.returncode}")

    # the summary is the block of name = N lines at the end
    figures = {}
    for line in reversed(lines):
        match = SUMMARY.match(line.strip())
        if not match:
            break
        figures.setdefault(match.group(1), int(match.group(2)))
    missing = [figure for figure in bench["figures"] if figure not in figures]
    if missing:
        raise BenchError(f"{name}: ended without {', '.join(f'{figure} =' for figure in missing)}")
    return figures


def lint(folder):
    """Verilator lint and a generic Yosys synthesis of the RTL."""
    files = [str(path) for path in sources()]
    print("lint: verilator --lint-only -Wall", flush=True)
    done = subprocess.run([need("verilator"), "--lint-only", "-Wall", "--top-module", "sawdex_pattern", *files],
                          capture_output=True, text=True, cwd=folder)
    if done.returncode != 0 or "%Warning" in done.stderr or "%Error" in done.stderr:
        print(done.stderr, flush=True)
        raise BenchError("verilator lint failed")

    print("lint: yosys read_slang and synth", flush=True)
    script = f"read_slang {' '.join(files)} --top sawdex_pattern; synth -top sawdex_pattern; check -assert; stat"
    environment = dict(os.environ, TMPDIR="/tmp")
    done = subprocess.run([need("yosys"), "-p", script], capture_output=True, text=True, cwd=folder,
                          env=environment)
    (folder / "yosys.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"yosys failed, see {folder / 'yosys.log'}")
    if re.search(r"\$_DLATCH|\$dlatch", done.stdout):
        raise BenchError("yosys inferred a latch")
    cells = re.findall(r"^\s+(\d+) cells$", done.stdout, re.M)
    if not cells:
        raise BenchError("yosys printed no cell count")
    print(f"lint: {cells[-1]} generic cells", flush=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("names", nargs="*", help="testbenches to run, all by default")
    parser.add_argument("--lint", action="store_true", help="also run verilator lint and a yosys synthesis")
    arguments = parser.parse_args()

    known = {bench["name"]: bench for bench in TESTBENCHES}
    unknown = [name for name in arguments.names if name not in known]
    if unknown:
        parser.error(f"unknown testbench {', '.join(unknown)}")
    selected = [known[name] for name in arguments.names] or TESTBENCHES

    folder = build_folder()
    print(f"build products in {folder}", flush=True)
    problems = []
    totals = {"failures": 0, "reset_unknowns": 0}
    reported = set()

    # A failed bench does not stop the others, but no figure is printed after a failure to run.
    try:
        need("iverilog")
        need("vvp")
        if arguments.lint:
            lint(folder)
    except BenchError as problem:
        problems.append(str(problem))
    if not problems:
        for bench in selected:
            try:
                figures = run_bench(bench, compile_bench(bench, folder), folder)
            except BenchError as problem:
                problems.append(str(problem))
                continue
            for figure in totals:
                if figure in figures:
                    totals[figure] += figures[figure]
                    reported.add(figure)

    # a partial run prints only the figures that its benches gave
    if not problems and not arguments.names:
        problems += [f"no testbench reported {figure}" for figure in totals if figure not in reported]
    if problems:
        for problem in problems:
            print(f"logic: {problem}", file=sys.stderr)
        sys.exit(1)

    for figure in totals:
        if figure in reported:
            print(f"{figure} = {totals[figure]}")


if __name__ == "__main__":
    main()
