"""Datasheet plots from the lane and port benches at tt."""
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

LANE = ROOT / "build/signoff/sawdex.sim.lane/spec/lane/tt/error_pass.dat"
PORT = ROOT / "build/signoff/sawdex.sim.port/spec/port/tt/port.dat"
PERIOD = 100e-12


def eye_plot():
    """Fold the slicer input of both ends over two bit periods about the eye centre."""
    print(f"reading {LANE.relative_to(ROOT)}", flush=True)
    record = wrdata.read(LANE, ["time", *lane.SAVED])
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
        axis.set_title(f"{end} end receives: {found.height * 1e3:.0f} mV, {found.width:.2f} UI")
        axis.set_xlabel("time (UI)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("slicer input (mV)")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/eye_tt.png", dpi=60)
    print("wrote doc/eye_tt.png", flush=True)


def port_plot():
    """Echo below the launch and the two reflections against frequency."""
    print(f"reading {PORT.relative_to(ROOT)}", flush=True)
    record = wrdata.read(PORT, port_post.NAMES)
    freq = record["frequency"]
    launch = record["launch_re"] + 1j * record["launch_im"]
    echo = record["echo_re"] + 1j * record["echo_im"]
    gamma = record["gamma_re"] + 1j * record["gamma_im"]
    far = record["far_re"] + 1j * record["far_im"]
    band = freq <= 6e9
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.semilogx(freq[band] / 1e9, 20 * np.log10(np.abs(echo[band] / launch[band])), label="echo over launch")
    axis.semilogx(freq[band] / 1e9, 20 * np.log10(np.abs(gamma[band])), label="return loss")
    axis.semilogx(freq[band] / 1e9, 20 * np.log10(np.abs(far[band])), label="far-end reflection")
    axis.axvspan(1, 5, color="0.9")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=8)
    rejection = isolation.echo_rejection_db(freq, echo, launch, 1e9, 5e9)
    axis.set_title(f"port at tt: echo {rejection:.1f} dB below the launch, 1 to 5 GHz")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/port_tt.png", dpi=90)
    print("wrote doc/port_tt.png", flush=True)


if __name__ == "__main__":
    eye_plot()
    port_plot()
