"""Lane bench: two ends over the 10 cm line, both sending at once."""
import argparse
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

from sawdex import baseline, errors, eye, wrdata  # noqa: E402

EDGE = 20e-12
# The clock's 25 ps edges are read from 10 to 90%, so the trapezoid ramps over 25 / 0.8 ps.
CLOCK_EDGE = 25e-12 / 0.8
SOURCE_OHMS = 50
DATA_SWING = 0.3
FAR_AHEAD = 65
LEAD_BITS = 4
GUARD_BITS = 4
READ_AFTER = 0.85
# Each clock crossing is set 15 ps after the eye centre, near the middle of the placements with
# which the lane decides every bit at ss_hot and ss_cold (lane design notes).
APERTURE = 15e-12
ENDS = ("near", "far")
# The eye search clocks the slicers where earlier runs of this bench found the centre, 1.7 bits
# after the line's delay. Clocked elsewhere, their kickback can move the centre by a picosecond
# and cost one more counted pass.
EXPECTED_CENTRE = 1.7
PLACEMENT_TOLERANCE = 0.5e-12
PLACEMENTS = 4

# KLU in place of ngspice's default sparse solver takes the same timepoints to within 0.1 uV
# and about a tenth less CPU. Looser tolerances were tried and moved the eye phase by 1 to 4 ps.
LANE_OPTIONS = "klu"
SAVED = ["v(xnear.outp)", "v(xnear.outn)", "v(xfar.outp)", "v(xfar.outn)",
         "v(near_rxep)", "v(near_rxen)", "v(near_rxop)", "v(near_rxon)",
         "v(far_rxep)", "v(far_rxen)", "v(far_rxop)", "v(far_rxon)", "i(vddnear)"]


def spice_number(text):
    """A SPICE number with its scale suffix, such as 325n or 0.025."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"cannot read {text!r} as a number")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def line_delay():
    """Delay of one wire of the bench line, summed over its LTRA segments from their L, C and length."""
    text = (ROOT / "benches" / "line.sp").read_text().lower()
    models = {}
    for name, body in re.findall(r"^\.model\s+(\S+)\s+ltra\s+(.*)$", text, re.M):
        values = dict(re.findall(r"(\w+)\s*=\s*(\S+)", body))
        models[name] = (spice_number(values["l"]) * spice_number(values["c"])) ** 0.5 * spice_number(values["len"])
    wire = re.search(r"^\.subckt\s+line_wire\b(.*?)^\.ends", text, re.M | re.S)
    if not wire or not models:
        raise ValueError("benches/line.sp holds no line_wire of LTRA segments")
    segments = [line.split()[5] for line in wire.group(1).splitlines() if line.startswith("o")]
    if not segments or any(model not in models for model in segments):
        raise ValueError("a segment of line_wire names no LTRA model")
    return sum(models[model] for model in segments)


def pattern():
    """The 8b/10b-coded PRBS7 record, as committed."""
    lines = (ROOT / "tests" / "cases" / "lane_pattern.txt").read_text().split("\n")
    bits = [line.strip() for line in lines if line.strip() and not line.startswith("#")]
    if len(bits) != 1 or set(bits[0]) - {"0", "1"}:
        raise ValueError("lane_pattern.txt must hold one line of 0 and 1")
    return [int(bit) for bit in bits[0]]


def record_stop(count, period):
    """End of a record of count bits, with the line's delay and a guard after the last bit."""
    return (LEAD_BITS + count + int(np.ceil(line_delay() / period)) + GUARD_BITS) * period


def slicer_errors(time_axis, even, odd, centres, bits, period):
    """Bits decided wrongly by the even and odd slicers, each read late in its hold."""
    return slicer_decisions(time_axis, even, odd, centres, bits, period)[0]


