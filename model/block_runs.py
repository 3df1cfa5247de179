# Model block runs

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "model"))
import phetank_model as pm  # noqa: E402
import waveform as wf  # noqa: E402
import whole  # noqa: E402

# codes near the lock at a Q of 12 and of 4
ARRAY_CODES = (16, 40)

# swing ramp of the array runs
BIAS_START = 6e-6
RAMP = ((0.12, 0.15, 3e-6), (0.15, 0.34, 18e-6), (0.34, 0.65, 8e-6))
START_SHARE = 0.7
FIT_RANGE = (0.14, 0.58)

# detector levels, replayed for LEVEL_TIME each
LEVELS = (0.13, 0.16, 0.19, 0.22, 0.25, 0.28, 0.32, 0.37)
LEVEL_TIME = 15e-6
LEVEL_SETTLED = 2e-6
SOURCE_R = 1e3
HARMONICS = 12
REPLAY_ERROR = 1e-3
COMP_GUARD = 1e-3

ARRAY_SAVED = ["v(coilp)", "v(coiln)", "i(vmeterp)", "i(vmetern)", "i(vdd)"]
DETECTOR_SAVED = ["v(det)", "v(ith)", "v(comp)"]


def held_code(vdd, code):
    return "\n* code held\n" + "\n".join(
        f"vcode{bit} code{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(6)) + "\n"


def ramp_loss(code):
    """Coil conductance that carries the swing up the RAMP, aimed with the typical fit."""
    aim = pm.ArrayFit(unit_current=2.0e-6, knee=0.12)
    points = [(0.0, START_SHARE * aim.conductance(code, RAMP[0][0])), (BIAS_START, aim.conductance(code, RAMP[0][0]))]
    time = BIAS_START
    for low, high, length in RAMP:
        for share in np.linspace(0, 1, 7)[1:]:
            points.append((time + share * length, aim.conductance(code, low + share * (high - low))))
        time += length
    return points, time


def array_run(vdd, code):
    """Core with CODE held, its swing ramped by the coil's loss, currents into the coil metered."""
    loss, stop = ramp_loss(code)
    body = whole.bench_lines(vdd, None, loss=loss, metered=True, start=RAMP[0][0], common=vdd - 0.5)
    name = f"array_code_{code}"
    text = whole.deck(f"phetank array run, code {code}", body + held_code(vdd, code), stop, ARRAY_SAVED,
                      f"{name}.txt")
    return whole.simulate(name, text)


def periods(data):
    """Each whole period of the differential swing, between rising zero crossings."""
    t = data["time"]
    differential = data["v(coilp)"] - data["v(coiln)"]
    rises = wf.crossings(t, differential, 0.0, "rise")
    if rises.size < 4:
        raise wf.WaveformError("fewer than three periods in the array run")
    return list(zip(rises[:-1], rises[1:]))


def cycle_conductance(data, start=0.0):
    """Swing, conductance and supply current, one point a period after START.

    The conductance is the in-phase current that the core gives the coil over
    the swing, from the power over each period.
    """
    t = data["time"]
    differential = data["v(coilp)"] - data["v(coiln)"]
    current = (data["i(vmeterp)"] - data["i(vmetern)"]) / 2
    amplitude, conductance, supply = [], [], []
    for left, right in periods(data):
        if left < start:
            continue
        inside = (t > left) & (t < right)
        times = np.concatenate(([left], t[inside], [right]))
        v = np.interp(times, t, differential)
        i = np.interp(times, t, current)
        power = np.trapezoid(v * i, times)
        energy = np.trapezoid(v * v, times)
        amplitude.append(0.5 * (np.max(v) - np.min(v)))
        conductance.append(power / energy)
        supply.append(-np.trapezoid(np.interp(times, t, data["i(vdd)"]), times) / (right - left))
    return np.array(amplitude), np.array(conductance), np.array(supply)


def period_swings(data):
    """Half the peak-to-peak differential swing of each period of an array run."""
    t = data["time"]
    differential = data["v(coilp)"] - data["v(coiln)"]
    spans = periods(data)
    swings = [0.5 * (np.max(differential[(t >= a) & (t <= b)]) - np.min(differential[(t >= a) & (t <= b)]))
              for a, b in spans]
    return spans, np.array(swings)


def reachable_levels(data):
    """The LEVELS that some period of the array run swings within 5% of.

    Where the corner's array is stronger than the ramp's aim, the ramp starts
    above the lowest levels, so those are left out of the replay.
    """
    _, swings = period_swings(data)
    return tuple(level for level in LEVELS if np.min(np.abs(swings / level - 1)) <= 0.05)


def replay_period(data, amplitude):
    """One period of COILP and COILN near AMPLITUDE, scaled to it and made to wrap smoothly."""
    t = data["time"]
    differential = data["v(coilp)"] - data["v(coiln)"]
    common = (data["v(coilp)"] + data["v(coiln)"]) / 2
    spans, swings = period_swings(data)
    nearest = int(np.argmin(np.abs(swings - amplitude)))
    if abs(swings[nearest] / amplitude - 1) > 0.05:
        raise wf.WaveformError(f"the array run never swung within 5% of {1e3 * amplitude:.0f} mV")
    left, right = spans[nearest]

    # resample one period and take out the drift of its envelope and common mode
    phase = np.linspace(0, 1, 201)
    times = left + phase * (right - left)
    v = np.interp(times, t, differential)
    cm = np.interp(times, t, common)
    high, low = int(np.argmax(v)), int(np.argmin(v))
    envelope = np.interp(phase, [phase[high], phase[low]], [v[high], -v[low]])
    v *= amplitude / envelope
    cm -= (cm[-1] - cm[0]) * phase
    v[-1] = v[0]
    return phase[:-1] * (right - left), v[:-1], cm[:-1], right - left


def fourier(samples, harmonics):
    """Cosine and sine coefficients of one period sampled uniformly."""
    spectrum = np.fft.rfft(samples) / len(samples)
    cosines = 2 * spectrum.real[:harmonics + 1]
    sines = -2 * spectrum.imag[:harmonics + 1]
    cosines[0] /= 2
    return cosines, sines


def synthesis(cosines, sines, omega):
    terms = [f"{cosines[0]:.6g}"]
    for k in range(1, len(cosines)):
        terms.append(f"{cosines[k]:.6g}*cos({k * omega:.9g}*time)")
        terms.append(f"{sines[k]:.6g}*sin({k * omega:.9g}*time)")
    return "+".join(terms).replace("+-", "-")


def replay_sources(data, levels):
    """Sources that replay the array's waveform at each level in turn, as Fourier series.

    A series needs no breakpoints, where a PWL of every period made the run
    take small steps throughout.
    """
    shapes = [replay_period(data, level) for level in levels]
    period = float(np.mean([shape[3] for shape in shapes]))
    omega = 2 * np.pi / period
    plus_terms, minus_terms, ends = [], [], []
    start = 0.0
    for number, (phase, v, cm, _) in enumerate(shapes):
        count = int(round((LEVEL_TIME + (BIAS_START if number == 0 else 0)) / period))
        stop = start + count * period
        window = f"(u(time-{start:.9g})-u(time-{stop:.9g}))" if number else f"(1-u(time-{stop:.9g}))"
        for terms, wave in ((plus_terms, cm + v / 2), (minus_terms, cm - v / 2)):
            cosines, sines = fourier(wave, HARMONICS)
            rebuilt = np.fft.irfft(np.fft.rfft(wave)[:HARMONICS + 1], len(wave))
            if np.max(np.abs(rebuilt - wave)) > REPLAY_ERROR:
                raise wf.WaveformError(f"{HARMONICS} harmonics miss the waveform at {1e3 * levels[number]:.0f} mV")
            terms.append(f"{window}*({synthesis(cosines, sines, omega)})")
        ends.append(stop)
        start = stop
    plus = "\n+ + ".join(plus_terms)
    minus = "\n+ + ".join(minus_terms)
    return f"""
* replayed coil nodes through 1 kOhm
bcoilp coilp_drive 0 v = {plus}
rcoilp coilp_drive coilp {SOURCE_R}
bcoiln coiln_drive 0 v = {minus}
rcoiln coiln_drive coiln {SOURCE_R}
""", ends


def detector_lines(vdd):
    """Bias tree, detector and comparator wired as in the core, with their wire loads."""
    return f"""
* supply, reference current and enable
vdd vdd 0 {vdd}
iref vdd iref {whole.IREF}
rref vdd iref {whole.IREF_SHUNT}
ven en_drive 0 pwl(0 0 100n 0 105n {vdd})
ren en_drive en 1k

* amplitude sense as in phetank_core
xbias vdd 0 iref en nbias idet icmp ith isq bias_tree
xdet vdd 0 en coilp coiln idet det ref peak_detector
xcmp vdd 0 en det ref icmp ith comp_raw comparator
xcompbuf comp_raw 0 0 vdd vdd comp sky130_fd_sc_hd__buf_1
cw_det det 0 10f
cw_ref ref 0 10f
cw_comp comp_raw 0 5f
cw_nbias nbias 0 40f
cw_coilp coilp 0 60f
cw_coiln coiln 0 60f
"""


def detector_run(vdd, code, data, levels=LEVELS):
    """Detector and comparator on the array's own waveform at CODE, stepped through the levels."""
    sources, ends = replay_sources(data, levels)
    body = detector_lines(vdd) + sources
    name = f"detector_code_{code}"
    text = whole.deck(f"phetank detector run, code {code}", body, ends[-1], DETECTOR_SAVED, f"{name}.txt")
    return whole.simulate(name, text), ends


def level_margins(result, vdd):
    """Detector margin (DET less the comparator's threshold node) and COMP at the end of each level."""
    data, ends = result
    t = data["time"]
    margin = data["v(det)"] - data["v(ith)"]
    margins, drifts, comps = [], [], []
    for end in ends:
        inside = (t > end - LEVEL_SETTLED) & (t <= end)
        earlier = (t > end - 2 * LEVEL_SETTLED) & (t <= end - LEVEL_SETTLED)
        if not np.any(inside) or not np.any(earlier):
            raise wf.WaveformError("a detector level holds no samples")
        margins.append(np.mean(margin[inside]))
        drifts.append(np.mean(margin[inside]) - np.mean(margin[earlier]))
        comps.append(bool(np.mean(data["v(comp)"][inside]) > vdd / 2))
    return np.array(margins), np.array(drifts), comps



def noise_run(vdd, code, rp, kelvin):
    """Noise factor of the core at CODE from .noise at its balanced operating point.

    F is the noise current across the coil referred to the coil's own loss,
    inoise^2 / (4kT/Rp). A kit res_high_po runs beside it, because a poly
    resistor that made no noise in .noise would hide part of F.
    """
    name = f"noise_code_{code}"
    body = whole.bench_lines(vdd, rp, enabled=True) + held_code(vdd, code)
    text = f"""* phetank tank noise, code {code}
.include {whole.setting('SIGNOFF_HEADER')}
.include {whole.setting('SIGNOFF_NETLIST')}
.include {ROOT / 'build' / 'kitcells.spice'}
.include {ROOT / 'spice' / 'phetank_core.spice'}
* Name the Sparse solver, because ngspice refuses .noise under KLU
.options sparse
{body}
* test current across the coil
itest coilp coiln dc 0 ac 1

* poly resistor beside the core
icheck 0 rcheck dc 1u ac 1
xrcheck rcheck 0 0 sky130_fd_pr__res_high_po W=0.35 L=75

.control
ac lin 401 0.95meg 1.05meg
let zimag = imag(v(coilp) - v(coiln))
meas ac resonance_hz when zimag=0
set carrier = $&resonance_hz
let check_ohm = abs(v(rcheck)[200])
print check_ohm
noise v(coilp, coiln) itest lin 2 $carrier 1.01meg
setplot noise1
let noise_factor = inoise_spectrum * inoise_spectrum / (4 * {pm.BOLTZMANN} * {kelvin} / {rp})
print noise_factor[0] noise_factor[1]
noise v(rcheck) icheck lin 2 $carrier 1.01meg
setplot noise3
let resistor_noise = onoise_spectrum[0] * onoise_spectrum[0]
print resistor_noise
quit
.endc
.end
"""
    log = whole.simulate_log(name, text)
    if "error" in log.lower():
        raise SystemExit(f"model: {name} reported an error")
    if "Using SPARSE" not in log or "Using KLU" in log:
        raise SystemExit(f"model: {name} did not run on the Sparse solver")
    values = printed(log)
    for key in ("resonance_hz", "check_ohm", "noise_factor[0]", "noise_factor[1]", "resistor_noise"):
        if key not in values:
            raise SystemExit(f"model: {name} printed no {key}")
    ratio = values["resistor_noise"] / (4 * pm.BOLTZMANN * kelvin * values["check_ohm"])
    return values["noise_factor[0]"], values["noise_factor[1]"], ratio, values["resonance_hz"]


def printed(log):
    """Every 'name = number' line of an ngspice log."""
    values = {}
    for line in log.splitlines():
        fields = line.split("=")
        if len(fields) == 2:
            try:
                values[fields[0].strip()] = float(fields[1].split()[0])
            except (ValueError, IndexError):
                pass
    return values
