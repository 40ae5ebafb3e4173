"""Known answer of the lane model against mismatch samples of the transistor lane."""
import argparse
import importlib.util
import json
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from sawdex import errors, eye, latch, wrdata  # noqa: E402

spec = importlib.util.spec_from_file_location("model", ROOT / "benches" / "model.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)
lane = model.lane

PERIOD = 100e-12
GRID_STEP = 1e-12
PHASES = ("even", "odd")
PROBE = ROOT / "build" / "signoff" / "known_answer"
NOMINAL = ROOT / "build" / "signoff" / "known_answer_nominal"
FITTED = ROOT / "build" / "signoff" / "sawdex.sim.model_fit" / "spec" / "model_fit" / "tt"
WORK = ROOT / "build" / "model_known_answer"
PREAMP_POLES = np.arange(5e-12, 61e-12, 1e-12)
PREAMP_DELAYS = np.arange(0.0, 21e-12, 1e-12)
TRACK_POLES = np.arange(0.0, 41e-12, 2e-12)
TRACK_DELAYS = np.arange(0.0, 41e-12, 2e-12)
TRACK_FROM = 0.4
TRACK_GUARD = 5e-12
TRACK_LINEAR = 60e-3
TRACK_DECAYS = (10e-12, 20e-12, 40e-12)
MISSING_LIMIT = 100e-3
MISSING_STEPS = 8
INNER = [f"v(x{end}.x{phase}.{node})" for end in lane.ENDS for phase in PHASES for node in ("ap", "an")]


def slicer_input(record, end):
    return record[f"v(x{end}.outp)"] - record[f"v(x{end}.outn)"]


def held(record, end, phase):
    letter = phase[0]
    return record[f"v({end}_rx{letter}p)"] - record[f"v({end}_rx{letter}n)"]


def preamp_output(record, end, phase):
    return record[f"v(x{end}.x{phase}.ap)"] - record[f"v(x{end}.x{phase}.an)"]


def wrong_bits(time_axis, record, end, centres, bits):
    """Indices of the bits that an end's even and odd slicers decide wrongly, each read late in its hold."""
    bits = np.asarray(bits)
    wrong = []
    for parity, phase in enumerate(PHASES):
        chosen = np.arange(parity, bits.size, 2)
        found = errors.count(time_axis, held(record, end, phase), centres[chosen] + lane.READ_AFTER * PERIOD,
                             bits[chosen])
        wrong += [int(index) for index in chosen[found.decisions != bits[chosen]]]
    return sorted(wrong)


def slicer_offsets(grid, record, end, fall, window):
    """Input-referred offsets of one end's slicers, fitted from their preamplifier and tracking outputs.

    The preamplifier's output is fitted to the slicer input, and the latch output to the
    preamplifier's output late in each tracking phase, with the last decision as a second
    regressor, because the tracking loads clear it only in part.
    """
    into = np.interp(grid, record["time"], slicer_input(record, end))
    found = {}
    for parity, phase in enumerate(PHASES):
        preamp = np.interp(grid, record["time"], preamp_output(record, end, phase))
        output = np.interp(grid, record["time"], held(record, end, phase))

        # preamplifier against the slicer input over the whole window
        first = latch.fit_follower(grid, into, preamp, PREAMP_POLES, PREAMP_DELAYS, window=window)

        # latch output against the preamplifier late in each tracking phase, after the decision it held
        crossings = fall + parity * PERIOD + 2 * PERIOD * np.arange(-2, int((grid[-1] - fall) / (2 * PERIOD)) + 2)
        since = (grid[:, None] - crossings[None, :])
        tracking = np.any((since > (1 + TRACK_FROM) * PERIOD) & (since < 2 * PERIOD - TRACK_GUARD), axis=1)
        decided = np.sign(np.interp(crossings + lane.READ_AFTER * PERIOD, record["time"], held(record, end, phase)))
        index = np.clip(np.searchsorted(crossings + PERIOD, grid) - 1, 0, crossings.size - 1)
        since_track = grid - (crossings[index] + PERIOD)
        memory = np.column_stack([decided[index]] + [decided[index] * np.exp(-since_track / decay)
                                                     for decay in TRACK_DECAYS])
        linear = np.abs(preamp) < TRACK_LINEAR
        second = latch.fit_follower(grid, preamp, output, TRACK_POLES, TRACK_DELAYS,
                                    window=tracking & linear & window, extra=memory)
        found[phase] = {"preamp_gain": first.gain, "preamp_pole_ps": first.pole * 1e12,
                        "preamp_offset_mv": first.offset * 1e3, "preamp_residual_mv": first.residual * 1e3,
                        "track_gain": second.gain, "track_offset_mv": second.offset * 1e3,
                        "track_residual_mv": second.residual * 1e3,
                        "offset_mv": (first.offset + second.offset / first.gain) * 1e3}
    return found


def probe(samples):
    """Run the lane's eye search and one counted pass with the slicers' inner nodes saved, and fit each end's offsets.

    The lane bench repeats its counted pass until the centres stay put, so the probe's pass
    is the lane's own only where analyse finds the centre within lane.PLACEMENT_TOLERANCE.
    """
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    sample = re.search(r"_sample_(\d+)$", folder.name)
    if sample and int(sample.group(1)) not in samples:
        print(f"{folder.name}: not a known-answer sample, so the lane is not run here")
        return
    bits = lane.pattern()
    stop = lane.record_stop(len(bits), PERIOD)
    saved = lane.SAVED + INNER

    # find each end's eye centre as the lane bench does, then clock the slicers there
    print(f"{folder.name}: pass 1, eye search", flush=True)
    eyes = lane.search_eyes(folder, bits, PERIOD, stop, vdd)
    falls = {end: eyes[end].first_sample + lane.APERTURE for end in lane.ENDS}
    print(f"{folder.name}: pass 2, slicers clocked at the eye centres, inner nodes saved", flush=True)
    text, _ = lane.deck(bits, PERIOD, stop, falls, vdd, saved=saved)
    lane.simulate("error_pass", text, folder, stop, saved=saved)

    (folder / "falls.json").write_text(json.dumps({end: falls[end] for end in lane.ENDS}) + "\n")
    analyse(folder)


def analyse(folder):
    """List the wrong bits of a probe run and fit the offsets over each end's received bits."""
    bits = lane.pattern()
    received = lane.received_bits(bits)
    start = lane.LEAD_BITS * PERIOD
    falls = json.loads((folder / "falls.json").read_text())
    record = wrdata.read(folder / "error_pass.dat", ["time", *lane.SAVED, *INNER])
    result = {"falls_ps": {end: falls[end] * 1e12 for end in lane.ENDS}, "ends": {}}
    total = 0
    for end in lane.ENDS:
        final = eye.measure(record["time"], slicer_input(record, end), PERIOD, start, received[end])
        centres = falls[end] + PERIOD * np.arange(len(bits))
        wrong = wrong_bits(record["time"], record, end, centres, received[end])
        grid = np.arange(final.arrival, final.arrival + len(bits) * PERIOD, GRID_STEP)
        window = grid > final.arrival + 8 * PERIOD
        volts = np.interp(grid, record["time"], slicer_input(record, end))
        moved = final.first_sample + lane.APERTURE - falls[end]
        result["ends"][end] = {"wrong_bits": wrong, "eye_mv": final.height * 1e3, "centre_moved_ps": moved * 1e12,
                               "input_mean_mv": float(np.mean(volts[window])) * 1e3,
                               "slicers": slicer_offsets(grid, record, end, falls[end], window)}
        total += len(wrong)
        print(f"{end} end: eye {final.height * 1e3:.1f} mV, centre {moved * 1e12:+.1f} ps from where the clocks "
              f"expect it, wrong bits {wrong or 'none'}, input mean {result['ends'][end]['input_mean_mv']:+.3f} mV",
              flush=True)
        for phase, found in result["ends"][end]["slicers"].items():
            print(f"{end} {phase} slicer: preamplifier gain {found['preamp_gain']:.3f}, "
                  f"pole {found['preamp_pole_ps']:.0f} ps, offset {found['preamp_offset_mv']:+.3f} mV "
                  f"(rms residual {found['preamp_residual_mv']:.2f} mV); tracking gain {found['track_gain']:.3f}, "
                  f"offset {found['track_offset_mv']:+.3f} mV (rms residual {found['track_residual_mv']:.2f} mV); "
                  f"input-referred {found['offset_mv']:+.3f} mV", flush=True)
    (folder / "probe.json").write_text(json.dumps(result, indent=1) + "\n")
    print(f"errors = {total}")


def model_errors(simulator, folder, parameters, bits, name, falls, extra):
    """Wrong bits of each end of the model, clocked at the given falls."""
    received = lane.received_bits(bits)
    sent = {"near": bits, "far": received["near"]}
    record = model.run_model(simulator, folder, parameters, sent, falls, name, extra)
    found = {}
    for end in lane.ENDS:
        centres = falls[end] + PERIOD * np.arange(len(bits))
        wrong = []
        for parity, phase in enumerate(PHASES):
            chosen = np.arange(parity, len(bits), 2)
            expected = np.asarray(received[end])[chosen]
            count = errors.count(record["time"], record[f"{end}_{phase}"] - 0.5,
                                 centres[chosen] + lane.READ_AFTER * PERIOD, expected)
            wrong += [int(index) for index in chosen[count.decisions != expected]]
        found[end] = sorted(wrong)
    return found


def missing_shift(simulator, parameters, bits, falls, extra, end, phase, index, sign, shift):
    """Further threshold shift of one slicer, bisected, at which the model decides one bit wrongly."""
    key = f"+threshold_{end}_{phase}_mv="
    others = [argument for argument in extra if not argument.startswith(key)]

    def wrong(further):
        arguments = others + [f"{key}{shift + sign * further * 1e3:.4f}"]
        return index in model_errors(simulator, WORK, parameters, bits, "bisect", falls, arguments)[end]

    if not wrong(MISSING_LIMIT):
        raise RuntimeError(f"{end} bit {index} is decided rightly even {MISSING_LIMIT * 1e3:g} mV further")
    _, failing = model.bisect_shift(wrong, MISSING_LIMIT, MISSING_STEPS)
    return sign * failing * 1e3


def fitted_latch(parameters):
    """The slicer of a model parameter file, as the Python latch."""
    scalars = {}
    for line in Path(parameters).read_text().splitlines():
        fields = line.split()
        if fields and not line.startswith("#") and fields[1] == "1":
            scalars[fields[0]] = float(fields[2])
    return latch.Latch(scalars["slicer_pole"], scalars["slicer_delay"], scalars["slicer_aperture"],
                       scalars["slicer_offset"], scalars["slicer_memory"], scalars.get("slicer_regeneration", 0.0))


def input_margins(fitted, time_axis, inputs, falls, own_offsets):
    """Margin of every bit when the slicer model reads a slicer input, and the bits it decides wrongly.

    Each decision is pulled toward the bit before it, as the lane decided it, and each
    slicer's own offset moves its threshold.
    """
    bits = lane.pattern()
    received = lane.received_bits(bits)
    grid = np.arange(time_axis[0], time_axis[-1], model.STEP)
    found = {}
    for end in lane.ENDS:
        filtered = latch.preamplifier(grid, np.interp(grid, time_axis, inputs[end]), fitted.pole)
        for parity, phase in enumerate(PHASES):
            chosen = np.arange(parity, len(bits), 2)
            reads = falls[end] + PERIOD * chosen + fitted.aperture - fitted.delay
            inside = (reads > grid[0]) & (reads + latch.FOLLOW < grid[-1])
            chosen, reads = chosen[inside], reads[inside]
            expected = np.asarray(received[end])[chosen].astype(bool)
            before = np.concatenate([[False], expected[:-1]])
            level = (latch.followed(fitted, grid, filtered, reads) + np.where(before, fitted.memory, -fitted.memory)
                     - fitted.offset - own_offsets[(end, phase)] * 1e-3)
            margin = np.where(expected, level, -level) * 1e3
            found[(end, phase)] = {"wrong": [int(index) for index in chosen[margin < 0]],
                                   "margins": dict(zip(map(int, chosen), map(float, margin)))}
    return found


def lane_input_margins(fitted, folder, own_offsets):
    """Margins of the slicer model on a probe run's own slicer input, whose amplifier offset is inside it."""
    falls = json.loads((folder / "falls.json").read_text())
    record = wrdata.read(folder / "error_pass.dat", ["time", *lane.SAVED, *INNER])
    inputs = {end: slicer_input(record, end) for end in lane.ENDS}
    return input_margins(fitted, record["time"], inputs, falls, own_offsets)


def compare(samples, fitted_folder):
    """Run the model given each sample's offsets and given none, beside the lane's wrong bits."""
    runs = {"nominal": NOMINAL / "spec" / "lane_probe" / "tt"}
    runs.update({f"sample {sample}": PROBE / "spec" / "lane_probe" / f"tt_sample_{sample}" for sample in samples})
    probes = {}
    for name, folder in runs.items():
        path = folder / "probe.json"
        if not path.is_file():
            raise RuntimeError(f"{path} is missing: run make model-known-answer")
        probes[name] = json.loads(path.read_text())
    fitted = Path(fitted_folder) / "model_parameters.txt"
    if not fitted.is_file():
        raise RuntimeError(f"{fitted} is missing: run the model_fit bench at tt first")
    WORK.mkdir(parents=True, exist_ok=True)
    parameters = WORK / "model_parameters.txt"
    parameters.write_text(fitted.read_text())
    simulator = model.icarus(WORK)
    bits = lane.pattern()

    # place the model's clocks as its own bench does, from its eye pass
    received = lane.received_bits(bits)
    record = model.run_model(simulator, WORK, parameters, {"near": bits, "far": received["near"]},
                             {"near": 0.0, "far": 0.0}, "eye_pass")
    start = lane.LEAD_BITS * PERIOD
    own = {end: eye.measure(record["time"], record[f"{end}_in"], PERIOD, start, received[end]).first_sample
           + lane.APERTURE for end in lane.ENDS}
    print("model clocks: " + ", ".join(f"{end} {own[end] * 1e12:.1f} ps" for end in lane.ENDS), flush=True)

    # threshold shifts against the nominal run, the slicer's own less the amplifier's output offset
    nominal = probes["nominal"]["ends"]
    results = {}
    for name, found in probes.items():
        shifts = {}
        for end in lane.ENDS:
            amplifier = found["ends"][end]["input_mean_mv"] - nominal[end]["input_mean_mv"]
            for phase in PHASES:
                own_offset = (found["ends"][end]["slicers"][phase]["offset_mv"]
                              - nominal[end]["slicers"][phase]["offset_mv"])
                shifts[(end, phase)] = (amplifier, own_offset, own_offset - amplifier)
        extra = [f"+threshold_{end}_{phase}_mv={value[2]:.4f}" for (end, phase), value in shifts.items()]
        lane_falls = {end: found["falls_ps"][end] * 1e-12 for end in lane.ENDS}
        tag = name.replace(" ", "_")
        results[name] = {
            "shifts": shifts,
            "lane": {end: found["ends"][end]["wrong_bits"] for end in lane.ENDS},
            "model, own clocks": model_errors(simulator, WORK, parameters, bits, f"{tag}_own", own, extra),
            "model, lane's clocks": model_errors(simulator, WORK, parameters, bits, f"{tag}_lane", lane_falls, extra),
            "model, no offsets": model_errors(simulator, WORK, parameters, bits, f"{tag}_none", lane_falls, []),
        }

    # find how far each of the lane's wrong bits lies from the model's decision, on its own slicer
    for name, result in results.items():
        result["missing"] = {}
        extra = [f"+threshold_{end}_{phase}_mv={value[2]:.4f}" for (end, phase), value in result["shifts"].items()]
        for end, wrong in result["lane"].items():
            for index in wrong:
                if index in result["model, own clocks"][end]:
                    continue
                phase = PHASES[index % 2]
                sign = 1 if lane.received_bits(bits)[end][index] else -1
                result["missing"][(end, index)] = missing_shift(
                    simulator, parameters, bits, own, extra, end, phase, index, sign, result["shifts"][(end, phase)][2])

    # read the lane's own slicer input through the slicer model, with each slicer's own offset
    fitted_slicer = fitted_latch(parameters)
    for name, result in results.items():
        own_offsets = {key: value[1] for key, value in result["shifts"].items()}
        result["lane input"] = lane_input_margins(fitted_slicer, runs[name], own_offsets)

    # compare the model's slicer input with the lane's through the same slicer, without offsets
    record = wrdata.read(WORK / "nominal_lane.dat", ["time", "near_in", "far_in", "near_even", "near_odd",
                                                      "far_even", "far_odd"])
    lane_falls = {end: probes["nominal"]["falls_ps"][end] * 1e-12 for end in lane.ENDS}
    zero = {(end, phase): 0.0 for end in lane.ENDS for phase in PHASES}
    own_input = input_margins(fitted_slicer, record["time"], {end: record[f"{end}_in"] for end in lane.ENDS},
                              lane_falls, zero)

    # print the offsets and the wrong bits side by side
    for name, result in results.items():
        print(f"\n{name}")
        for (end, phase), (amplifier, own_offset, shift) in result["shifts"].items():
            print(f"  {end} {phase}: amplifier output {amplifier:+.2f} mV, slicer {own_offset:+.2f} mV, "
                  f"model threshold {shift:+.2f} mV")
        for source in ("lane", "model, own clocks", "model, lane's clocks", "model, no offsets"):
            text = "; ".join(f"{end} {result[source][end] or 'none'}" for end in lane.ENDS)
            print(f"  {source}: {text}")
        for (end, phase), found in result["lane input"].items():
            weakest = sorted(found["margins"].items(), key=lambda item: item[1])[:2]
            text = ", ".join(f"bit {index} {margin:+.1f} mV" for index, margin in weakest)
            print(f"  slicer model on the lane's input, {end} {phase}: wrong bits {found['wrong'] or 'none'}, "
                  f"weakest {text}")
        for (end, index), shift in result["missing"].items():
            print(f"  {end} bit {index}: the model decides it wrongly only with its {PHASES[index % 2]} slicer's "
                  f"threshold a further {shift:+.1f} mV away")
    print("\nmodel's slicer input against the lane's, nominal run, the lane's clocks, through the slicer model")
    for (end, phase), found in results["nominal"]["lane input"].items():
        weakest = sorted(found["margins"].items(), key=lambda item: item[1])[:2]
        text = ", ".join(f"bit {index} lane {margin:+.1f} mV, model {own_input[(end, phase)]['margins'][index]:+.1f} mV"
                         for index, margin in weakest)
        print(f"  {end} {phase}: {text}")

    # a sample set in which the lane makes no error gives the model nothing to match
    if not any(wrong for name, result in results.items() if name != "nominal" for wrong in result["lane"].values()):
        raise SystemExit(f"\nknown answer: the lane makes no error in samples {', '.join(map(str, samples))}, "
                         "so there is no wrong bit for the model to match")
    missed = [name for name, result in results.items()
              if result["model, own clocks"] != result["lane"] or any(result["model, no offsets"].values())]
    if missed:
        raise SystemExit(f"\nknown answer: the model misses in {', '.join(missed)}")
    print("\nknown answer: the model makes the lane's wrong bits in every run, and none without offsets")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("step", choices=("probe", "analyse", "compare"))
    parser.add_argument("--folder", help="a probe run's folder, for analyse")
    parser.add_argument("--fitted", default=str(FITTED), help="the model_fit bench's run folder at tt, for compare")
    parser.add_argument("--samples", default="5,6", help="mismatch samples, with commas between them")
    args = parser.parse_args()
    samples = [int(sample) for sample in args.samples.split(",")]
    if args.step == "probe":
        probe(samples)
    elif args.step == "analyse":
        analyse(Path(args.folder))
    else:
        compare(samples, args.fitted)


if __name__ == "__main__":
    main()
