# phetank model bench

import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import block_runs as br  # noqa: E402
import phetank_model as pm  # noqa: E402

COILS = (4, 12)


def progress(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def fit_core(vdd):
    """Run the array and detector block runs at each code and fit the core."""
    fits, trips, supplies, records = [], [], [], {}
    for code in br.ARRAY_CODES:
        data = br.array_run(vdd, code)
        amplitude, conductance, supply = br.cycle_conductance(data, start=br.BIAS_START)
        inside = (amplitude >= br.FIT_RANGE[0]) & (amplitude <= br.FIT_RANGE[1])
        fit, worst = pm.fit_array(code, amplitude[inside], conductance[inside])
        progress(f"code {code}: I_unit {1e6 * fit.unit_current:.3f} uA, V_knee {1e3 * fit.knee:.1f} mV, "
                 f"worst fit error {100 * worst:.2f} % over {inside.sum()} periods")

        levels = br.reachable_levels(data)
        if levels != br.LEVELS:
            progress(f"code {code}: the array run reaches the detector levels from {1e3 * levels[0]:.0f} to "
                     f"{1e3 * levels[-1]:.0f} mV alone, leaving out {len(br.LEVELS) - len(levels)} of them")
        detector = br.detector_run(vdd, code, data, levels)
        margins, drifts, comps = br.level_margins(detector, vdd)
        for level, margin, drift, comp in zip(levels, margins, drifts, comps):
            progress(f"code {code}: swing {1e3 * level:.0f} mV, margin {1e3 * margin:+.2f} mV "
                     f"(drift {1e3 * drift:+.2f} mV over the last 2 us), COMP {'high' if comp else 'low'}")
            if (margin > br.COMP_GUARD and not comp) or (margin < -br.COMP_GUARD and comp):
                raise SystemExit(f"model: COMP disagrees with the detector margin at {1e3 * level:.0f} mV")
        trip = pm.trip_amplitude(levels, margins)
        progress(f"code {code}: trip amplitude {1e3 * trip:.1f} mV")

        # supply current at the periods nearest the trip
        near = np.argsort(np.abs(amplitude - trip))[:3]
        fits.append(fit)
        trips.append(trip)
        supplies.append(float(np.mean(supply[near])))
        records[code] = {"amplitude": amplitude.tolist(), "conductance": conductance.tolist(),
                         "supply": supply.tolist(), "levels": list(levels), "margins": margins.tolist()}
    return pm.Core(tuple(br.ARRAY_CODES), tuple(fits), tuple(trips), tuple(supplies)), records


def save(core, records, folder):
    """Keep the fit and its points in the run folder for records and plots."""
    fit = {
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "codes": list(core.codes),
        "unit_current": [f.unit_current for f in core.fits],
        "knee": [f.knee for f in core.fits],
        "trips": list(core.trips),
        "supplies": list(core.supplies),
        "points": records,
    }
    (Path(folder) / "model_fit.json").write_text(json.dumps(fit, indent=1))


def load(path):
    fit = json.loads(Path(path).read_text())
    fits = tuple(pm.ArrayFit(unit, knee) for unit, knee in zip(fit["unit_current"], fit["knee"]))
    return pm.Core(tuple(fit["codes"]), fits, tuple(fit["trips"]), tuple(fit["supplies"]))


def corner_of(path):
    return json.loads(Path(path).read_text())["corner"]


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = os.environ["SIGNOFF_DIR"]
    br.whole.prepare_folder()
    progress(f"block runs at corner {os.environ.get('SIGNOFF_CORNER', '?')}, codes {br.ARRAY_CODES}")
    core, records = fit_core(vdd)
    save(core, records, folder)

    # locked code and swing for each coil
    for quality in COILS:
        rp = pm.coil_rp(quality)
        lock, saturated = core.search(rp)
        swing = core.steady_swing(lock, rp)
        progress(f"Q of {quality}: lock code {lock}{', saturated' if saturated else ''}, swing {1e3 * swing:.1f} mV")
        print(f"trip_q{quality}_mv = {1e3 * core.trip(lock):.6g}")
        print(f"lock_code_q{quality} = {lock}")
        print(f"swing_q{quality}_mv = {1e3 * swing:.6g}")


if __name__ == "__main__":
    main()
