"""Port bench figures."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from sawdex import isolation, wrdata  # noqa: E402

NAMES = ["frequency", "launch_re", "launch_im", "echo_re", "echo_im", "gamma_re", "gamma_im", "far_re", "far_im"]


def main():
    # read the AC record
    record = wrdata.read(Path(os.environ["SIGNOFF_DIR"]) / "port.dat", NAMES)
    freq = record["frequency"]
    launch = record["launch_re"] + 1j * record["launch_im"]
    echo = record["echo_re"] + 1j * record["echo_im"]
    gamma = record["gamma_re"] + 1j * record["gamma_im"]
    far = record["far_re"] + 1j * record["far_im"]

    # echo in band, and the worst reflections up to 5 GHz
    print(f"echo_rejection_db = {isolation.echo_rejection_db(freq, echo, launch, 1e9, 5e9):.3f}")
    print(f"return_loss_db = {isolation.return_loss_db(freq, gamma, 5e9):.3f}")
    print(f"far_reflection_db = {isolation.return_loss_db(freq, far, 5e9):.3f}")


if __name__ == "__main__":
    main()
