# Model records against coil Q and corner

import argparse
import csv
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import bench  # noqa: E402
import phetank_model as pm  # noqa: E402

QUALITIES = (2.5, 3, 3.5, 4, 5, 6, 8, 10, 12, 15, 20, 25, 30)
GRID = tuple(round(2.0 + 0.05 * step, 2) for step in range(561))
MARGIN_COILS = (4, 12)


def millivolts(value):
    return "above fit" if value == math.inf else f"{1e3 * value:.1f}"


def lock_record(corner, core):
    rows = []
    for quality in GRID:
        rp = pm.coil_rp(quality)
        lock, saturated = core.search(rp)
        swing = core.steady_swing(lock, rp)
        rows.append({"corner": corner, "q": quality, "rp_ohm": round(rp, 1), "lock_code": lock,
                     "saturated": int(saturated), "swing_mv": millivolts(swing),
                     "trip_mv": f"{1e3 * core.trip(lock):.1f}", "supply_ua": f"{1e6 * core.supply(lock):.1f}"})
    return rows


def margin_record(corner, core):
    rows = []
    for quality in MARGIN_COILS:
        rp = pm.coil_rp(quality)
        for code in range(1, pm.CODES):
            swing = core.steady_swing(code, rp)
            margin = swing - core.trip(code)
            rows.append({"corner": corner, "q": quality, "code": code, "swing_mv": millivolts(swing),
                         "margin_mv": millivolts(margin), "trips": int(core.trips_at(code, rp))})
    return rows


def write(path, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def main():
    parser = argparse.ArgumentParser(description="Model records from model_fit.json files, one a corner")
    parser.add_argument("fits", nargs="+")
    parser.add_argument("--out", default="build/records")
    arguments = parser.parse_args()

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    locks, margins = [], []
    for path in arguments.fits:
        core = bench.load(path)
        corner = bench.corner_of(path)
        print(f"records: {corner} from {path}", file=sys.stderr)
        locks += lock_record(corner, core)
        margins += margin_record(corner, core)

    # print the lock against Q, one line a Q
    print("| Q | Rp (Ohm) | " + " | ".join(f"{row['corner']} code, swing (mV), supply (uA)"
                                           for row in locks if row["q"] == QUALITIES[0]) + " |")
    for quality in QUALITIES:
        cells = [f"{row['lock_code']}{' sat' if row['saturated'] else ''}, {row['swing_mv']}, {row['supply_ua']}"
                 for row in locks if row["q"] == quality]
        print(f"| {quality:g} | {pm.coil_rp(quality):.0f} | " + " | ".join(cells) + " |")

    # print the coil range that each corner holds within the amplitude row's limits
    for corner in sorted({row["corner"] for row in locks}):
        rows = [row for row in locks if row["corner"] == corner]
        held = [not row["saturated"] and row["swing_mv"] != "above fit" and 150 <= float(row["swing_mv"]) <= 320
                for row in rows]
        if not any(held):
            print(f"records: {corner}: no coil Q holds the swing within 150 to 320 mV")
            continue
        first = held.index(True)
        last = first
        while last + 1 < len(rows) and held[last + 1]:
            last += 1
        miss = f"then {rows[last + 1]['swing_mv']} mV at a Q of {rows[last + 1]['q']:g}" if last + 1 < len(rows) else ""
        print(f"records: {corner}: swing within 150 to 320 mV from a Q of {rows[first]['q']:g} "
              f"to {rows[last]['q']:g} {miss}".rstrip())

    # print the smallest search margin on each side of the trip
    for corner in sorted({row["corner"] for row in margins}):
        for quality in MARGIN_COILS:
            rows = [row for row in margins if row["corner"] == corner and row["q"] == quality
                    and row["margin_mv"] != "above fit"]
            above = [float(row["margin_mv"]) for row in rows if float(row["margin_mv"]) > 0]
            below = [float(row["margin_mv"]) for row in rows if float(row["margin_mv"]) <= 0]
            print(f"records: {corner}, Q of {quality}: smallest margin above the trip "
                  f"{min(above) if above else float('nan'):.1f} mV, below it {max(below) if below else float('nan'):.1f} mV")

    write(out / "lock_against_q.csv", locks)
    write(out / "search_margins.csv", margins)
    print(f"records: written to {out}", file=sys.stderr)


if __name__ == "__main__":
    main()
