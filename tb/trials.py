# Calibration trial margins

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveform as wf  # noqa: E402
import whole  # noqa: E402

MARGIN_SAVED = ["v(xcore.det)", "v(xcore.ith)"]


def margin(data):
    """Comparator input less its threshold: DET against REF plus the threshold drop."""
    return data["v(xcore.det)"] - data["v(xcore.ith)"]


def steady_margin(vdd, rp, code):
    """Margin and COMP at the end of a run that holds CODE after the start."""
    data = whole.held_run(vdd, rp, code, MARGIN_SAVED)
    end = data["time"][-1]
    value = wf.sample(data["time"], margin(data), [end])[0]
    comp = wf.sample(data["time"], data["v(comp)"], [end])[0]
    return value, comp > vdd / 2


def main():
    vdd = float(whole.setting("SIGNOFF_VDD"))
    quality = float(whole.setting("SIGNOFF_COIL_Q", "12"))
    rp = whole.pm.coil_rp(quality)
    whole.prepare_folder()

    # run the calibration with the comparator inputs saved
    print(f"trials: whole circuit, corner {whole.setting('SIGNOFF_CORNER')}, Q of {quality:g}", file=sys.stderr)
    data = whole.whole_run(vdd, rp, MARGIN_SAVED)
    t = data["time"]
    code = wf.code_word(data, vdd)
    found = wf.trials(t, code)
    if not found:
        sys.exit("trials: no calibration trial found")

    # compare each decision with the steady state at its code
    wrong = 0
    worst_lag = -np.inf
    for number, (start, end, trial_code) in enumerate(found, 1):
        when = end - whole.DECISION_AGE
        value = wf.sample(t, margin(data), [when])[0]
        passed = wf.sample(t, data["v(comp)"], [when])[0] > vdd / 2
        steady, steady_pass = steady_margin(vdd, rp, trial_code)
        wrong += int(passed != steady_pass)
        worst_lag = max(worst_lag, value - steady)
        print(f"trials: trial {number} code {trial_code}: margin {1e3 * value:.1f} mV at its last sample, "
              f"{'pass' if passed else 'fail'}; steady {1e3 * steady:.1f} mV, {'pass' if steady_pass else 'fail'}",
              file=sys.stderr)
        print(f"trial{number}_code = {trial_code}")
        print(f"trial{number}_margin_mv = {1e3 * value:.6g}")
        print(f"trial{number}_steady_mv = {1e3 * steady:.6g}")
    print(f"trials = {len(found)}")
    print(f"wrong_decisions = {wrong}")
    print(f"worst_lag_mv = {1e3 * worst_lag:.6g}")


if __name__ == "__main__":
    main()
