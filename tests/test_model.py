# Model tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tb"))
import block_runs as br  # noqa: E402
import phetank_model as pm  # noqa: E402
import waveform as wf  # noqa: E402

UNIT = pm.ArrayFit(unit_current=2.0e-6, knee=0.12)


def core_with(unit=UNIT, trip=0.22):
    return pm.Core(codes=(16, 40), fits=(unit, unit), trips=(trip, trip), supplies=(40e-6, 90e-6))


# describing function

def test_tanh_fundamental_limits():
    assert pm.tanh_fundamental(1e-4)[0] == pytest.approx(1e-4, rel=1e-3)
    assert pm.tanh_fundamental(200.0)[0] == pytest.approx(4 / math.pi, rel=1e-2)


def test_conductance_scales_with_code_and_falls_with_swing():
    assert UNIT.conductance(32, 0.2) == pytest.approx(2 * UNIT.conductance(16, 0.2))
    assert UNIT.conductance(16, 0.4) < UNIT.conductance(16, 0.2)
    # a switching pair gives (4/pi) I / A far above its knee
    assert UNIT.conductance(16, 20.0) == pytest.approx(4 / math.pi * 16 * 2e-6 / 20.0, rel=1e-2)


def test_fit_recovers_known_parameters():
    amplitude = np.linspace(0.14, 0.58, 25)
    conductance = UNIT.conductance(16, amplitude)
    fit, worst = pm.fit_array(16, amplitude, conductance)
    assert fit.unit_current == pytest.approx(2.0e-6, rel=1e-4)
    assert fit.knee == pytest.approx(0.12, rel=1e-4)
    assert worst < 1e-6


def test_fit_refuses_bad_points():
    with pytest.raises(ValueError):
        pm.fit_array(16, [0.2, 0.3, 0.4, 0.5], [1e-4, -1e-4, 1e-4, 1e-4])
    with pytest.raises(ValueError):
        pm.fit_array(16, [0.2, 0.3], [1e-4, 1e-4])


# trip amplitude

LEVELS = [0.13, 0.16, 0.19, 0.22, 0.25, 0.28]


def test_trip_takes_the_bracket_line_where_the_cubic_misses():
    margins = [-0.03, -0.0005, 0.028, 0.029, 0.03, 0.031]
    assert pm.trip_amplitude(LEVELS, margins) == pytest.approx(0.16 + 0.03 * 0.0005 / 0.0285, abs=1e-9)


def test_trip_of_a_straight_margin():
    margins = [0.3 * (level - 0.2) for level in LEVELS]
    assert pm.trip_amplitude(LEVELS, margins) == pytest.approx(0.2, abs=1e-6)
    # an offset of +3 mV at the comparator moves the trip up by 10 mV
    assert pm.trip_amplitude(LEVELS, margins, offset=0.003) == pytest.approx(0.21, abs=1e-6)


def test_trip_refuses_bad_levels():
    with pytest.raises(ValueError):
        pm.trip_amplitude(LEVELS, [0.3 * (level - 0.4) for level in LEVELS])
    with pytest.raises(ValueError):
        pm.trip_amplitude(LEVELS[::-1], [0.3 * (level - 0.2) for level in LEVELS[::-1]])
    with pytest.raises(ValueError):
        pm.trip_amplitude(LEVELS, [-0.3 * (level - 0.2) for level in LEVELS])
    with pytest.raises(ValueError):
        pm.trip_amplitude(LEVELS[:3], [-1, 0, 1])


# steady swing and search

def test_steady_swing_solves_the_balance():
    core = core_with()
    rp = 2.5e3
    swing = core.steady_swing(40, rp)
    assert core.conductance(40, swing) == pytest.approx(1 / rp, rel=1e-5)
    assert core.steady_swing(4, rp) == 0.0
    assert core.steady_swing(63, 7.52e3) == math.inf


@pytest.mark.parametrize("rp", [2.5e3, 3.1e3, 4.4e3, 7.52e3, 12e3])
def test_search_locks_one_above_the_lowest_tripping_code(rp):
    core = core_with()
    lowest = core.lowest_tripping(rp)
    lock, saturated = core.search(rp)
    assert lowest is not None and lowest > 1
    assert lock == min(lowest + 1, 63)
    assert not saturated
    assert core.margin(lowest, rp) > 0 > core.margin(lowest - 1, rp)


