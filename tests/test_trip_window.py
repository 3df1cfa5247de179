# Trip window tests

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
import phetank_model as pm  # noqa: E402
import trip_window as tw  # noqa: E402

UNIT = pm.ArrayFit(unit_current=2.0e-6, knee=0.12)
LEVELS = [0.13, 0.16, 0.19, 0.22, 0.25, 0.28]
GAIN = 0.3
TRIP = 0.2


def straight(trip=TRIP):
    """A core whose detector margin is GAIN (A - trip) at both codes."""
    core = pm.Core(codes=(16, 40), fits=(UNIT, UNIT), trips=(trip, trip), supplies=(40e-6, 90e-6))
    margins = [GAIN * (level - trip) for level in LEVELS]
    return core, {16: LEVELS, 40: LEVELS}, {16: margins, 40: margins}


# sigmas from an offset run

def test_sigmas_by_corner():
    sigmas = tw.offset_sigmas(CASES / "offset_values_good.csv")
    assert sigmas == {"tt": 1.5, "ss_cold_passives_low": 0.75}


def test_sigmas_refuse_garbled_missing_and_headless_files():
    with pytest.raises(ValueError):
        tw.offset_sigmas(CASES / "offset_values_garbled.csv")
    with pytest.raises(ValueError):
        tw.offset_sigmas(CASES / "offset_values_headless.csv")
    with pytest.raises(FileNotFoundError):
        tw.offset_sigmas(CASES / "no_such_values.csv")
    with pytest.raises(ValueError):
        tw.offset_sigmas(CASES / "offset_values_good.csv", row="trip_spread")


# shifted trips and locks

def test_offset_moves_the_trip_by_offset_over_gain_both_ways():
    core, levels, margins = straight()
    up = tw.shifted_core(core, levels, margins, 0.003)
    down = tw.shifted_core(core, levels, margins, -0.003)
    assert up.trip(16) == pytest.approx(TRIP + 0.003 / GAIN, abs=1e-6)
    assert down.trip(40) == pytest.approx(TRIP - 0.003 / GAIN, abs=1e-6)


def test_window_orders_the_swings_with_the_shift():
    core, levels, margins = straight()
    rows = tw.window(core, levels, margins, 0.004)
    for quality in tw.COILS:
        swing = {row["shift_sigma"]: row["swing_mv"] for row in rows if row["q"] == quality}
        trip = {row["shift_sigma"]: row["trip_mv"] for row in rows if row["q"] == quality}
        assert trip[-3] == pytest.approx(1e3 * (TRIP - 0.012 / GAIN), abs=1e-3)
        assert trip[3] == pytest.approx(1e3 * (TRIP + 0.012 / GAIN), abs=1e-3)
        assert swing[-3] <= swing[0] <= swing[3]
        assert swing[-3] < swing[3]
        assert swing[-3] >= trip[-3]