def slicer_decisions(time_axis, even, odd, centres, bits, period):
    """Errors of both slicers, each read late in its hold, and the weakest held level in the right sense."""
    bits = np.asarray(bits)
    wrong, weakest = 0, np.inf
    for parity, volts in ((0, even), (1, odd)):
        chosen = slice(parity, None, 2)
        reads = centres[chosen] + READ_AFTER * period
        count, _ = errors.count(time_axis, volts, reads, bits[chosen])
        wrong += count
        signed = np.interp(reads, time_axis, volts) * np.where(bits[chosen] == 1, 1.0, -1.0)
        weakest = min(weakest, float(signed.min()))
    return wrong, weakest


def received_bits(bits):
    """What each end receives: the near end the far end's rotated pattern, the far end the pattern."""
    return {"near": bits[FAR_AHEAD:] + bits[:FAR_AHEAD], "far": bits}


def data_source(name, node, bits, start, period, vdd, invert):
    """A PWL source at the mean level until start, then the bits with real edges (None holds the mean)."""
    high, low = vdd, vdd - DATA_SWING
    mean = vdd - DATA_SWING / 2
    points = [(0.0, mean)]
    level = mean
    for index, bit in enumerate(bits):
        if bit is None:
            wanted = mean
        else:
            wanted = (low if bit else high) if invert else (high if bit else low)
        edge_at = start + index * period
        if wanted != level:
            points += [(edge_at, level), (edge_at + EDGE, wanted)]
            level = wanted
    text = " ".join(f"{t:.4e} {v:.4f}" for t, v in points)
    return f"v{name} {name}s 0 pwl({text})\nr{name} {name}s {node} {SOURCE_OHMS}\n"


def clock_source(name, node, first_fall, half, vdd, invert):
    """A rail-to-rail half-rate trapezoid clock whose falling edge (or rising, inverted) is centred on first_fall."""
    high, low = vdd, 0.0
    period = 2 * half
    delay = (first_fall - CLOCK_EDGE / 2) % period
    start, end = (low, high) if invert else (high, low)
    width = half - CLOCK_EDGE
    return (f"v{name} {name}s 0 pulse({start} {end} {delay:.4e} {CLOCK_EDGE} {CLOCK_EDGE} {width:.4e} {period:.4e})\n"
            f"r{name} {name}s {node} {SOURCE_OHMS}\n")


def deck(bits, period, stop, falls, vdd, sent=None, saved=SAVED):
    """The lane transient: both ends, the line, sources and what is saved."""
    sent = sent or {"near": bits, "far": received_bits(bits)["near"]}
    start = LEAD_BITS * period
    text = [f"* lane at {1 / period / 1e9:g} Gb/s",
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}",
            f".include {ROOT}/cells/sawdex_end.sp",
            f".include {ROOT}/benches/line.sp"]
    for end in ENDS:
        text.append(f"vdd{end} vdd{end} 0 {vdd}")
        text.append(f"ibias{end} vdd{end} ib{end} 100u")
        text.append(data_source(f"txp{end}", f"txp{end}", sent[end], start, period, vdd, False))
        text.append(data_source(f"txn{end}", f"txn{end}", sent[end], start, period, vdd, True))
        text.append(clock_source(f"clkp{end}", f"clkp{end}", falls[end], period, vdd, False))
        text.append(clock_source(f"clkn{end}", f"clkn{end}", falls[end], period, vdd, True))
        text.append(f"x{end} vdd{end} 0 ib{end} txp{end} txn{end} pin{end}p pin{end}n clkp{end} clkn{end} "
                    f"{end}_rxep {end}_rxen {end}_rxop {end}_rxon sawdex_end")
        for port in ("rxep", "rxen", "rxop", "rxon"):
            text.append(f"c{end}{port} {end}_{port} 0 10f")
    text.append("xline pinnearp pinnearn pinfarp pinfarn 0 line")
    text.append(f".options {LANE_OPTIONS}")
    text.append(".control")
    text.append("set wr_singlescale\nset wr_vecnames")
    text.append(f"save {' '.join(saved)}")
    text.append(f"tran 1p {stop:.4e} 0 2p")
    text.append(f"wrdata lane.dat {' '.join(saved)}")
    text.append(".endc\n.end\n")
    return "\n".join(text), start


