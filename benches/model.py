"""Lane model bench: block runs, the fitted model and the transistor lane."""
import argparse
import importlib.util
import os
import shutil
import subprocess
import sys
import time
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from sawdex import eye, latch, pulse, wrdata  # noqa: E402

spec = importlib.util.spec_from_file_location("lane", ROOT / "benches" / "lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)

PERIOD = 100e-12
STEP = 2e-12
RATES = (("10g", 100e-12), ("12g5", 80e-12))
CURSOR_STEP = 1e-12
SLICER_CYCLES = 80
SLICER_SPAN = 8e-3
APERTURE_LEVEL = 40e-3
APERTURE_SETTLE = 3
APERTURE_EARLIEST = -120e-12
APERTURE_LATEST = 8e-12
APERTURE_SPACING = 2e-12
APERTURE_CANDIDATES = np.arange(-30e-12, 30e-12, 0.5e-12)
REGENERATION_CANDIDATES = np.arange(5e-12, 51e-12, 1e-12)
TOGGLE_FULL = 120e-3
TOGGLE_LEVELS = np.arange(0.0, 91e-3, 3e-3)
TOGGLE_SETTLE = 4
TOGGLE_EDGE = 30e-12
MODEL_PACKAGE = ROOT / "model" / "sawdex_model_pkg.sv"
MODEL_SOURCES = [MODEL_PACKAGE, *sorted(set((ROOT / "model").glob("*.sv")) - {MODEL_PACKAGE})]
MODEL_BENCH = ROOT / "benches" / "model" / "tb_lane_model.sv"

# The record reaches the far end's latch and runs the cursor's tail after it.
RESPONSE_BITS = int(np.ceil(lane.line_delay() / PERIOD)) + 3 + pulse.TAIL_LAST
PULSE_SAVED = [f"v({node})" for end in lane.ENDS for node in (
    f"pin{end}p", f"pin{end}n", f"x{end}.bp", f"x{end}.bn")] + ["v(xfar.xeven.ap)", "v(xfar.xeven.an)"]


def deck_head(title, period=PERIOD):
    """Title, models and cells, then supplies, bias and the half-rate clocks, clkp falling one bit in."""
    edge = lane.CLOCK_EDGE
    return f"""* {title}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}

* supplies, bias and clocks, whose first level an AC run sees
vdd vdd 0 {{vdd}}
ibias vdd ib 100u
xbias vdd 0 ib vbn vbrx vcm bias
vclkp ck 0 pulse({{vdd}} 0 {period - edge / 2:.4e} {edge:.4e} {edge:.4e} {period - edge:.4e} {2 * period:.4e})
vclkn ckb 0 pulse(0 {{vdd}} {period - edge / 2:.4e} {edge:.4e} {edge:.4e} {period - edge:.4e} {2 * period:.4e})
rclkp ck clkp 50
rclkn ckb clkn 50
"""


def slicers(positive, negative):
    """Both half-rate slicers on one input pair, each output loaded with 10 fF."""
    return (f"xeven vdd 0 {positive} {negative} clkp clkn rxep rxen vbn slicer\n"
            f"xodd vdd 0 {positive} {negative} clkn clkp rxop rxon vbn slicer\n"
            + "".join(f"c{node} {node} 0 10f\n" for node in ("rxep", "rxen", "rxop", "rxon")))


def hybrid_output(record, end):
    """Bridge output as the receive amplifier combines it, (A+ - B+) - (A- - B-)."""
    return ((record[f"v(pin{end}p)"] - record[f"v(x{end}.bp)"])
            - (record[f"v(pin{end}n)"] - record[f"v(x{end}.bn)"]))


def step_pair(folder, vdd):
    """A full-swing step of the near end and a run that stays low, the far end idling balanced."""
    bits = RESPONSE_BITS + 1
    stop = lane.LEAD_BITS * PERIOD + (bits + 1) * PERIOD
    falls = {"near": 0.0, "far": 0.0}
    records = {}
    for name, near in (("low", [0] * bits), ("step", [0] + [1] * (bits - 1))):
        text, _ = lane.deck(near, PERIOD, stop, falls, vdd, sent={"near": near, "far": [None] * bits},
                            saved=PULSE_SAVED)
        records[name] = lane.simulate(name, text.replace("* lane at", f"* {name} run, lane at"), folder, stop,
                                      saved=PULSE_SAVED)
    return records


def half_step(records, probe, grid):
    """Half the difference of the step and the low run, which is the response to a full swing."""
    return (np.interp(grid, records["step"]["time"], probe(records["step"]))
            - np.interp(grid, records["low"]["time"], probe(records["low"]))) / 2


def port(end):
    return lambda record: record[f"v(pin{end}p)"] - record[f"v(pin{end}n)"]


def tracking_input(record):
    """The far end's even latch input, its preamplifier's outputs."""
    return record["v(xfar.xeven.ap)"] - record["v(xfar.xeven.an)"]


def pulse_responses(records):
    """Pulse responses of one bit on the model's step, from the edge of the full swing.

    The driver switches fully, so a bit out of the balanced start is wider than half a
    swing. Each pulse is taken instead as the step of a full swing less the same step one
    bit later, halved, which holds for every bit after the first.
    """
    grid = lane.LEAD_BITS * PERIOD + PERIOD + STEP * np.arange(int(round(RESPONSE_BITS * PERIOD / STEP)))

    def response(probe):
        return pulse.one_bit(grid, half_step(records, probe, grid), PERIOD)

    return {"launch": response(port("near")),
            "echo": response(lambda record: hybrid_output(record, "near")),
            "through": response(lambda record: hybrid_output(record, "far"))}


def pulse_cursors(records):
    """Cursors of the through pulse at the far end's bridge and at its even latch, at each rate.

    Every rate takes its pulse from the same step, run with the clocks at 5 GHz.
    """
    grid = np.arange(lane.LEAD_BITS * PERIOD, records["step"]["time"][-1], CURSOR_STEP)
    figures = {}
    for place, probe in (("bridge", lambda record: hybrid_output(record, "far")), ("latch", tracking_input)):
        step = half_step(records, probe, grid)
        for rate, period in RATES:
            found = pulse.cursors(grid, pulse.one_bit(grid, step, period), period)
            figures[f"{place}_cursor_mv_{rate}"] = 1e3 * found.cursor
            figures[f"{place}_pre_pct_{rate}"] = 100 * found.pre
            figures[f"{place}_post_pct_{rate}"] = 100 * found.post
            if place == "bridge":
                figures[f"{place}_tail_pct_{rate}"] = 100 * found.tail
    return figures


def receive_path(folder):
    """AC coupling and receive amplifier in the far-end mode, with both slicers as load."""
    text = deck_head("receive path AC run") + f"""
* bridge nodes from 27 ohm, A and B of each wire apart
vsap sap 0 dc {{vdd-0.15}} ac 1
vsbp sbp 0 dc {{vdd-0.15}} ac -1
vsan san 0 dc {{vdd-0.15}} ac -1
vsbn sbn 0 dc {{vdd-0.15}} ac 1
rsap sap ap 27
rsbp sbp bp 27
rsan san an 27
rsbn sbn bn 27

* coupling, amplifier and both slicers
xcouple 0 vcm ap an bp bn gap gan gbp gbn coupling
xamp vdd 0 vbrx gap gbp gan gbn outp outn rx_amp
{slicers("outp", "outn")}
.control
set wr_singlescale
set wr_vecnames
ac dec 40 1meg 40g
let hybrid = (v(ap) - v(bp)) - (v(an) - v(bn))
let gates = (v(gap) - v(gbp)) - (v(gan) - v(gbn))
let coupling = gates / hybrid
let amplifier = (v(outp) - v(outn)) / gates
let coupling_re = real(coupling)
let coupling_im = imag(coupling)
let amplifier_re = real(amplifier)
let amplifier_im = imag(amplifier)
wrdata receive_ac.dat coupling_re coupling_im amplifier_re amplifier_im
.endc
.end
"""
    lane.ngspice("receive_ac", text, folder)
    record = wrdata.read(folder / "receive_ac.dat", ["frequency", "coupling_re", "coupling_im",
                                                     "amplifier_re", "amplifier_im"])
    frequency = record["frequency"]
    coupling = record["coupling_re"] + 1j * record["coupling_im"]
    amplifier = record["amplifier_re"] + 1j * record["amplifier_im"]

    # coupling gain at 1 GHz and its lower corner
    mid = np.argmin(abs(frequency - 1e9))
    coupling_gain = float(np.real(coupling[mid]))
    corner = crossing(frequency[:mid + 1], abs(coupling[:mid + 1]), abs(coupling_gain) / np.sqrt(2), "rises")

    # amplifier gain at 100 MHz and its upper corner
    low = np.argmin(abs(frequency - 100e6))
    amplifier_gain = float(np.real(amplifier[low]))
    bandwidth = crossing(frequency[low:], abs(amplifier[low:]), abs(amplifier_gain) / np.sqrt(2), "falls")
    return coupling_gain, corner, amplifier_gain, bandwidth


def crossing(frequency, magnitude, level, direction):
    """Frequency where a magnitude first passes a level, interpolated on a log axis."""
    above = magnitude >= level
    wanted = np.flatnonzero(~above[:-1] & above[1:]) if direction == "rises" else \
        np.flatnonzero(above[:-1] & ~above[1:])
    if wanted.size == 0:
        raise RuntimeError(f"the response never {direction} through {level:.4g} in the swept range")
    index = wanted[0]
    fraction = (level - magnitude[index]) / (magnitude[index + 1] - magnitude[index])
    return float(10 ** (np.log10(frequency[index]) + fraction * np.log10(frequency[index + 1] / frequency[index])))


def slicer_tracking(folder):
    """Preamplifier gain and pole, and the latch's delay behind the preamplifier while it tracks, from an AC run."""
    text = deck_head("slicer tracking AC run") + f"""
* receive amplifier with its gates at vcm, whose outputs drive the slicers through the test source
xamp vdd 0 vbrx vcm vcm vcm vcm ampp ampn rx_amp
vtestp inp ampp dc 0 ac 0.5
vtestn ampn inn dc 0 ac 0.5

* slicers as in the lane end, the even one tracking at the operating point
{slicers("inp", "inn")}
.control
set wr_singlescale
set wr_vecnames
ac dec 40 100meg 40g
let preamp = (v(xeven.ap) - v(xeven.an)) / (v(inp) - v(inn))
let follow = (v(rxep) - v(rxen)) / (v(xeven.ap) - v(xeven.an))
let preamp_re = real(preamp)
let preamp_im = imag(preamp)
let follow_re = real(follow)
let follow_im = imag(follow)
wrdata slicer_ac.dat preamp_re preamp_im follow_re follow_im
.endc
.end
"""
    lane.ngspice("slicer_ac", text, folder)
    record = wrdata.read(folder / "slicer_ac.dat", ["frequency", "preamp_re", "preamp_im", "follow_re", "follow_im"])
    frequency = record["frequency"]
    preamp = record["preamp_re"] + 1j * record["preamp_im"]
    follow = record["follow_re"] + 1j * record["follow_im"]

    # preamplifier gain at 100 MHz and its one pole
    gain = float(abs(preamp[0]))
    pole = 1 / (2 * np.pi * crossing(frequency, abs(preamp), gain / np.sqrt(2), "falls"))

    # latch group delay behind the preamplifier at 2.5 GHz, a quarter of the bit rate
    omega = 2 * np.pi * frequency
    group = -np.gradient(np.unwrap(np.angle(follow)), omega)
    delay = float(np.interp(np.log(2.5e9), np.log(frequency), group))
    return gain, pole, delay


def slicer_ramp(folder):
    """Turning points of the even slicer on a slow ramp up and down at the amplifier's common mode."""
    cycle = 2 * PERIOD
    ramp = SLICER_CYCLES * cycle
    stop = 2 * ramp + cycle
    text = deck_head("slicer ramp run") + f"""
* receive amplifier with its gates at vcm, whose outputs drive the slicers through the ramp
xamp vdd 0 vbrx vcm vcm vcm vcm ampp ampn rx_amp
vrampp inp ampp pwl(0 {-SLICER_SPAN / 2} {ramp:.4e} {SLICER_SPAN / 2} {2 * ramp:.4e} {-SLICER_SPAN / 2})
vrampn ampn inn 0

* slicers as in the lane end
{slicers("inp", "inn")}
.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(rxep) v(rxen)
tran 1p {stop:.4e} 0 2p
wrdata slicer_ramp.dat v(inp) v(inn) v(rxep) v(rxen)
.endc
.end
"""
    lane.ngspice("slicer_ramp", text, folder)
    record = wrdata.read(folder / "slicer_ramp.dat", ["time", "v(inp)", "v(inn)", "v(rxep)", "v(rxen)"])
    held = record["v(rxep)"] - record["v(rxen)"]
    into = record["v(inp)"] - record["v(inn)"]

    # read each decision late in its hold, against the input at its clock crossing
    crossings = 100e-12 + cycle * np.arange(int((stop - 100e-12) / cycle))
    decided = np.interp(crossings + 0.8 * PERIOD, record["time"], held) > 0
    level = np.interp(crossings, record["time"], into)
    rising, falling = latch.turning_points(level, decided)
    print(f"slicer ramp: turns at {rising * 1e3:+.3f} mV rising and {falling * 1e3:+.3f} mV falling", flush=True)
    return rising, falling


def aperture_steps():
    """Input steps of the aperture run, one for each test crossing of the even slicer, alternately up and down.

    Each test crossing follows a crossing at the level before the step, so the latch comes
    to it holding the other decision, and the next crossing settles it at the new level.
    """
    count = int(round((APERTURE_LATEST - APERTURE_EARLIEST) / APERTURE_SPACING)) + 1
    cycle = 2 * PERIOD
    tests = 100e-12 + cycle * (APERTURE_SETTLE + 2 * np.arange(count))
    early = APERTURE_EARLIEST + APERTURE_SPACING * np.arange(count)
    return tests + early, tests[-1] + 2 * cycle


def slicer_transient(folder, name, title, points, stop, period=PERIOD):
    """Both slicers driven from the receive amplifier's outputs through a differential PWL input.

    Returns the record and the input on the STEP grid.
    """
    source = " ".join(f"{at:.5e} {volts / 2:.5f}" for at, volts in points)
    text = deck_head(title, period) + f"""
* receive amplifier with its gates at vcm, whose outputs drive the slicers through the input
xamp vdd 0 vbrx vcm vcm vcm vcm ampp ampn rx_amp
vinp inp ampp pwl({source})
vinn ampn inn pwl({source})

* slicers as in the lane end
{slicers("inp", "inn")}
.control
set wr_singlescale
set wr_vecnames
save v(inp) v(inn) v(rxep) v(rxen) v(rxop) v(rxon)
tran 1p {stop:.4e} 0 2p
wrdata {name}.dat v(inp) v(inn) v(rxep) v(rxen) v(rxop) v(rxon)
.endc
.end
"""
    lane.ngspice(name, text, folder)
    record = wrdata.read(folder / f"{name}.dat",
                         ["time", "v(inp)", "v(inn)", "v(rxep)", "v(rxen)", "v(rxop)", "v(rxon)"])
    grid = np.arange(0.0, record["time"][-1], STEP)
    return record, grid, np.interp(grid, record["time"], record["v(inp)"] - record["v(inn)"])


def slicer_steps(folder):
    """Decisions of both slicers on steps swept across the even slicer's crossing, with the input they saw."""
    steps, stop = aperture_steps()
    level = -APERTURE_LEVEL
    points = [(0.0, level)]
    for at in steps:
        points += [(at, level), (at + STEP, -level)]
        level = -level
    record, grid, into = slicer_transient(folder, "slicer_steps", "slicer step run", points, stop)

    # read both slicers' decisions after the settling cycles, each with the decision it held before
    runs = []
    for phase, positive, negative in ((0.0, "v(rxep)", "v(rxen)"), (PERIOD, "v(rxop)", "v(rxon)")):
        times = 100e-12 + phase + 2 * PERIOD * np.arange(int((stop - 100e-12 - phase - PERIOD) / (2 * PERIOD)))
        held = np.interp(times + 0.8 * PERIOD, record["time"], record[positive] - record[negative]) > 0
        runs.append((grid, into, times[APERTURE_SETTLE:], held[APERTURE_SETTLE:], bool(held[APERTURE_SETTLE - 1])))
    return runs


def toggle_bits():
    """Input levels of the toggle run, a bit each.

    Each block gives the even slicer a full decision and then a small toggle of the other
    sign, as a lone bit in data, and the next bit either returns to the full level or holds
    the toggle. The blocks alternate in sign and the toggle grows from block to block.
    """
    levels = [TOGGLE_FULL, -TOGGLE_FULL] * (TOGGLE_SETTLE // 2)
    sign = 1
    for toggle in TOGGLE_LEVELS:
        for returns in (True, True, False, False):
            levels += [sign * TOGGLE_FULL, sign * TOGGLE_FULL, -sign * toggle,
                       sign * TOGGLE_FULL if returns else -sign * toggle]
            sign = -sign
    return np.array(levels)


def slicer_toggle(folder, period):
    """Decisions of both slicers on the toggle run at one bit period, with the input they saw.

    Each bit is centred as the lane centres its bits, lane.APERTURE before its slicer's
    clock crossing, and the input moves between bits in TOGGLE_EDGE.
    """
    levels = toggle_bits()
    name = f"slicer_toggle_{int(round(1e-9 / period * 10))}"
    first = period
    stop = first + period * (levels.size + 1)
    edges = first - lane.APERTURE + period / 2 + period * np.arange(levels.size - 1)
    points = [(0.0, levels[0])]
    for index, at in enumerate(edges):
        points += [(at - TOGGLE_EDGE / 2, levels[index]), (at + TOGGLE_EDGE / 2, levels[index + 1])]
    record, grid, into = slicer_transient(folder, name, f"slicer toggle run at {period * 1e12:.0f} ps a bit",
                                          points, stop, period)

    # read each slicer's decisions late in its hold, after the settling bits
    runs = []
    for parity, positive, negative in ((0, "v(rxep)", "v(rxen)"), (1, "v(rxop)", "v(rxon)")):
        chosen = np.arange(parity, levels.size, 2)
        times = first + period * chosen
        held = np.interp(times + 0.8 * period, record["time"], record[positive] - record[negative]) > 0
        keep = chosen >= TOGGLE_SETTLE
        runs.append((grid, into, times[keep], held[keep], bool(held[~keep][-1])))
    return runs


def bisect_shift(fails, limit, steps):
    """The largest passing and smallest failing shift, bisected from zero and a failing limit."""
    passing, failing = 0.0, limit
    for _ in range(steps):
        middle = (passing + failing) / 2
        if fails(middle):
            failing = middle
        else:
            passing = middle
    return passing, failing


def write_parameters(path, corner, scalars, vectors):
    """Write the model's parameter file, a name and its values a line."""
    lines = [f"# Lane model parameters at {corner}, generated by benches/model.py from its block runs, do not edit"]
    lines += [f"{name} 1 {value:.6e}" for name, value in scalars.items()]
    for name, values in vectors.items():
        lines.append(f"{name} {len(values)} " + " ".join(f"{value:.6e}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def icarus(folder):
    """Compile the lane model and its testbench in Icarus, and return the command that runs it."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RuntimeError(f"{tool} is not installed")
    binary = folder / "lane_model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *map(str, MODEL_SOURCES), str(MODEL_BENCH)],
                          capture_output=True, text=True)
    if done.returncode:
        raise RuntimeError(f"iverilog failed: {done.stderr.strip()}")
    return ["vvp", "-n", str(binary)]


def run_model(simulator, folder, parameters, sent, falls, name, extra=()):
    """Run the lane model on one record, each end sending its own bits, with extra plusargs such as thresholds."""
    for end in lane.ENDS:
        (folder / f"{name}_{end}.txt").write_text("".join(map(str, sent[end])) + "\n")
    stop = lane.record_stop(len(sent["near"]), PERIOD)
    arguments = [f"+params={parameters}", f"+near={folder / f'{name}_near.txt'}",
                 f"+far={folder / f'{name}_far.txt'}", f"+out={folder / f'{name}.dat'}",
                 f"+start_ps={lane.LEAD_BITS * PERIOD * 1e12:.0f}", f"+stop_ps={stop * 1e12:.0f}",
                 f"+near_fall_ps={falls['near'] * 1e12:.1f}", f"+far_fall_ps={falls['far'] * 1e12:.1f}", *extra]
    began = time.monotonic()
    done = subprocess.run([*simulator, *arguments], capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or "model done" not in done.stdout:
        raise RuntimeError(f"{name}: the model run failed: {(done.stdout + done.stderr).strip()[-300:]}")
    print(f"{name}: {len(sent['near'])} bits in {time.monotonic() - began:.0f} s", flush=True)
    columns = ["time", "near_in", "far_in", "near_even", "near_odd", "far_even", "far_odd"]
    return wrdata.read(folder / f"{name}.dat", columns)


def model_lane(folder, parameters, bits):
    """Find the model's eye centres, clock its slicers lane.APERTURE after them, as the lane does, and count its errors."""
    start = lane.LEAD_BITS * PERIOD
    received = lane.received_bits(bits)
    sent = {"near": bits, "far": received["near"]}
    simulator = icarus(folder)
    record = run_model(simulator, folder, parameters, sent, {"near": 0.0, "far": 0.0}, "model_eye_pass")
    eyes = {end: eye.measure(record["time"], record[f"{end}_in"], PERIOD, start, received[end]) for end in lane.ENDS}

    # keep the delay from launch to the clock crossing, which clocks the slicers of the logic testbench
    delay = np.mean([eyes[end].first_sample - start for end in lane.ENDS]) + lane.APERTURE
    with open(parameters, "a") as file:
        file.write(f"sample_delay 1 {delay:.6e}\n")
    falls = {end: eyes[end].first_sample + lane.APERTURE for end in lane.ENDS}
    record = run_model(simulator, folder, parameters, sent, falls, "model_error_pass")
    final, wrong = {}, 0
    for end in lane.ENDS:
        final[end] = eye.measure(record["time"], record[f"{end}_in"], PERIOD, start, received[end])
        wrong += lane.slicer_errors(record["time"], record[f"{end}_even"], record[f"{end}_odd"],
                                    eyes[end].sample_times(len(bits)) + lane.APERTURE, received[end], PERIOD)
        print(f"model {end} end: eye {final[end].height * 1e3:.1f} mV, {final[end].width:.3f} UI", flush=True)
    return final, eyes, wrong


def transistor_lane(folder, bits, eyes, vdd):
    """Run the transistor lane once, its slicers clocked at the model's eye centres."""
    start = lane.LEAD_BITS * PERIOD
    received = lane.received_bits(bits)
    stop = lane.record_stop(len(bits), PERIOD)
    falls = {end: eyes[end].first_sample + lane.APERTURE for end in lane.ENDS}
    text, _ = lane.deck(bits, PERIOD, stop, falls, vdd)
    record = lane.simulate("transistor_lane", text, folder, stop)
    final = {}
    for end in lane.ENDS:
        volts = record[f"v(x{end}.outp)"] - record[f"v(x{end}.outn)"]
        final[end] = eye.measure(record["time"], volts, PERIOD, start, received[end])
        print(f"transistor {end} end: eye {final[end].height * 1e3:.1f} mV, {final[end].width:.3f} UI", flush=True)
    return final


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--compare-at", nargs="*", default=[], metavar="CORNER",
                        help="corners at which the transistor lane runs beside the model")
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    corner = os.environ["SIGNOFF_CORNER"]
    bits = lane.pattern()

    # fit the model from block runs at this corner
    print(f"block runs at {corner}: a full-swing step of the near end, receive path AC, slicer AC, ramp and steps",
          flush=True)
    records = step_pair(folder, vdd)
    responses = pulse_responses(records)
    cursors = pulse_cursors(records)
    coupling_gain, coupling_corner, amplifier_gain, bandwidth = receive_path(folder)
    preamp_gain, pole, latch_delay = slicer_tracking(folder)
    rising, falling = slicer_ramp(folder)
    fitted = latch.Latch(pole=pole, delay=latch_delay, aperture=0.0, offset=(rising + falling) / 2,
                         memory=(rising - falling) / 2)
    runs = {"steps": slicer_steps(folder)}
    runs.update({f"toggle_{rate}": slicer_toggle(folder, period) for rate, period in RATES})
    aperture, regeneration, unmatched = latch.fit_aperture(
        fitted, [run for found in runs.values() for run in found], APERTURE_CANDIDATES, REGENERATION_CANDIDATES)
    fitted = replace(fitted, aperture=aperture, regeneration=regeneration)
    print(f"slicer aperture {aperture * 1e12:+.2f} ps and regeneration {regeneration * 1e12:.1f} ps, "
          f"{unmatched} of {sum(run[2].size for found in runs.values() for run in found)} decisions unmatched",
          flush=True)
    mismatches = {name: sum(int(np.count_nonzero(latch.decide(fitted, *run[:3], last=run[4]) != run[3]))
                            for run in found) for name, found in runs.items()}

    # move the through response to the bit's arrival at the far end, where the line delivers it
    delay_steps = int(round(lane.line_delay() / STEP))
    through = np.concatenate([responses["through"][delay_steps:], np.zeros(delay_steps)])
    launch = responses["launch"][:delay_steps]
    scalars = {"step": STEP, "period": PERIOD, "line_delay": delay_steps * STEP,
               "coupling_gain": coupling_gain, "coupling_corner": coupling_corner,
               "amplifier_gain": amplifier_gain, "amplifier_bandwidth": bandwidth,
               "slicer_pole": fitted.pole, "slicer_delay": fitted.delay, "slicer_aperture": aperture,
               "slicer_regeneration": regeneration, "slicer_offset": fitted.offset, "slicer_memory": fitted.memory}
    parameters = folder / "model_parameters.txt"
    write_parameters(parameters, corner, scalars, {"launch": launch, "through": through, "echo": responses["echo"]})
    print(f"parameters written to {parameters}", flush=True)

    # run the model on the lane pattern
    model_eyes, centres, model_errors = model_lane(folder, parameters, bits)
    model_height = min(e.height for e in model_eyes.values())
    print(f"launch_peak_mv = {launch.max() * 1e3:.2f}")
    print(f"through_peak_mv = {through.max() * 1e3:.2f}")
    print(f"echo_peak_mv = {abs(responses['echo']).max() * 1e3:.3f}")
    print(f"coupling_gain = {coupling_gain:.4f}")
    print(f"coupling_corner_mhz = {coupling_corner / 1e6:.2f}")
    print(f"amplifier_gain = {amplifier_gain:.4f}")
    print(f"amplifier_bandwidth_ghz = {bandwidth / 1e9:.3f}")
    print(f"preamp_gain = {preamp_gain:.3f}")
    print(f"slicer_pole_ps = {fitted.pole * 1e12:.2f}")
    print(f"slicer_delay_ps = {fitted.delay * 1e12:.2f}")
    print(f"slicer_aperture_ps = {aperture * 1e12:.2f}")
    print(f"slicer_regeneration_ps = {regeneration * 1e12:.2f}")
    print(f"slicer_unmatched = {unmatched}")
    for name, count in mismatches.items():
        print(f"slicer_unmatched_{name} = {count}")
    print(f"slicer_offset_mv = {fitted.offset * 1e3:.3f}")
    print(f"slicer_memory_mv = {fitted.memory * 1e3:.3f}")
    for name, value in cursors.items():
        print(f"{name} = {value:.2f}")
    print(f"errors = {model_errors}")
    print(f"eye_height_mv = {model_height * 1e3:.2f}")
    print(f"eye_width_ui = {min(e.width for e in model_eyes.values()):.4f}")
    if corner not in args.compare_at:
        print(f"the transistor lane is not run at {corner}; it runs at {', '.join(args.compare_at) or 'no corner'}")
        return

    # run the transistor lane on the same pattern
    transistor_eyes = transistor_lane(folder, bits, centres, vdd)
    transistor_height = min(e.height for e in transistor_eyes.values())
    print(f"transistor_eye_height_mv = {transistor_height * 1e3:.2f}")
    print(f"eye_error_pct = {100 * abs(model_height - transistor_height) / transistor_height:.2f}")


if __name__ == "__main__":
    main()