def test_search_saturates_when_nothing_trips():
    core = core_with(trip=5.0)
    assert core.lowest_tripping(2.5e3) is None
    assert core.search(2.5e3) == (63, True)


def test_interpolation_in_code_runs_both_ways():
    low, high = pm.ArrayFit(2.0e-6, 0.10), pm.ArrayFit(1.8e-6, 0.14)
    rising = pm.Core((16, 40), (low, high), (0.20, 0.23), (1, 2))
    falling = pm.Core((16, 40), (high, low), (0.23, 0.20), (2, 1))
    assert rising.array(28).unit_current == pytest.approx(1.9e-6)
    assert falling.array(28).unit_current == pytest.approx(1.9e-6)
    assert rising.trip(52) == pytest.approx(0.245)
    assert falling.trip(52) == pytest.approx(0.185)


def test_coil_rp_keeps_the_specification_coils():
    assert pm.coil_rp(12) == 7.52e3
    assert pm.coil_rp(4.0) == 2.50e3
    assert pm.coil_rp(8) == pytest.approx(8 * 626.7)


def test_envelope_settles_to_the_steady_swing():
    core = core_with()
    rp = 2.5e3
    steady = core.steady_swing(40, rp)
    assert pm.swing_after(core, 40, rp, 0.4, 200e-6) == pytest.approx(steady, rel=1e-3)
    falling = pm.settling_time(core, 40, rp, 0.4)
    assert 0 < falling < 20e-6
    # the lossier coil pulls the swing down faster
    assert pm.settling_time(core, 40, 2.0e3, 0.4) < falling


def test_leeson_known_values():
    # 1 mW, F of 1, at 300 K and far off the carrier: 10 log10(2kT/P)
    far = pm.leeson(1e9, 12, math.sqrt(2 * 1e-3 * 1e3), 1e3, 1.0, 300, carrier=1e6)
    assert far == pytest.approx(10 * math.log10(2 * pm.BOLTZMANN * 300 / 1e-3), abs=1e-3)
    # well inside the tank's bandwidth, halving the offset adds 6 dB and doubling F adds 3 dB
    near = pm.leeson(1e3, 12, 0.25, 7.52e3, 3.0, 300, carrier=1e6)
    assert pm.leeson(500, 12, 0.25, 7.52e3, 3.0, 300, carrier=1e6) - near == pytest.approx(6.02, abs=0.01)
    assert pm.leeson(1e3, 12, 0.25, 7.52e3, 6.0, 300, carrier=1e6) - near == pytest.approx(3.01, abs=0.01)
    # at 10 kHz a Q of 12 puts the corner f0 / 2Q at 4.2 times the offset
    ten = pm.leeson(10e3, 12, 0.25, 7.52e3, 1.0, 300, carrier=1e6)
    floor = 10 * math.log10(2 * pm.BOLTZMANN * 300 / (0.25 ** 2 / (2 * 7.52e3)))
    assert ten - floor == pytest.approx(10 * math.log10(1 + (1e6 / (24 * 10e3)) ** 2), abs=1e-6)


# block-run measurements

def sine_run(amplitude, conductance, quadrature=0.0, periods=8, frequency=1e6, points=400):
    t = np.linspace(0, periods / frequency, periods * points + 1)
    v = amplitude * np.sin(2 * np.pi * frequency * t + 0.3)
    i = conductance * v + quadrature * amplitude * np.cos(2 * np.pi * frequency * t + 0.3)
    return {"time": t, "v(coilp)": 1.3 + v / 2, "v(coiln)": 1.3 - v / 2,
            "i(vmeterp)": i, "i(vmetern)": -i, "i(vdd)": np.full_like(t, -40e-6)}


def test_cycle_conductance_of_a_known_sine():
    amplitude, conductance, supply = br.cycle_conductance(sine_run(0.25, 150e-6))
    assert amplitude.size >= 6
    assert np.allclose(amplitude, 0.25, rtol=1e-3)
    assert np.allclose(conductance, 150e-6, rtol=1e-3)
    assert np.allclose(supply, 40e-6)