def ngspice(name, text, folder):
    """Run one ngspice deck and fail on any error in its log."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    began = time.monotonic()
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.split("\n")
           if re.search(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted", line, re.I)]
    if done.returncode or bad:
        raise RuntimeError(f"{name}: ngspice failed: {(bad or [f'exit {done.returncode}'])[0]}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - used.ru_utime - used.ru_stime
    print(f"{name}: ngspice took {time.monotonic() - began:.0f} s, {cpu:.0f} s of CPU", flush=True)
    return log


def simulate(name, text, folder, stop, saved=SAVED):
    """Run one lane transient and read what it saved."""
    ngspice(name, text, folder)
    record = wrdata.read(folder / "lane.dat", ["time", *saved])
    if record["time"][-1] < stop * 0.999:
        raise RuntimeError(f"{name}: the transient stopped at {record['time'][-1]:.4e} s of {stop:.4e} s")
    (folder / "lane.dat").rename(folder / f"{name}.dat")
    return record


def search_eyes(folder, bits, period, stop, vdd, after=APERTURE):
    """Pass 1: each end's eye at the receive amplifier with the clocks where the centre is expected."""
    received = received_bits(bits)
    saved = [f"v(x{end}.{side})" for end in ENDS for side in ("outp", "outn")]
    expected = LEAD_BITS * period + line_delay() + EXPECTED_CENTRE * period
    text, start = deck(bits, period, stop, {"near": expected + after, "far": expected + after}, vdd, saved=saved)
    record = simulate("eye_pass", text, folder, stop, saved=saved)
    eyes = {}
    for end in ENDS:
        volts = record[f"v(x{end}.outp)"] - record[f"v(x{end}.outn)"]
        eyes[end] = eye.measure(record["time"], volts, period, start, received[end])
    return eyes


def counted_pass(name, folder, bits, period, stop, vdd, centres, after=APERTURE):
    """One counted pass with each end's clock crossings the given time after its eye centre."""
    falls = {end: centres[end] + after for end in ENDS}
    text, start = deck(bits, period, stop, falls, vdd)
    record = simulate(name, text, folder, stop)
    return read_counted(record, bits, period, start, vdd, centres, after)


def read_counted(record, bits, period, start, vdd, centres, after=APERTURE):
    """Each end's eye, start offset, errors and weakest decision, and the near end's power, from a counted record."""
    received = received_bits(bits)
    time_axis = record["time"]

    # measure the eyes and the start in the pass whose errors are counted
    result = {end: {} for end in ENDS}
    for end in ENDS:
        volts = record[f"v(x{end}.outp)"] - record[f"v(x{end}.outn)"]
        final = eye.measure(time_axis, volts, period, start, received[end])
        offset = baseline.start_offset(time_axis, volts, final.sample_times(len(bits)), received[end], period)
        result[end].update(eye=final, offset=offset)

    # count every bit at the clocks placed from the given centres
    for end in ENDS:
        falls = centres[end] + period * np.arange(len(bits)) + after
        even = record[f"v({end}_rxep)"] - record[f"v({end}_rxen)"]
        odd = record[f"v({end}_rxop)"] - record[f"v({end}_rxon)"]
        wrong, weakest = slicer_decisions(time_axis, even, odd, falls, received[end], period)
        result[end].update(errors=wrong, weakest=weakest)

    # power of the near end over the pattern
    supply = -record["i(vddnear)"]
    window = (time_axis >= start) & (time_axis <= start + len(bits) * period)
    times, amps = time_axis[window], supply[window]
    charge = np.sum((amps[1:] + amps[:-1]) / 2 * np.diff(times))
    power = vdd * charge / (times[-1] - times[0])
    return result, power


