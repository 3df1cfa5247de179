# Whole-circuit bench

import argparse
import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "model"))
import phetank_model as pm  # noqa: E402
import waveform as wf  # noqa: E402

# bench coil
COIL_L = 100e-6
COIL_C = 250e-12
PAD_C = 3e-12
IREF = 2e-6
IREF_SHUNT = 100e6

# calibration timing
WHOLE_STOP = 280e-6
START_US = 10
KICK_US = 2
TRIAL_US = 60
SAMPLES = 8
TRIP_HOLD = 5e-6
SAMPLE_WINDOW = 8e-6
# The FSM decides on COMP as it was two clocks before the trial's last edge
DECISION_AGE = 2e-6
PULL_WINDOW = 30e-6
SIMULATION_TIMEOUT = 3600

# Leeson estimate
PHASE_NOISE_Q = 12
PHASE_NOISE_OFFSET = 10e3

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

SAVED = ["v(coilp)", "v(coiln)", "v(clkout)", "v(comp)", "v(en)", "i(vdd)"]
FSM_SAVED = ["v(locked)", "v(saturated)"] + [f"v(code{bit})" for bit in range(6)]
GATE_SAVED = [f"v(xcore.xarray.gate{bit})" for bit in range(6)] + ["v(xcore.nbias_array)"]


def progress(message):
    print(f"whole: {message}", file=sys.stderr, flush=True)


def setting(name, default=None):
    value = os.environ.get(name, default)
    if value is None:
        sys.exit(f"whole: {name} is not set")
    return value


def bench_lines(vdd, rp, loss=None, metered=False, start=0.01, common=None, enabled=False, core_enable="en"):
    """Bench around the core: supply, IREF, EN, CLK and the coil.

    CORE_ENABLE names the node on the core's EN pin: the bench's EN, or the
    logic's ANA_EN where the logic runs in the deck.

    LOSS, a PWL list of (time, siemens), replaces the coil's Rp by a stepped
    conductance, and METERED puts 0 V sources between the core and the coil.
    The tank starts at START differential about COMMON (VDD when not given).
    ENABLED holds EN high from the start, for an operating point.
    """
    common = vdd if common is None else common
    core_pins = "coilp_core coiln_core" if metered else "coilp coiln"
    if loss is None:
        coil_loss = f"rcoil coilp coiln {rp}"
    else:
        points = " ".join(f"{time:.6g} {siemens:.6g}" for time, siemens in loss)
        coil_loss = ("vloss loss 0 pwl(" + points + ")\n"
                     "bloss coilp coiln i = v(coilp, coiln) * v(loss)")
    enable = f"{vdd}" if enabled else f"pwl(0 0 100n 0 105n {vdd})"
    initial = "" if enabled else f".ic v(coilp)={common + start / 2} v(coiln)={common - start / 2}"
    meters = "vmeterp coilp_core coilp 0\nvmetern coiln_core coiln 0\n" if metered else ""
    return f"""
* supply and reference current
vdd vdd 0 {vdd}
iref vdd iref {IREF}
rref vdd iref {IREF_SHUNT}

* enable and clock with 5 ns edges through 1 kOhm
ven en_drive 0 {enable}
ren en_drive en 1k
vclk clk_drive 0 pulse(0 {vdd} 500n 5n 5n 495n 1u)
rclk clk_drive clk 1k

* coil and pads
lcoil coilp coiln {COIL_L}
ccoil coilp coiln {COIL_C}
{coil_loss}
cpadp coilp 0 {PAD_C}
cpadn coiln 0 {PAD_C}

* macro core and its clock load
{meters}xcore vdd 0 {core_pins} iref {core_enable} code0 code1 code2 code3 code4 code5 comp clkout phetank_core
xload clkout 0 0 0 vdd vdd loadq sky130_fd_sc_hd__dfxtp_1

* start the tank from its differential initial condition
{initial}
"""


def deck(title, body, stop, saved, output):
    header = setting("SIGNOFF_HEADER")
    netlist = setting("SIGNOFF_NETLIST")
    return f"""* {title}
.include {header}
.include {netlist}
.include {ROOT / 'build' / 'kitcells.spice'}
.include {ROOT / 'spice' / 'phetank_core.spice'}
* Name KLU, because this ngspice otherwise takes Sparse, which is about a fifth slower here
.options reltol=1e-4 klu
{body}
.control
save {' '.join(saved)}
tran 5n {stop} 0 10n uic
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata {output} {' '.join(saved)}
quit
.endc
.end
"""


