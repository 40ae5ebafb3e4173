"""Long model records: 8b/10b-coded PRBS15 through the lane model at each corner, and its voltage margin."""
import argparse
import csv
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
from sawdex import eye  # noqa: E402

spec = importlib.util.spec_from_file_location("model", ROOT / "benches" / "model.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)
lane = model.lane

FITTED = ROOT / "build" / "signoff" / "sawdex.sim.model_fit" / "spec" / "model_fit"
MISMATCH = {"slicer": "slicer_offset", "rxamp": "rx_offset"}
WORK = ROOT / "build" / "model_long"
REPORT = ROOT / "doc" / "model_long.md"
MARGIN_LIMIT = 100e-3
MARGIN_STEPS = 8
THIN = 10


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
    return [str(WORK / "obj_dir" / "lane_model")]


def offset_sigma(bench, row):
    """Sigma of an offset row over its mismatch samples, from a signoff sim run of its bench at tt."""
    path = ROOT / "build" / "signoff" / f"sawdex.sim.{bench}" / "spec" / "values.csv"
    if not path.is_file():
        raise RuntimeError(f"{path} is missing: run 'signoff sim signoff/sawdex.toml {bench} --corner tt "
                           f"--samples 30 -j 2' first")
    with open(path, newline="") as file:
        rows = [line for line in csv.DictReader(file)
                if line["row"] == row and line["where"] == "tt, sigma of 30 samples"]
    if len(rows) != 1 or rows[0]["unit"] != "mV":
        raise RuntimeError(f"{path} holds no sigma of 30 samples in mV for {row}")
    return float(rows[0]["value"]) * 1e-3


def corner_fit(corner):
    """The fitted parameters of one corner and the delay from launch to the clock crossing."""
    parameters = FITTED / corner / "model_parameters.txt"
    log = FITTED / corner / "command.log"
    if not log.is_file() or "eye_height_mv = " not in log.read_text() or not parameters.is_file():
        raise RuntimeError(f"{parameters} is missing: fit the model with "
                           f"'signoff sim signoff/sawdex.toml model_fit --corner {corner} -j 2' first")
    delays = [float(line.split()[2]) for line in parameters.read_text().splitlines()
              if line.startswith("sample_delay ")]
    if len(delays) != 1:
        raise RuntimeError(f"{parameters} holds no single sample_delay")
    return parameters, delays[0]


def corner_record(simulator, corner, near):
    """Eyes and errors of both ends at one corner, and the threshold shifts either way that keep them error-free."""
    parameters, sample_delay = corner_fit(corner)
    folder = WORK / corner
    folder.mkdir(parents=True, exist_ok=True)
    half = len(near) // 2
    received = {"near": near[half:] + near[:half], "far": near}
    sent = {"near": near, "far": received["near"]}
    start = lane.LEAD_BITS * model.PERIOD

    # clock the slicers where the model bench clocked them on the lane pattern, and count every bit
    first = start + sample_delay
    crossings = first + model.PERIOD * np.arange(len(near))

    def errors(record):
        return sum(lane.slicer_errors(record["time"], record[f"{end}_even"], record[f"{end}_odd"], crossings,
                                      received[end], model.PERIOD) for end in lane.ENDS)

    record = model.run_model(simulator, folder, parameters, sent, {"near": first, "far": first}, "error_pass")
    result = {"errors": errors(record), "height": np.inf, "width": np.inf}
    for end in lane.ENDS:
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
    del record

    # bisect each way between a shift without errors and one with, a fixed number of steps
    result["margins"] = []
    for sign, name in ((1, "up"), (-1, "down")):
        def shifted(shift):
            extra = [f"+threshold_mv={sign * shift * 1e3:.4f}", f"+every={THIN}"]
            return errors(model.run_model(simulator, folder, parameters, sent, {"near": first, "far": first},
                                          f"shift_{name}", extra))

        if result["errors"]:
            result["margins"].append(0.0)
            continue
        if shifted(MARGIN_LIMIT) == 0:
            raise RuntimeError(f"{corner}: a shift of {MARGIN_LIMIT * 1e3:g} mV {name} makes no error")
        passing, _ = model.bisect_shift(shifted, MARGIN_LIMIT, MARGIN_STEPS)
        print(f"{corner}: no error with the threshold up to {passing * 1e3:.1f} mV {name}", flush=True)
        result["margins"].append(passing)
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", help="corners with commas between them, as signoff sim takes them")
    parser.add_argument("--symbols", type=int, default=32767 // 8,
                        help="coded bytes of the record, one PRBS15 period by default")
    args = parser.parse_args()
    args.corners = args.corners.split(",")

    # combine the receive amplifier's output offset and the slicer's input offset from their mismatch runs
    sigmas = {bench: offset_sigma(bench, row) for bench, row in MISMATCH.items()}
    combined = float(np.sqrt(sum(sigma ** 2 for sigma in sigmas.values())))
    print("offset sigma at tt over 30 samples: " + ", ".join(f"{bench} {sigma * 1e3:.2f} mV"
                                                             for bench, sigma in sigmas.items())
          + f", combined {combined * 1e3:.2f} mV", flush=True)

    near = make_pattern.pattern(args.symbols, order=15)
    print(f"record: {len(near)} bits of 8b/10b-coded PRBS15, the far end half a record ahead", flush=True)
    simulator = build()
    rows = []
    for corner in args.corners:
        result = corner_record(simulator, corner, near)
        height = f"{result['height'] * 1e3:.1f}" if result["height"] > 0 else "closed"
        up, down = result["margins"]
        print(f"{corner}: voltage margin {min(up, down) * 1e3:.1f} mV against three sigma of "
              f"{3 * combined * 1e3:.1f} mV", flush=True)
        rows.append(f"| {corner} | {len(near)} | {height} | {result['width']:.3f} | {result['errors']} | "
                    f"{up * 1e3:.1f} | {down * 1e3:.1f} | {min(up, down) * 1e3:.1f} | {3 * combined * 1e3:.1f} |")

    # record the figures beside the runs that made them
    step = MARGIN_LIMIT / 2 ** MARGIN_STEPS
    fitted = ", ".join(f"build/signoff/sawdex.sim.model_fit/spec/model_fit/{corner}" for corner in args.corners)
    sigma_text = " and ".join(f"{sigma * 1e3:.2f} mV from {bench}" for bench, sigma in sigmas.items())
    REPORT.write_text(
        "# Long model records\n\n"
        "Generated by benches/model_long.py, the last step of `make model-long`, do not edit.\n\n"
        f"The lane model, fitted at each corner by a `signoff sim` run of the model_fit bench ({fitted}), ran "
        f"{len(near)} bits of 8b/10b-coded PRBS15 in each direction at once, the far end half a record "
        "ahead, in Verilator. The eyes are the worse of the two ends at the slicer input, measured with "
        "the project's eye code. The slicers are clocked as the transistor lane clocks its own, "
        f"{lane.APERTURE * 1e12:.0f} ps after the eye centres that the model bench found on the 130-bit lane "
        "pattern, and every bit is counted. These figures come from the model, not from transistors.\n\n"
        "The threshold of all four slicers is then shifted up and down together (`+threshold_mv`), each "
        f"way by bisection in {MARGIN_STEPS} steps from a shift of {MARGIN_LIMIT * 1e3:g} mV, which must make errors. "
        f"The margin is the largest shift without an error, to within {step * 1e3:.2f} mV, and the voltage "
        "margin is the smaller of the two. Beside it stands three sigma of the receive amplifier's output "
        "offset and the slicer's input offset combined, whose sigmas come from `signoff sim` runs of the rxamp "
        f"and slicer benches at tt with 30 mismatch samples each: {sigma_text}.\n\n"
        "| corner | bits a direction | eye height (mV) | eye width (UI) | errors, both directions | "
        "margin up (mV) | margin down (mV) | voltage margin (mV) | three sigma of offset (mV) |\n"
        "|---|---|---|---|---|---|---|---|---|\n" + "\n".join(rows) + "\n")
    print(f"wrote {REPORT}")


if __name__ == "__main__":
    main()
