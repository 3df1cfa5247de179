# Tail gate settling after a kick

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waveform as wf  # noqa: E402
import whole  # noqa: E402

# Code 24 turns on the 8- and 16-unit segments, below the lock code at a Q of 4 and above it at a Q of 12
TRIAL_CODE = 24
TRIAL_LENGTH = 28e-6


def progress(message):
    print(f"gate_settle: {message}", file=sys.stderr, flush=True)


def main():
    vdd = float(whole.setting("SIGNOFF_VDD"))
    quality = float(whole.setting("SIGNOFF_COIL_Q", "12"))
    rp = whole.pm.coil_rp(quality)
    whole.prepare_folder()

    # run the start and the kick at full code, then one trial
    progress(f"code {TRIAL_CODE} after the kick, corner {whole.setting('SIGNOFF_CORNER')}, Q of {quality:g}, "
                   f"seed {whole.setting('SIGNOFF_SEED', '') or 'none'}")
    data = whole.held_run(vdd, rp, TRIAL_CODE, whole.GATE_SAVED, TRIAL_LENGTH)
    t = data["time"]
    start = (whole.START_US + whole.KICK_US) * 1e-6

    # judge the gates over the swing that the trial's decision reads
    gates = [data[f"v(xcore.xarray.gate{bit})"] for bit in range(6)]
    try:
        lag, code, bit = wf.gate_lag(t, gates, data["v(xcore.nbias_array)"],
                                     [(start, start + TRIAL_LENGTH, TRIAL_CODE)], whole.SAMPLE_WINDOW,
                                     whole.DECISION_AGE)
        peaks = wf.half_cycle_peaks(t, data["v(coilp)"] - data["v(coiln)"], start=t[-1] - whole.SAMPLE_WINDOW)
    except wf.WaveformError as error:
        sys.exit(f"gate_settle: {error}")
    if peaks.size == 0:
        sys.exit("gate_settle: no half cycle in the sampling window")
    progress(f"GATE{bit} {1e3 * lag:+.4f} mV from NBIAS_ARRAY at worst, swing {1e3 * peaks.max():.1f} mV")
    print(f"tail_gate_lag_mv = {1e3 * abs(lag):.6g}")
    print(f"swing_mv = {1e3 * peaks.max():.6g}")


if __name__ == "__main__":
    main()
