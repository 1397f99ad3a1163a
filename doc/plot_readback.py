"""Plot the read-back of the line bench against its sampled input.

Usage: python3 doc/plot_readback.py RUN_FOLDER OUTPUT.png, where RUN_FOLDER is
a line run of signoff, such as build/signoff/bonsam/spec/line/tt.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import figures  # noqa: E402


def main(folder, output):
    reads, samples, _, _, _ = figures.load(Path(folder) / "records.txt")
    inputs = figures.series(samples, 32)
    values = figures.series(reads, 32)

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.5), sharex=True, dpi=100)
    for name, part in (("fast", slice(0, 16)), ("slow", slice(16, 32))):
        gain, _ = figures.line_error(values[part], inputs[part])
        order = np.argsort(inputs[part])
        x = inputs[part][order]
        label = f"{name} range, gain {gain:.4f}"
        top.plot(x, values[part][order], "o-", markersize=4, label=label)
        bottom.plot(x, 1000 * (values[part] + gain * inputs[part])[order], "o-", markersize=4, label=label)
    top.set_ylabel("read-back (V)")
    top.grid(True, alpha=0.3)
    top.legend(fontsize=8)
    bottom.set_xlabel("sampled input, inp - inn (V)")
    bottom.set_ylabel("error after gain fit (mV)")
    bottom.grid(True, alpha=0.3)
    fig.suptitle("16 cells of each range after its trim", fontsize=10)
    fig.tight_layout()
    fig.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
