"""Datasheet plots from the lane, port and model benches."""
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))
sys.path.insert(0, str(ROOT / "benches"))

import lane  # noqa: E402
import port_post  # noqa: E402
from sawdex import eye, isolation, wrdata  # noqa: E402

LANE = ROOT / "build/signoff/sawdex.sim.lane/spec/lane/{corner}/error_pass.dat"
PORT = ROOT / "build/signoff/sawdex.sim.port/spec/port/tt"
MODEL = ROOT / "build/signoff/sawdex.sim.model/spec/model/tt"
PERIOD = 100e-12


def eye_plot(corner):
    """Fold the slicer input of both ends over two bit periods about the eye centre."""
    path = Path(str(LANE).format(corner=corner))
    print(f"reading {path.relative_to(ROOT)}", flush=True)
    record = wrdata.read(path, ["time", *lane.SAVED])
    bits = lane.pattern()
    received = lane.received_bits(bits)
    start = lane.LEAD_BITS * PERIOD
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, end in zip(axes, lane.ENDS):
        time = record["time"]
        volts = record[f"v(x{end}.outp)"] - record[f"v(x{end}.outn)"]
        found = eye.measure(time, volts, PERIOD, start, received[end])
        first = found.first_sample - PERIOD
        for index in range(len(bits) - 2):
            window = (time >= first + index * PERIOD) & (time <= first + (index + 2) * PERIOD)
            axis.plot((time[window] - first - index * PERIOD) / PERIOD, 1e3 * volts[window], color="C0", lw=0.5)
        axis.set_title(f"{end} end at {corner}: {found.height * 1e3:.0f} mV, {found.width:.2f} UI", fontsize=10)
        axis.set_xlabel("time (UI)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("slicer input (mV)")
    figure.tight_layout()
    figure.savefig(ROOT / f"doc/eye_{corner}.png", dpi=60)
    print(f"wrote doc/eye_{corner}.png", flush=True)


def port_plot():
    """Echo below the launch and the pin reflection against frequency, in each data state."""
    print(f"reading {PORT.relative_to(ROOT)}", flush=True)
    figure, axis = plt.subplots(figsize=(6, 3.2))
    rejection = {}
    for state, style in zip(port_post.STATES, ["-", "--"]):
        record = port_post.read(PORT, state)
        freq = record["frequency"]
        band = freq <= 6e9
        echo = np.abs(record["echo"][band] / record["launch"][band])
        axis.semilogx(freq[band] / 1e9, 20 * np.log10(echo), style, color="C0", label=f"echo over launch, {state} high")
        axis.semilogx(freq[band] / 1e9, 20 * np.log10(np.abs(record["reflection"][band])), style, color="C1",
                      label=f"pin reflection, {state} high")
        rejection[state] = port_post.figures(record)["echo_rejection"]
    axis.axvspan(1, 5, color="0.9")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    worse = isolation.worse_rejection_db(rejection)
    axis.set_title(f"port at tt: echo {worse:.1f} dB below the launch, 1 to 5 GHz, worse state", fontsize=10)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/port_tt.png", dpi=90)
    print("wrote doc/port_tt.png", flush=True)


def model_plot():
    """The model's far-end slicer input over the transistor lane's, same pattern and clocks."""
    print(f"reading {MODEL.relative_to(ROOT)}", flush=True)
    modelled = wrdata.read(MODEL / "model_error_pass.dat", ["time", "far_in"])
    transistors = wrdata.read(MODEL / "transistor_lane.dat", ["time", *lane.SAVED])
    bits = lane.pattern()
    received = lane.received_bits(bits)["far"]
    start = lane.LEAD_BITS * PERIOD
    volts = transistors["v(xfar.outp)"] - transistors["v(xfar.outn)"]
    heights = [eye.measure(modelled["time"], modelled["far_in"], PERIOD, start, received).height,
               eye.measure(transistors["time"], volts, PERIOD, start, received).height]
    figure, axis = plt.subplots(figsize=(8, 3.0))
    window = (transistors["time"] >= 2e-9) & (transistors["time"] <= 6e-9)
    axis.plot(transistors["time"][window] * 1e9, 1e3 * volts[window], label="transistors, txcore extracted")
    window = (modelled["time"] >= 2e-9) & (modelled["time"] <= 6e-9)
    axis.plot(modelled["time"][window] * 1e9, 1e3 * modelled["far_in"][window], "--", label="lane model")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("far-end slicer input (mV)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="lower right")
    axis.set_title(f"tt: eye {heights[0] * 1e3:.0f} mV from the model, {heights[1] * 1e3:.0f} mV on transistors",
                   fontsize=10)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/model_tt.png", dpi=60)
    print("wrote doc/model_tt.png", flush=True)


if __name__ == "__main__":
    for corner in sys.argv[1:] or ["tt"]:
        eye_plot(corner)
    port_plot()
    model_plot()
