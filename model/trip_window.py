# Locked swing over the trip's spread

import argparse
import csv
import dataclasses
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import phetank_model as pm  # noqa: E402

COILS = (4, 12)
SIGMAS = 3
LIMITS_MV = (150.0, 320.0)
WHERE = re.compile(r"^\s*([A-Za-z0-9_]+), sigma of (\d+) samples\s*$")


def progress(message):
    print(f"window: {message}", file=sys.stderr, flush=True)


def offset_sigmas(path, row="offset"):
    """Sigma of the trip at the comparator input, in mV, by corner, from a run's values.csv."""
    sigmas = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path} has no row, where and value columns")
        for line in reader:
            if line["row"] != row:
                continue
            match = WHERE.match(line["where"] or "")
            if not match:
                raise ValueError(f"{path}: cannot read the corner and sample count from {line['where']!r}")
            value = float(line["value"])
            if not value >= 0:
                raise ValueError(f"{path}: sigma {value} at {match.group(1)} is not a sigma")
            sigmas[match.group(1)] = value
    if not sigmas:
        raise ValueError(f"{path} holds no {row} row")
    return sigmas


def shifted_core(core, levels, margins, offset):
    """The core with every code's trip moved by a comparator-input offset in volts."""
    trips = tuple(pm.trip_amplitude(levels[code], margins[code], offset) for code in core.codes)
    return dataclasses.replace(core, trips=trips)


def window(core, levels, margins, sigma):
    """Lock code and swing at the trip's mean and at 3 sigma either side, for each coil."""
    rows = []
    for shift in (-SIGMAS, 0, SIGMAS):
        shifted = shifted_core(core, levels, margins, shift * sigma)
        for quality in COILS:
            rp = pm.coil_rp(quality)
            lock, saturated = shifted.search(rp)
            rows.append({"shift_sigma": shift, "q": quality, "trip_mv": 1e3 * shifted.trip(lock),
                         "lock_code": lock, "saturated": saturated,
                         "swing_mv": 1e3 * shifted.steady_swing(lock, rp)})
    return rows


def load_points(path):
    """Detector levels and margins for each code of a model fit."""
    points = json.loads(Path(path).read_text())["points"]
    levels = {int(code): record["levels"] for code, record in points.items()}
    margins = {int(code): record["margins"] for code, record in points.items()}
    return levels, margins


def main():
    parser = argparse.ArgumentParser(description="Model's locked swing at the trip's mean and 3 sigma")
    parser.add_argument("offsets", help="values.csv of an offset run")
    parser.add_argument("fits", nargs="+", help="model_fit.json files, one a corner")
    parser.add_argument("--out", default="build/window/window.csv")
    arguments = parser.parse_args()

    sigmas = offset_sigmas(arguments.offsets)
    rows = []
    for path in arguments.fits:
        corner = bench.corner_of(path)
        if corner not in sigmas:
            sys.exit(f"window: the offset run has no sigma at corner {corner}")
        sigma = 1e-3 * sigmas[corner]
        progress(f"{corner}: trip sigma {1e3 * sigma:.3f} mV at the comparator input")
        levels, margins = load_points(path)
        for row in window(bench.load(path), levels, margins, sigma):
            rows.append({"corner": corner, "sigma_mv": f"{1e3 * sigma:.3f}", **row})

    # write and judge the table
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    outside = 0
    print("| Corner | Q | Trip shift | Trip (mV) | Lock code | Swing (mV) |")
    print("| --- | --- | --- | --- | --- | --- |")
    for row in rows:
        inside = LIMITS_MV[0] <= row["swing_mv"] <= LIMITS_MV[1] and not row["saturated"]
        outside += not inside
        print(f"| {row['corner']} | {row['q']} | {row['shift_sigma']:+d} sigma | {row['trip_mv']:.1f} | "
              f"{row['lock_code']}{' saturated' if row['saturated'] else ''} | "
              f"{row['swing_mv']:.1f}{'' if inside else ' outside'} |")
    progress(f"wrote {out}, {outside} of {len(rows)} swings outside {LIMITS_MV[0]:g} to {LIMITS_MV[1]:g} mV")
    return 1 if outside else 0


if __name__ == "__main__":
    sys.exit(main())
