"""Monte Carlo sample summary"""

import argparse
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
RUN_DIR = ROOT / "build" / "signoff" / "primitives" / "spec" / "clock"
BINS = 8


class SampleError(Exception):
    pass


def read_samples(run_dir, figure):
    """The figure of every tt_sample_N/post.log under run_dir, in sample order"""
    folders = sorted(pathlib.Path(run_dir).glob("tt_sample_*"), key=_sample_number)
    if not folders:
        raise SampleError(f"no tt_sample_* folders in {run_dir}; run signoff first")
    pattern = re.compile(rf"^{re.escape(figure)} = (\S+)\s*$", re.M)
    values = []
    for folder in folders:
        log = folder / "post.log"
        if not log.is_file():
            raise SampleError(f"{log} is missing")
        found = pattern.findall(log.read_text())
        if len(found) != 1:
            raise SampleError(f"{log} holds {len(found)} values of {figure}, not one")
        try:
            value = float(found[0])
        except ValueError:
            raise SampleError(f"{log}: {figure} = {found[0]} is not a number") from None
        if not math.isfinite(value):
            raise SampleError(f"{log}: {figure} = {found[0]} is not finite")
        values.append(value)
    return values


def summary(values):
    """Count, mean, sample sigma (n - 1, as signoff takes it), least and greatest"""
    if len(values) < 2:
        raise SampleError(f"a sigma needs two samples or more, not {len(values)}")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return {"count": len(values), "mean": mean, "sigma": sigma, "least": min(values), "greatest": max(values)}


def histogram(values, bins=BINS):
    """Counts in equal bins from the least to the greatest value, as (low, high, count)"""
    low, high = min(values), max(values)
    width = (high - low) / bins or 1.0
    counts = [0] * bins
    for value in values:
        counts[min(int((value - low) / width), bins - 1)] += 1
    return [(low + k * width, low + (k + 1) * width, counts[k]) for k in range(bins)]


def _sample_number(path):
    match = re.search(r"_(\d+)$", path.name)
    return int(match.group(1)) if match else -1


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", nargs="?", type=pathlib.Path, default=RUN_DIR)
    parser.add_argument("--figure", default="sample_ps")
    args = parser.parse_args(argv)
    try:
        values = read_samples(args.run_dir, args.figure)
        result = summary(values)
    except SampleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"{args.figure} over {result['count']} samples in {args.run_dir}")
    print(f"mean {result['mean']:.2f}, sigma {result['sigma']:.3f}, "
          f"least {result['least']:.2f}, greatest {result['greatest']:.2f}")
    for low, high, count in histogram(values):
        print(f"{low:9.2f} to {high:9.2f}  {count:3d}  {'#' * count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
