#!/usr/bin/env python3
import argparse
import math
import sys

import numpy


class SamplesError(Exception):
    pass


def read_samples(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SamplesError(f"cannot read {path}: {error.strerror}")

    names = None
    rows = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        if names is None:
            names = fields
            if len(set(names)) != len(names):
                raise SamplesError(f"{path}:{number}: repeated column name")
            continue
        if len(fields) != len(names):
            raise SamplesError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise SamplesError(f"{path}:{number}: not a number: {text}")
        if not all(math.isfinite(value) for value in row):
            raise SamplesError(f"{path}:{number}: not finite: {text}")
        rows.append(row)

    if names is None:
        raise SamplesError(f"{path}: no header line")
    if not rows:
        raise SamplesError(f"{path}: no samples")
    return names, numpy.array(rows, dtype=float)


def worst(mean, sigma):
    # the end of mean +- 3 sigma that lies farther from zero
    high = mean + 3.0 * sigma
    low = mean - 3.0 * sigma
    return high if abs(high) >= abs(low) else low


def sigma_ratio(a, b, resamples, seed):
    sigma_b = b.std(ddof=1)
    if sigma_b == 0.0:
        raise SamplesError("sigma ratio: denominator column has zero sigma")
    ratio = a.std(ddof=1) / sigma_b

    # paired bootstrap, since both columns usually come from the same devices
    rng = numpy.random.default_rng(seed)
    index = rng.integers(0, len(a), size=(resamples, len(a)))
    with numpy.errstate(divide="ignore", invalid="ignore"):
        boot = a[index].std(axis=1, ddof=1) / b[index].std(axis=1, ddof=1)
    boot = boot[numpy.isfinite(boot)]
    if len(boot) < resamples // 2:
        raise SamplesError("sigma ratio: too few usable resamples")
    low, high = numpy.percentile(boot, [2.5, 97.5])
    return ratio, low, high


def parse_extra(items):
    extra = {}
    for item in items:
        name, _, value = item.partition("=")
        try:
            sigma = float(value)
        except ValueError:
            raise SamplesError(f"--extra {item}: expected COLUMN=SIGMA")
        if not name or not math.isfinite(sigma) or sigma < 0:
            raise SamplesError(f"--extra {item}: expected COLUMN=SIGMA")
        extra[name] = sigma
    return extra


def main(argv):
    parser = argparse.ArgumentParser(
        prog="mcstats.py",
        description="Monte Carlo statistics. SAMPLES has a header line of column names "
                    "and one row a sample; '#' lines are comments.")
    parser.add_argument("samples")
    parser.add_argument("--min", type=int, default=20, help="fewest samples accepted")
    parser.add_argument("--ratio", action="append", default=[], metavar="A/B",
                        help="sigma of column A over sigma of column B, with a 95 %% interval")
    parser.add_argument("--extra", action="append", default=[], metavar="COLUMN=SIGMA",
                        help="independent sigma added in quadrature to a column")
    parser.add_argument("--limit", type=float, help="bound on |mean +- 3 sigma|")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--resamples", type=int, default=2000)
    options = parser.parse_args(argv)

    try:
        names, data = read_samples(options.samples)
        count = data.shape[0]
        if count < max(options.min, 2):
            raise SamplesError(f"{options.samples}: {count} samples, at least {max(options.min, 2)} needed")
        extra = parse_extra(options.extra)
        for name in extra:
            if name not in names:
                raise SamplesError(f"--extra: no column {name}")

        lines = []
        for column, name in enumerate(names):
            values = data[:, column]
            mean = values.mean()
            sigma = values.std(ddof=1)
            lines.append(f"{name}.n = {count}")
            lines.append(f"{name}.mean = {mean:.8g}")
            lines.append(f"{name}.sigma = {sigma:.8g}")
            if name in extra:
                sigma = math.hypot(sigma, extra[name])
                lines.append(f"{name}.sigma_total = {sigma:.8g}")
            end = worst(mean, sigma)
            lines.append(f"{name}.worst = {end:.8g}")
            if options.limit is not None:
                lines.append(f"{name}.within = {'yes' if abs(end) <= options.limit else 'no'}")

        for item in options.ratio:
            a, _, b = item.partition("/")
            if a not in names or b not in names:
                raise SamplesError(f"--ratio {item}: no such column")
            ratio, low, high = sigma_ratio(data[:, names.index(a)], data[:, names.index(b)],
                                           options.resamples, options.seed)
            lines.append(f"{a}:{b}.ratio = {ratio:.4f}")
            lines.append(f"{a}:{b}.ratio_low = {low:.4f}")
            lines.append(f"{a}:{b}.ratio_high = {high:.4f}")
    except SamplesError as error:
        print(f"mcstats: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
