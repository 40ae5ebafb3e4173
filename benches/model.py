"""Lane model bench: block runs, the fitted model and the transistor lane."""
import argparse
import importlib.util
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

from sawdex import eye, wrdata  # noqa: E402

spec = importlib.util.spec_from_file_location("lane", ROOT / "benches" / "lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)

PERIOD = 100e-12
STEP = 2e-12
RESPONSE_BITS = 32
SLICER_CYCLES = 80
SLICER_SPAN = 8e-3
MODEL_PACKAGE = ROOT / "model" / "sawdex_model_pkg.sv"
MODEL_SOURCES = [MODEL_PACKAGE, *sorted(set((ROOT / "model").glob("*.sv")) - {MODEL_PACKAGE})]
MODEL_BENCH = ROOT / "benches" / "model" / "tb_lane_model.sv"

PULSE_SAVED = [f"v({node})" for end in lane.ENDS for node in (
    f"pin{end}p", f"pin{end}n", f"x{end}.bp", f"x{end}.bn")]


def deck_head(title):
    """Title, models and cells, then supplies, bias and the half-rate clocks, clkp falling at 100 ps."""
    return f"""* {title}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}

* supplies, bias and clocks, whose first level an AC run sees
vdd vdd 0 {{vdd}}
ibias vdd ib 100u
xbias vdd 0 ib vbn vbrx vcm bias
vclkp ck 0 pulse({{vdd}} 0 87.5p 25p 25p 75p 200p)
vclkn ckb 0 pulse(0 {{vdd}} 87.5p 25p 25p 75p 200p)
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


def pulse_responses(folder, vdd):
    """Pulse responses of one bit, from a full-swing step of the near end and a run that stays low.

    The driver switches fully, so a bit out of the balanced start is wider than half a
    swing. Each pulse is taken instead as the step of a full swing less the same step one
    bit later, halved, which holds for every bit after the first.
    """
    bits = RESPONSE_BITS + 1
    start = lane.LEAD_BITS * PERIOD
    stop = start + (bits + 1) * PERIOD
    falls = {"near": 0.0, "far": 0.0}
    records = {}
    for name, near in (("low", [0] * bits), ("step", [0] + [1] * (bits - 1))):
        text, _ = lane.deck(near, PERIOD, stop, falls, vdd, sent={"near": near, "far": [None] * bits},
                            saved=PULSE_SAVED)
        records[name] = lane.simulate(name, text.replace("* lane at", f"* {name} run, lane at"), folder, stop,
                                      saved=PULSE_SAVED)

    # resample the half step on the model's step from the edge, and take one bit of it
    grid = start + PERIOD + STEP * np.arange(int(round(RESPONSE_BITS * PERIOD / STEP)))
    shift = int(round(PERIOD / STEP))

    def response(probe):
        half_step = (np.interp(grid, records["step"]["time"], probe(records["step"]))
                     - np.interp(grid, records["low"]["time"], probe(records["low"]))) / 2
        return half_step - np.concatenate([np.zeros(shift), half_step[:-shift]])

    def port(end):
        return lambda record: record[f"v(pin{end}p)"] - record[f"v(pin{end}n)"]

    return {"launch": response(port("near")),
            "echo": response(lambda record: hybrid_output(record, "near")),
            "through": response(lambda record: hybrid_output(record, "far"))}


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


def slicer_offset(folder):
    """Input at which the even slicer turns, from a slow ramp up and down at the amplifier's common mode."""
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
    # Near its offset the latch may not settle within the hold, so a ramp can turn it more than
    # once. Each ramp's turning point is the mean input over every change of decision on it.
    rising = np.diff(level) > 0
    turns = []
    for part, name in ((rising, "rising"), (~rising, "falling")):
        changes = np.flatnonzero(part & (decided[1:] != decided[:-1]))
        if changes.size == 0:
            raise RuntimeError(f"the slicer never turned on the {name} ramp of +-{SLICER_SPAN / 2 * 1e3:g} mV")
        turns.append(np.mean((level[changes] + level[changes + 1]) / 2))
        print(f"slicer: {changes.size} changes of decision on the {name} ramp, about {turns[-1] * 1e3:+.3f} mV",
              flush=True)
    return float(np.mean(turns))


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


def run_model(simulator, folder, parameters, sent, falls, name):
    """Run the lane model on one record, each end sending its own bits."""
    for end in lane.ENDS:
        (folder / f"{name}_{end}.txt").write_text("".join(map(str, sent[end])) + "\n")
    stop = lane.record_stop(len(sent["near"]), PERIOD)
    arguments = [f"+params={parameters}", f"+near={folder / f'{name}_near.txt'}",
                 f"+far={folder / f'{name}_far.txt'}", f"+out={folder / f'{name}.dat'}",
                 f"+start_ps={lane.LEAD_BITS * PERIOD * 1e12:.0f}", f"+stop_ps={stop * 1e12:.0f}",
                 f"+near_fall_ps={falls['near'] * 1e12:.1f}", f"+far_fall_ps={falls['far'] * 1e12:.1f}"]
    began = time.monotonic()
    done = subprocess.run([*simulator, *arguments], capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or "model done" not in done.stdout:
        raise RuntimeError(f"{name}: the model run failed: {(done.stdout + done.stderr).strip()[-300:]}")
    print(f"{name}: {len(sent['near'])} bits in {time.monotonic() - began:.0f} s", flush=True)
    columns = ["time", "near_in", "far_in", "near_even", "near_odd", "far_even", "far_odd"]
    return wrdata.read(folder / f"{name}.dat", columns)


def model_lane(folder, parameters, bits):
    """Find the model's eye centres, clock its slicers there and count its errors."""
    start = lane.LEAD_BITS * PERIOD
    received = lane.received_bits(bits)
    sent = {"near": bits, "far": received["near"]}
    simulator = icarus(folder)
    record = run_model(simulator, folder, parameters, sent, {"near": 0.0, "far": 0.0}, "model_eye_pass")
    eyes = {end: eye.measure(record["time"], record[f"{end}_in"], PERIOD, start, received[end]) for end in lane.ENDS}

    # keep the delay from launch to the eye centre, which clocks the slicers of the logic testbench
    delay = np.mean([eyes[end].first_sample - start for end in lane.ENDS])
    with open(parameters, "a") as file:
        file.write(f"sample_delay 1 {delay:.6e}\n")
    record = run_model(simulator, folder, parameters, sent, {end: eyes[end].first_sample for end in lane.ENDS},
                       "model_error_pass")
    final, wrong = {}, 0
    for end in lane.ENDS:
        final[end] = eye.measure(record["time"], record[f"{end}_in"], PERIOD, start, received[end])
        wrong += lane.slicer_errors(record["time"], record[f"{end}_even"], record[f"{end}_odd"],
                                    eyes[end].sample_times(len(bits)), received[end], PERIOD)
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
    print(f"block runs at {corner}: a full-swing step of the near end, receive path AC, slicer ramp", flush=True)
    responses = pulse_responses(folder, vdd)
    coupling_gain, coupling_corner, amplifier_gain, bandwidth = receive_path(folder)
    offset = slicer_offset(folder)

    # move the through response to the bit's arrival at the far end, where the line delivers it
    delay_steps = int(round(lane.line_delay() / STEP))
    through = np.concatenate([responses["through"][delay_steps:], np.zeros(delay_steps)])
    launch = responses["launch"][:delay_steps]
    scalars = {"step": STEP, "period": PERIOD, "line_delay": delay_steps * STEP,
               "coupling_gain": coupling_gain, "coupling_corner": coupling_corner,
               "amplifier_gain": amplifier_gain, "amplifier_bandwidth": bandwidth, "slicer_offset": offset}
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
    print(f"slicer_offset_mv = {offset * 1e3:.3f}")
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
