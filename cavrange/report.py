# =============================================================================
# cavrange/report.py
# Table of held samples from a whole-circuit record
# =============================================================================

"""python3 -m cavrange.report RECORD prints each sample's input, exponent and held output."""

import sys

from . import measure, post, records


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m cavrange.report RECORD")
    samples = post.held_samples(records.read(argv[1], post.COLUMNS))
    print(f"{'cycle':>5s}  {'input mV':>9s}  {'exp':>3s}  {'ideal':>5s}  {'output mV':>9s}  {'out/2^e mV':>10s}  valid")
    for cycle, level, output, exponent, valid in zip(samples.cycle, samples.level, samples.output,
                                                     samples.exponent, samples.valid):
        print(f"{cycle:5d}  {1e3 * level:9.3f}  {exponent:3d}  {measure.ideal_exponent(level):5d}"
              f"  {1e3 * output:9.2f}  {1e3 * output / 2**exponent:10.3f}  {int(valid)}")


if __name__ == "__main__":
    main(sys.argv)
