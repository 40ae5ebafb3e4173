"""Long model records: 8b/10b-coded PRBS15 through the lane model at each corner."""
import argparse
import importlib.util
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import make_pattern  # noqa: E402
from sawdex import errors, eye, wrdata  # noqa: E402

spec = importlib.util.spec_from_file_location("model", ROOT / "benches" / "model.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)
lane = model.lane

WORK = ROOT / "build" / "model_long"
FITTED = WORK
REPORT = ROOT / "doc" / "model_long.md"
COLUMNS = ["time", "near_in", "far_in", "near_even", "near_odd", "far_even", "far_odd"]


def build():
    """Build the lane model and its testbench with Verilator."""
    if shutil.which("verilator") is None:
        raise RuntimeError("verilator is not installed")
    WORK.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()
    done = subprocess.run(["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                           "--top-module", "tb_lane_model", "-o", "lane_model", "-Mdir", str(WORK / "obj_dir"),
                           *map(str, model.MODEL_SOURCES), str(model.MODEL_BENCH)],
                          capture_output=True, text=True)
    (WORK / "verilator.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise RuntimeError(f"verilator failed, see {WORK / 'verilator.log'}")
    print(f"verilator: built the model in {time.monotonic() - began:.0f} s", flush=True)
    return WORK / "obj_dir" / "lane_model"


def run(binary, folder, parameters, near, far, falls, name):
    """Run the model on one record, both ends sending."""
    (folder / f"{name}_near.txt").write_text("".join(map(str, near)) + "\n")
    (folder / f"{name}_far.txt").write_text("".join(map(str, far)) + "\n")
    stop = (lane.LEAD_BITS + len(near) + int(np.ceil(lane.line_delay() / model.PERIOD)) + lane.GUARD_BITS) \
        * model.PERIOD
    began = time.monotonic()
    done = subprocess.run([str(binary), f"+params={parameters}", f"+near={folder / f'{name}_near.txt'}",
                           f"+far={folder / f'{name}_far.txt'}", f"+out={folder / f'{name}.dat'}",
                           f"+start_ps={lane.LEAD_BITS * model.PERIOD * 1e12:.0f}", f"+stop_ps={stop * 1e12:.0f}",
                           f"+near_fall_ps={falls['near'] * 1e12:.1f}", f"+far_fall_ps={falls['far'] * 1e12:.1f}"],
                          capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or "model done" not in done.stdout:
        raise RuntimeError(f"{name}: the model run failed, see {folder / f'{name}.log'}")
    print(f"{name}: {len(near)} bits in {time.monotonic() - began:.0f} s", flush=True)
    return wrdata.read(folder / f"{name}.dat", COLUMNS)


def corner_record(binary, corner, near):
    """Eyes and errors of both ends at one corner."""
    parameters = FITTED / corner / "model_parameters.txt"
    log = FITTED / corner / "command.log"
    if not log.is_file() or "eye_height_mv = " not in log.read_text() or not parameters.is_file():
        raise RuntimeError(f"{parameters} is missing: fit the model with "
                           f"'signoff sim signoff/sawdex.toml model --corner {corner}' first")
    folder = WORK / corner
    folder.mkdir(parents=True, exist_ok=True)
    half = len(near) // 2
    received = {"near": near[half:] + near[:half], "far": near}
    start = lane.LEAD_BITS * model.PERIOD

    # clock the slicers where the model bench found the lane pattern's eye centres, and count every bit
    sample_delay = next(float(line.split()[2]) for line in parameters.read_text().splitlines()
                        if line.startswith("sample_delay "))
    first = start + sample_delay
    record = run(binary, folder, parameters, near, received["near"], {"near": first, "far": first}, "error_pass")
    result = {"errors": 0, "height": np.inf, "width": np.inf}
    for end in lane.ENDS:
        sample_times = first + model.PERIOD * np.arange(len(near))
        for parity, column in ((0, "even"), (1, "odd")):
            chosen = slice(parity, None, 2)
            count, _ = errors.count(record["time"], record[f"{end}_{column}"],
                                    sample_times[chosen] + lane.READ_AFTER * model.PERIOD,
                                    np.asarray(received[end])[chosen])
            result["errors"] += count

        # a long record may close the eye, which the eye code refuses to measure
        try:
            final = eye.measure(record["time"], record[f"{end}_in"], model.PERIOD, start, received[end])
        except ValueError as error:
            if "closed" not in str(error):
                raise
            print(f"{corner} {end} end: the eye is closed", flush=True)
            result["height"] = result["width"] = 0.0
            continue
        result["height"] = min(result["height"], final.height)
        result["width"] = min(result["width"], final.width)
        print(f"{corner} {end} end: eye {final.height * 1e3:.1f} mV, {final.width:.3f} UI", flush=True)
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="+")
    parser.add_argument("--symbols", type=int, default=32767 // 8,
                        help="coded bytes of the record, one PRBS15 period by default")
    args = parser.parse_args()
    near = make_pattern.pattern(args.symbols, order=15)
    print(f"record: {len(near)} bits of 8b/10b-coded PRBS15, the far end half a record ahead", flush=True)
    binary = build()
    rows = []
    for corner in args.corners:
        result = corner_record(binary, corner, near)
        height = f"{result['height'] * 1e3:.1f}" if result["height"] > 0 else "closed"
        rows.append(f"| {corner} | {len(near)} | {height} | {result['width']:.3f} | {result['errors']} |")

    # record the figures beside the run that made them
    fitted = ", ".join(f"build/model_long/{corner}" for corner in args.corners)
    REPORT.write_text(
        "# Long model records\n\n"
        "Generated by benches/model_long.py, the last step of `make model-long`, do not edit.\n\n"
        f"The lane model, fitted at each corner by a `signoff sim` run of the model bench (kept in {fitted}), ran "
        f"{len(near)} bits of 8b/10b-coded PRBS15 in each direction at once, the far end half a record "
        "ahead, in Verilator. The eyes are the worse of the two ends at the slicer input, measured with "
        "the project's eye code, and the errors are counted with the slicers clocked where the model bench "
        "found the eye centres of the 130-bit lane pattern (sample_delay). "
        "These figures come from the model, not from transistors.\n\n"
        "| corner | bits a direction | eye height (mV) | eye width (UI) | errors, both directions |\n"
        "|---|---|---|---|---|\n" + "\n".join(rows) + "\n")
    print(f"wrote {REPORT}")


if __name__ == "__main__":
    main()