def simulate_log(name, text):
    """Run one deck in the bench's folder and return its log; a failed run stops the bench."""
    folder = Path(setting("SIGNOFF_DIR"))
    (folder / f"{name}.sp").write_text(text)
    log = folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, timeout=SIMULATION_TIMEOUT,
                                stdout=log.open("w"), stderr=subprocess.STDOUT)
    except subprocess.TimeoutExpired:
        sys.exit(f"whole: {name} ran out of time")
    text = log.read_text(errors="replace")
    failed = [mark for mark in ("simulation interrupted", "timestep too small", "fatal error") if mark in text.lower()]
    if result.returncode != 0 or failed:
        sys.exit(f"whole: {name} failed (see {log})")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    progress(f"{name} took {cpu:.1f} s of CPU")
    return text


def simulate(name, text):
    """Run one transient deck and read the vectors that it wrote."""
    simulate_log(name, text)
    return wf.read_table(Path(setting("SIGNOFF_DIR")) / f"{name}.txt")


def logic_lines(vdd, run=None, mode=0, code_in=0, nper=4, fref="clk"):
    """Static inputs of the logic: RUN (a PWL list, high when not given), MODE, CODE_IN, NPER and FREF."""
    lines = ["* logic inputs"]
    if run is None:
        lines.append(f"vrun run 0 {vdd}")
    else:
        lines.append("vrun run 0 pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in run) + ")")
    for name, value, width in (("mode", mode, 2), ("code_in", code_in, 6), ("nper", nper, 5)):
        for bit in range(width):
            lines.append(f"v{name}{bit} {name}{bit} 0 {vdd if value >> bit & 1 else 0}")
    if fref != "fref":
        lines.append(f"vfref fref {fref} 0")
    return "\n".join(lines) + f"""

* calibration logic
.include {ROOT / 'spice' / 'cal_fsm_cosim.sp'}
"""


def whole_run(vdd, rp, saved=()):
    body = bench_lines(vdd, rp, core_enable="ana_en") + logic_lines(vdd)
    text = deck("phetank whole circuit", body, WHOLE_STOP, SAVED + FSM_SAVED + GATE_SAVED + list(saved), "whole.txt")
    return simulate("whole", text)


def held_run(vdd, rp, code, saved=(), length=TRIAL_US * 1e-6):
    """Run from full code into CODE held for LENGTH after the start and its kick."""
    held = (START_US + KICK_US) * 1e-6
    sources = []
    for bit in range(6):
        level = vdd if code >> bit & 1 else 0
        sources.append(f"vcode{bit} code{bit} 0 pwl(0 {vdd} {held} {vdd} {held + 5e-9} {level})")
    body = bench_lines(vdd, rp) + "\n* code held\n" + "\n".join(sources) + "\n"
    stop = held + length
    name = f"steady_{code}"
    return simulate(name, deck(f"phetank steady code {code}", body, stop, SAVED + list(saved), f"{name}.txt"))


def macro_capacitance(frequency):
    """Differential capacitance that the macro adds to the coil, from the tank's frequency."""
    return 1 / ((2 * math.pi * frequency) ** 2 * COIL_L) - COIL_C - PAD_C / 2


def trips_at(vdd, rp, code, frequencies=None):
    """Steady run with CODE held, judged by the calibration's own rule.

    FREQUENCIES, a dict, takes the run's frequency over its last PULL_WINDOW by code.
    """
    data = held_run(vdd, rp, code)
    stop = data["time"][-1]
    times = stop - 0.5e-6 - 1e-6 * np.arange(SAMPLES)
    comp = wf.sample(data["time"], data["v(comp)"], times)
    if frequencies is not None:
        try:
            frequency = wf.frequency(data["time"], data["v(coilp)"] - data["v(coiln)"], stop - PULL_WINDOW, stop)
        except wf.WaveformError as error:
            progress(f"code {code}: no frequency ({error})")
        else:
            frequencies[code] = frequency
            progress(f"code {code}: {frequency / 1e6:.6f} MHz, macro {1e12 * macro_capacitance(frequency):.3f} pF")
    return bool(np.all(comp > vdd / 2))


