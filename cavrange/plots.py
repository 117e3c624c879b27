# =============================================================================
# cavrange/plots.py
# Datasheet plots from whole-circuit records
# =============================================================================

"""python3 -m cavrange.plots RECORD OUTPUT.png TITLE draws the held output over
2^e and the exponent against the input level of one record."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from . import FULL_SCALE, measure, post, records  # noqa: E402


def transfer(record_path, output, title):
    samples = post.valid_only(post.held_samples(records.read(record_path, post.COLUMNS)))
    order = np.argsort(samples.level)
    level = 1e3 * samples.level[order]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True, dpi=100)
    top.plot(level, 1e3 * samples.output[order] / 2.0 ** samples.exponent[order], ".", markersize=4)
    top.set_ylabel("output / 2^e (mV)")
    top.grid(True, alpha=0.3)
    top.set_title(title, fontsize=10)
    bottom.plot(level, [measure.ideal_exponent(x) for x in samples.level[order]], "x", markersize=6, label="ideal")
    bottom.plot(level, samples.exponent[order], "o", markersize=3, label="chosen")
    bottom.set_ylabel("exponent")
    bottom.set_xlabel("input (mV, differential)")
    bottom.set_xlim(-1e3 * FULL_SCALE, 1e3 * FULL_SCALE)
    bottom.legend(fontsize=8)
    bottom.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: python3 -m cavrange.plots RECORD OUTPUT.png TITLE")
    transfer(*sys.argv[1:])