def place_clocks(folder, bits, period, stop, vdd, eyes, after=APERTURE):
    """Counted passes, each clocked from the eye centres that the pass before it measured, until they stay put.

    Returns every counted pass in order and the passes that the placement settled on: the last one
    alone when its centres lie within the tolerance of its clocks, or every pass of a cycle when the
    centres return to an earlier placement.
    """
    centres = {end: eyes[end].first_sample for end in ENDS}
    placed = [centres]
    passes = []
    for number in range(PLACEMENTS):
        result, power = counted_pass(f"error_pass{'' if number == 0 else number + 1}", folder, bits, period,
                                     stop, vdd, centres, after)
        passes.append((centres, result, power))
        measured = {end: result[end]["eye"].first_sample for end in ENDS}
        for end in ENDS:
            print(f"counted pass {number + 1}, {end} end: clocked for {centres[end] * 1e12:.1f} ps, centre "
                  f"measured at {measured[end] * 1e12:.1f} ps, {result[end]['errors']} errors, weakest decision "
                  f"{result[end]['weakest'] * 1e3:+.1f} mV", flush=True)
        if all(abs(measured[end] - centres[end]) <= PLACEMENT_TOLERANCE for end in ENDS):
            return passes, passes[-1:]
        for index, earlier in enumerate(placed):
            if all(abs(measured[end] - earlier[end]) <= PLACEMENT_TOLERANCE for end in ENDS):
                print(f"the centres return to the placement of counted pass {index + 1}, so the passes "
                      f"from there on form a cycle and each counts", flush=True)
                return passes, passes[index:]
        centres = measured
        placed.append(centres)
    raise RuntimeError(f"the eye centres still moved after {PLACEMENTS} counted passes")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rate", type=float, default=10e9)
    parser.add_argument("--after", type=float, default=APERTURE,
                        help="clock crossing after the eye centre in s, to try the room around the placement rule")
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = 1 / args.rate
    bits = pattern()

    # size the record for the line's delay, the receive chain and the eye search
    stop = record_stop(len(bits), period)
    print(f"line delay {line_delay() * 1e12:.0f} ps, record of {stop / period:.0f} bits", flush=True)

    # find each end's eye centre with the clocks where it is expected
    print(f"pass 1: {len(bits)} bits at {args.rate / 1e9:g} Gb/s, eye search", flush=True)
    eyes = search_eyes(folder, bits, period, stop, vdd, args.after)
    for end in ENDS:
        print(f"{end} end: eye {eyes[end].height * 1e3:.1f} mV, {eyes[end].width:.3f} UI, "
              f"first bit centred at {eyes[end].first_sample * 1e12:.1f} ps", flush=True)

    # clock the slicers from the first pass's centres, then again from each counted pass's own centres
    # Placing the clocks from the lane's own eyes stands in for the clock recovery that the lane does not have.
    print(f"counted passes: slicers clocked {args.after * 1e12:.0f} ps after the eye centres, in place of clock "
          "recovery, until the centres that a pass measures are where its clocks sit", flush=True)
    passes, settled = place_clocks(folder, bits, period, stop, vdd, eyes, args.after)
    _, first, _ = passes[0]
    _, result, power = settled[-1]
    for end in ENDS:
        final = result[end]["eye"]
        print(f"{end} end: eye {final.height * 1e3:.1f} mV, {final.width:.3f} UI; "
              f"{result[end]['offset'] * 1e3:+.2f} mV from the settled level before the first far-end bit", flush=True)
    for end in ENDS:
        print(f"{end} end: {first[end]['errors']} errors in {len(bits)} bits with the clocks from the eye search, "
              f"{max(found[end]['errors'] for _, found, _ in settled)} with the clocks placed from the counted "
              f"pass's own centres", flush=True)

    print(f"errors = {sum(first[end]['errors'] for end in ENDS)}")
    print(f"errors_placed = {max(sum(found[end]['errors'] for end in ENDS) for _, found, _ in settled)}")
    print(f"eye_height_mv = {min(result[end]['eye'].height for end in ENDS) * 1e3:.2f}")
    print(f"eye_width_ui = {min(result[end]['eye'].width for end in ENDS):.4f}")
    print(f"start_offset_mv = {max(abs(result[end]['offset']) for end in ENDS) * 1e3:.2f}")
    print(f"power_mw = {power * 1e3:.2f}")


if __name__ == "__main__":
    main()