def lowest_tripping(vdd, rp, lock_code, frequencies=None):
    """Lowest tripping code near the lock, from steady runs until a failing code sits below a tripping one."""
    results = {}

    def trips(code):
        if code not in results:
            results[code] = trips_at(vdd, rp, code, frequencies)
            progress(f"code {code} {'trips' if results[code] else 'does not trip'}")
        return results[code]

    code = max(lock_code - 1, 0)
    if trips(code):
        while code > 0 and trips(code - 1):
            code -= 1
        return code
    while code < 63:
        code += 1
        if trips(code):
            return code
    return None


def prepare_folder():
    """Give the run folder signoff's ngspice settings and the compiled FSM."""
    folder = Path(setting("SIGNOFF_DIR"))
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "build").mkdir(exist_ok=True)
    vvp = folder / "build" / "cal_fsm.vvp"
    if not vvp.exists():
        vvp.symlink_to(ROOT / "build" / "cal_fsm.vvp")


def model_figures(vdd, quality, rp, code):
    """Model's lock code less the transistors', and at a Q of 12 the Leeson estimate."""
    import bench as model_bench
    import block_runs

    core, records = model_bench.fit_core(vdd)
    model_bench.save(core, records, setting("SIGNOFF_DIR"))
    lock, saturated = core.search(rp)
    swing = core.steady_swing(lock, rp)
    progress(f"model: lock code {lock}{', saturated' if saturated else ''}, swing {1e3 * swing:.1f} mV")
    figures = {"model_code": lock}
    if code is not None:
        figures["model_code_error_lsb"] = lock - code
    else:
        progress("the transistors never locked, so model_code_error_lsb is not printed")

    if quality == PHASE_NOISE_Q:
        kelvin = float(setting("SIGNOFF_TEMP")) + 273.15
        factor, factor_off, ratio, carrier = block_runs.noise_run(vdd, lock, rp, kelvin)
        progress(f"noise factor {factor:.3f} at {carrier / 1e6:.4f} MHz, {factor_off:.3f} at 1.01 MHz, "
                 f"res_high_po noise {ratio:.3f} of 4kTR")
        if abs(ratio - 1) > 0.05:
            sys.exit(f"whole: the kit's poly resistor makes {ratio:.3f} of its 4kTR in .noise")
        figures["noise_factor"] = factor
        figures["phase_noise_dbc_hz"] = pm.leeson(PHASE_NOISE_OFFSET, quality, swing, rp, factor, kelvin, carrier)
        progress(f"phase noise {figures['phase_noise_dbc_hz']:.1f} dBc/Hz at 10 kHz, a Leeson model estimate from .noise")
    return figures