def test_cycle_conductance_ignores_quadrature_current():
    _, conductance, _ = br.cycle_conductance(sine_run(0.25, 0.0, quadrature=300e-6))
    assert np.allclose(conductance, 0.0, atol=1e-7)


def test_cycle_conductance_sign_follows_the_power():
    _, conductance, _ = br.cycle_conductance(sine_run(0.25, -150e-6))
    assert np.allclose(conductance, -150e-6, rtol=1e-3)


def test_cycle_conductance_needs_periods():
    with pytest.raises(wf.WaveformError):
        br.cycle_conductance(sine_run(0.25, 150e-6, periods=2))


def test_fourier_rebuilds_a_known_wave():
    phase = np.arange(200) / 200
    wave = 1.2 + 0.1 * np.cos(2 * np.pi * phase) - 0.02 * np.sin(4 * np.pi * phase)
    cosines, sines = br.fourier(wave, 4)
    assert cosines[0] == pytest.approx(1.2)
    assert cosines[1] == pytest.approx(0.1)
    assert sines[2] == pytest.approx(-0.02)
    assert abs(sines[1]) < 1e-12 and abs(cosines[2]) < 1e-12


def test_replay_period_scales_to_the_level():
    data = sine_run(0.25, 150e-6)
    phase, v, cm, period = br.replay_period(data, 0.24)
    assert period == pytest.approx(1e-6, rel=1e-3)
    assert np.max(v) == pytest.approx(0.24, rel=2e-3)
    assert np.allclose(cm, 1.3)
    with pytest.raises(wf.WaveformError):
        br.replay_period(data, 0.30)


def test_reachable_levels_follow_the_run_swing():
    t = np.linspace(0, 40e-6, 40001)
    amplitude = 0.15 + 0.15 * t / t[-1]
    differential = amplitude * np.sin(2 * np.pi * 1e6 * t)
    data = {"time": t, "v(coilp)": 1.3 + differential / 2, "v(coiln)": 1.3 - differential / 2}
    assert br.reachable_levels(data) == (0.16, 0.19, 0.22, 0.25, 0.28)
    assert br.reachable_levels(sine_run(0.25, 150e-6)) == (0.25,)
    with pytest.raises(wf.WaveformError):
        br.reachable_levels(sine_run(0.25, 150e-6, periods=2))


def test_printed_reads_ngspice_lines():
    log = "resonance_hz        =  1.001380e+06\nnoise_factor[0] = 3.2e+00\nNo. of Data Rows : 2\nx = garbled\n"
    values = br.printed(log)
    assert values == {"resonance_hz": 1.00138e6, "noise_factor[0]": 3.2}


def test_tank_table_agrees_with_the_search(tmp_path):
    import fsm_table

    core = core_with()
    steady, settle, trip, lowest = fsm_table.table(core, 12)
    assert lowest == core.lowest_tripping(7.52e3)
    assert steady[lowest] > trip > steady[lowest - 1]
    assert all(later >= earlier for earlier, later in zip(steady, steady[1:]))
    assert all(0 < value < 100e-6 for value in settle)
    path = tmp_path / "tank_table.svh"
    fsm_table.write(path, steady, settle, trip, lowest, "a test", 12)
    text = path.read_text()
    assert f"localparam int TANK_LOWEST = {lowest};" in text
    assert text.count("real TANK_") == 3


def test_tank_table_refuses_a_coil_that_never_trips():
    import fsm_table

    with pytest.raises(SystemExit):
        fsm_table.table(core_with(trip=5.0), 12)


def test_records_follow_the_search():
    import records

    core = core_with()
    rows = records.lock_record("tt", core)
    assert len(rows) == len(records.GRID)
    for row in rows[::40]:
        lock, saturated = core.search(pm.coil_rp(row["q"]))
        assert (row["lock_code"], row["saturated"]) == (lock, int(saturated))
    margins = records.margin_record("tt", core)
    tripping = [row for row in margins if row["q"] == 4 and row["trips"]]
    assert tripping[0]["code"] == core.lowest_tripping(2.5e3)
    assert float(tripping[0]["margin_mv"]) > 0
