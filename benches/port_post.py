"""Port bench figures."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from sawdex import isolation, wrdata  # noqa: E402

# data states of the driver, by the input held high
STATES = ["txp", "txn"]
NAMES = ["frequency", "launch_re", "launch_im", "echo_re", "echo_im", "reflection_re", "reflection_im"]


def read(folder, state):
    """Return the frequency and the complex launch, echo and pin reflection of one data state."""
    record = wrdata.read(Path(folder) / f"port_{state}.dat", NAMES)
    return {
        "frequency": record["frequency"],
        "launch": record["launch_re"] + 1j * record["launch_im"],
        "echo": record["echo_re"] + 1j * record["echo_im"],
        "reflection": record["reflection_re"] + 1j * record["reflection_im"],
    }


def figures(record):
    """Return the echo rejection from 1 to 5 GHz and the worst pin reflection up to 5 GHz."""
    freq = record["frequency"]
    return {
        "echo_rejection": isolation.echo_rejection_db(freq, record["echo"], record["launch"], 1e9, 5e9),
        "reflection": isolation.return_loss_db(freq, record["reflection"], 5e9),
    }


def main():
    # each state's own figures
    folder = Path(os.environ["SIGNOFF_DIR"])
    by_state = {state: figures(read(folder, state)) for state in STATES}
    for state, found in by_state.items():
        print(f"echo_rejection_{state}_db = {found['echo_rejection']:.3f}")
        print(f"return_loss_{state}_db = {found['reflection']:.3f}")
        print(f"far_reflection_{state}_db = {found['reflection']:.3f}")

    # the worse state under the rows' names
    rejection = isolation.worse_rejection_db({state: found["echo_rejection"] for state, found in by_state.items()})
    reflection = isolation.worse_reflection_db({state: found["reflection"] for state, found in by_state.items()})
    print(f"echo_rejection_db = {rejection:.3f}")
    print(f"return_loss_db = {reflection:.3f}")
    print(f"far_reflection_db = {reflection:.3f}")


if __name__ == "__main__":
    main()