def main():
    parser = argparse.ArgumentParser(description="Whole-circuit bench")
    parser.add_argument("--sweep", action="store_true",
                        help="run the code sweep under a mismatch seed too")
    arguments = parser.parse_args()
    vdd = float(setting("SIGNOFF_VDD"))
    quality = float(setting("SIGNOFF_COIL_Q", "12"))
    if quality <= 0:
        sys.exit(f"whole: no bench coil for a Q of {quality:g}")
    rp = pm.coil_rp(quality)
    seed = os.environ.get("SIGNOFF_SEED", "")
    prepare_folder()

    # run the whole circuit
    progress(f"whole circuit, corner {setting('SIGNOFF_CORNER')}, Q of {quality:g} (Rp {rp:.0f} Ohm), seed {seed or 'none'}")
    data = whole_run(vdd, rp)
    t = data["time"]
    differential = data["v(coilp)"] - data["v(coiln)"]
    stop = t[-1]
    window = 20e-6
    figures = {}

    # time the start and the lock
    enable = wf.first_crossing(t, data["v(en)"], vdd / 2, "rise")
    if enable is None:
        sys.exit("whole: EN never rose")
    trip = wf.first_held_rise(t, data["v(comp)"], vdd / 2, TRIP_HOLD, after=enable)
    if trip is not None:
        figures["startup_us"] = (trip - enable) * 1e6
    else:
        progress(f"COMP never stayed high for {TRIP_HOLD * 1e6:g} us, so startup_us is not printed")
    locked = wf.first_crossing(t, data["v(locked)"], vdd / 2, "rise", after=enable)
    saturated = bool(np.any(data["v(saturated)"] > vdd / 2))
    if locked is not None:
        figures["lock_time_us"] = (locked - enable) * 1e6

    # read the oscillation over the last 20 us
    try:
        frequency = wf.frequency(t, differential, stop - window, stop)
    except wf.WaveformError as error:
        sys.exit(f"whole: no oscillation at the end of the run ({error})")
    reference = 1 / (2 * math.pi * math.sqrt(COIL_L * (COIL_C + PAD_C / 2)))
    figures["frequency_error_pct"] = 100 * (frequency / reference - 1)
    period = 1 / frequency
    # IREF and its shunt are fed from the bench's VDD source, so i(vdd) already holds them
    supply = -wf.mean_over_periods(t, data["i(vdd)"], period, stop, window)
    figures["supply_current_ua"] = supply * 1e6

    # judge the output clock
    try:
        figures["duty_cycle_pct"] = 100 * wf.duty_cycle(t, data["v(clkout)"], vdd / 2, 20)
    except wf.WaveformError as error:
        progress(f"duty cycle not measured: {error}")
    settled = wf.settle_time(t, data["v(clkout)"], period, vdd)
    if settled is not None:
        figures["clock_startup_us"] = (settled - enable) * 1e6
    else:
        progress("the output clock never settled, so clock_startup_us is not printed")

    # judge the tail gates against NBIAS_ARRAY over the swing that each trial's decision reads
    # The window stops short of the trial's end, where the next kick's switches already pull NBIAS_ARRAY.
    try:
        found = wf.trials(t, wf.code_word(data, vdd))
        gates = [data[f"v(xcore.xarray.gate{bit})"] for bit in range(6)]
        lag, lag_code, lag_bit = wf.gate_lag(t, gates, data["v(xcore.nbias_array)"], found, SAMPLE_WINDOW,
                                             DECISION_AGE)
    except wf.WaveformError as error:
        progress(f"tail gates not judged: {error}")
    else:
        figures["tail_gate_lag_mv"] = 1e3 * abs(lag)
        progress(f"tail gate lag {1e3 * lag:+.3f} mV at worst, GATE{lag_bit} in the trial of code {lag_code}")

    # judge the locked swing
    regulated = 0
    code = None
    if locked is not None:
        bits = [data[f"v(code{bit})"][-1] > vdd / 2 for bit in range(6)]
        code = sum(1 << bit for bit, high in enumerate(bits) if high)
        figures["code"] = code
        peaks = wf.half_cycle_peaks(t, differential, start=locked, stop=stop)
        if stop - locked < window or peaks.size == 0:
            sys.exit("whole: the run ends too soon after LOCKED")
        figures["amplitude_mv"] = 1e3 * peaks.max()
        progress(f"locked at code {code}, swing {1e3 * peaks.min():.1f} to {1e3 * peaks.max():.1f} mV")
        held = 0.150 <= peaks.min() and peaks.max() <= 0.320
        regulated = int(held and not saturated and settled is not None)
    else:
        progress("LOCKED never rose")
    figures["regulated"] = regulated

    # sweep codes near the lock
    if code is not None and seed and not arguments.sweep:
        progress(f"code sweep skipped under mismatch seed {seed}")
    elif code is not None:
        frequencies = {}
        lowest = lowest_tripping(vdd, rp, code, frequencies)
        if lowest is None:
            progress("no code up to 63 trips the comparator, so the code error is not printed")
        else:
            figures["code_error_lsb"] = code - (lowest + 1)

        # read the readout's pull by code from the lowest tripping code and the one below
        if lowest is not None and lowest in frequencies and lowest - 1 in frequencies:
            upper, lower = frequencies[lowest], frequencies[lowest - 1]
            figures["pull_ppm_per_lsb"] = 1e6 * (upper / lower - 1)
            figures["macro_cap_pf"] = 1e12 * macro_capacitance(upper)
        else:
            progress("no steady frequency at the lowest tripping code and the one below, so the pull is not printed")

    # compare the model's search with the transistors' and estimate the phase noise
    if seed:
        progress(f"model skipped under mismatch seed {seed}")
    else:
        figures.update(model_figures(vdd, quality, rp, code))

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
