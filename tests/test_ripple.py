# ============================================================================
# test_ripple.py  --  least-squares ripple fit against a known record
# ============================================================================

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.ripple import fit_instants, load_modes, supply_rejection  # noqa: E402
from measure.waveform import MeasureError, Record  # noqa: E402

CASES  = ROOT / "tests" / "cases"
MODES  = CASES / "ladder_modes.json"
PAIR   = ["v(outp)", "v(outn)"]
FREQ   = 201.6
OMEGA  = 2 * math.pi * FREQ
END    = 15e-3
WINDOW = (END - 2 / FREQ, END)
CLOCK  = 1 / 8064.0
TIME   = np.linspace(0.0, END, 3001)

RAIL_PEAK   = 25e-3
RAIL_PHASE  = 0.3
RIPPLE_PEAK = 125e-6
RIPPLE_LEAD = 2.0
RELEASE     = 0.6e-3

# 257.8 Hz, 160 Hz and real modes, each started by an offset step at release
STEP = [(257.8, 11.4e-3, 3e-3, 0.4), (160.0, 4e-3, 2e-3, -1.1), (0.0, 2e-3, 4e-3, 0.0)]


def differential(time, ripple_sign=1.0, step_at=RELEASE):
    output = 2e-3 + ripple_sign * RIPPLE_PEAK * np.cos(OMEGA * time + RAIL_PHASE + RIPPLE_LEAD)
    since = time - step_at
    for freq, tau, peak, phase in STEP:
        mode = peak * np.exp(-since / tau) * np.cos(2 * math.pi * freq * since + phase)
        output += np.where(since >= 0, mode, 0.0)
    return output


def record(output, time, rail=None):
    rail = 1.2 + RAIL_PEAK * np.cos(OMEGA * time + RAIL_PHASE) if rail is None else rail
    columns = np.column_stack([time, 0.5 + output / 2, 0.5 - output / 2, rail])
    return Record("synthetic", ["time", "v(outp)", "v(outn)", "v(vdd)"], columns)


def fitted(output, time, **options):
    return supply_rejection(record(output, time), PAIR, "v(vdd)", FREQ, load_modes(MODES),
                            **options)


def plain_dft_peak(output_of_time):
    instants = WINDOW[0] + np.arange(400) * (WINDOW[1] - WINDOW[0]) / 400
    bin_sum = np.sum(output_of_time(instants) * np.exp(-1j * OMEGA * instants))
    return abs(2 / len(instants) * bin_sum)


# ----------------------------------------------------------------------------
# Known answer
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("step_at", [RELEASE, WINDOW[0]])
def test_ripple_is_recovered_under_the_settling_modes(step_at):
    figures = fitted(differential(TIME, step_at=step_at), TIME)

    assert figures["ripple_out_uv"] == pytest.approx(RIPPLE_PEAK * 1e6, rel=0.01)
    assert figures["ripple_rail_mv"] == pytest.approx(RAIL_PEAK * 1e3, rel=0.01)
    assert figures["psrr_db"] == pytest.approx(20 * math.log10(RAIL_PEAK / RIPPLE_PEAK), abs=0.05)
    assert figures["coupling_db"] == pytest.approx(-figures["psrr_db"])
    assert figures["coupling_deg"] == pytest.approx(math.degrees(RIPPLE_LEAD), abs=0.5)


def test_plain_dft_is_misled_by_the_modes():
    fit_error = abs(fitted(differential(TIME), TIME)["ripple_out_uv"] / (RIPPLE_PEAK * 1e6) - 1)
    dft_error = abs(plain_dft_peak(differential) / RIPPLE_PEAK - 1)

    assert fit_error < 0.01
    assert dft_error > 0.10
    assert dft_error > 20 * fit_error


def test_inverted_ripple_turns_the_phase_by_half_a_turn():
    upright = fitted(differential(TIME), TIME)
    inverted = fitted(differential(TIME, ripple_sign=-1.0), TIME)

    turn = (inverted["coupling_deg"] - upright["coupling_deg"]) % 360.0
    assert turn == pytest.approx(180.0, abs=0.5)
    assert inverted["ripple_out_uv"] == pytest.approx(upright["ripple_out_uv"], rel=1e-3)


def test_single_output_column_equals_the_pair():
    output = differential(TIME)
    pair = fitted(output, TIME)
    columns = np.column_stack([TIME, output, record(output, TIME)["v(vdd)"]])
    single = supply_rejection(Record("synthetic", ["time", "v(out)", "v(vdd)"], columns),
                              ["v(out)"], "v(vdd)", FREQ, load_modes(MODES))
    assert single == pytest.approx(pair)


def test_staircase_is_fitted_at_fixed_instants():
    # Held at each clock edge, with a 5 mV glitch just after it.
    edges = np.arange(0.0, END, CLOCK)[:, None] + np.array([0.0, 1e-7, 2e-6])
    time = np.unique(np.concatenate([TIME, edges.ravel()]))
    time = time[time <= END]
    held = differential(np.floor(time / CLOCK) * CLOCK)
    glitch = np.where(time % CLOCK < 2e-6, 5e-3, 0.0)

    figures = fitted(held + glitch, time, sample_period=CLOCK, sample_offset=CLOCK / 2)

    assert figures["ripple_out_uv"] == pytest.approx(RIPPLE_PEAK * 1e6, rel=0.01)
    delay = math.degrees(OMEGA * CLOCK / 2)
    assert figures["coupling_deg"] == pytest.approx(math.degrees(RIPPLE_LEAD) - delay, abs=0.5)


def test_fixed_instants_fall_inside_the_window():
    instants = fit_instants(TIME, WINDOW[0], WINDOW[1], 124e-6, 62e-6)
    assert len(instants) == 80
    assert instants[0] == pytest.approx(41 * 124e-6 + 62e-6)
    assert instants[-1] == pytest.approx(120 * 124e-6 + 62e-6)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize(
    "text",
    ["", "{\"modes\": ", "{\"mode\": []}", "{\"modes\": [{\"freq_hz\": 160.0}]}",
     "{\"modes\": [{\"freq_hz\": 160.0, \"tau_s\": -4e-3}]}",
     "{\"modes\": [{\"freq_hz\": \"fast\", \"tau_s\": 4e-3}]}"],
)
def test_bad_modes_file_fails(tmp_path, text):
    path = tmp_path / "modes.json"
    path.write_text(text)
    with pytest.raises(MeasureError):
        load_modes(path)


def test_missing_modes_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        load_modes(tmp_path / "absent.json")


def test_mode_at_the_ripple_frequency_is_refused():
    output = differential(TIME)
    with pytest.raises(MeasureError, match="ill-conditioned"):
        supply_rejection(record(output, TIME), PAIR, "v(vdd)", FREQ, [(FREQ, 1e3)])


def test_quiet_rail_fails():
    quiet = record(differential(TIME), TIME, rail=np.full(len(TIME), 1.2))
    with pytest.raises(MeasureError, match="no 201.6 Hz part on"):
        supply_rejection(quiet, PAIR, "v(vdd)", FREQ, load_modes(MODES))


def test_quiet_output_fails():
    with pytest.raises(MeasureError, match="at the output"):
        supply_rejection(record(differential(TIME), TIME), ["v(outp)", "v(outp)"], "v(vdd)",
                         FREQ, load_modes(MODES))


def test_window_outside_the_record_fails():
    with pytest.raises(MeasureError, match="record spans"):
        fitted(differential(TIME), TIME, window=(10e-3, 16e-3))


def test_too_few_instants_fail():
    with pytest.raises(MeasureError, match="points for"):
        fitted(differential(TIME), TIME, sample_period=1e-3)


def test_missing_column_fails():
    with pytest.raises(MeasureError, match="no column"):
        supply_rejection(record(differential(TIME), TIME), ["v(outp)", "v(out)"], "v(vdd)",
                         FREQ, [])


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def write_record(path, rec):
    rows = np.column_stack([rec[name] for name in rec.names])
    lines = [" ".join(rec.names)] + [" ".join(f"{v: .10e}" for v in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "measure.ripple", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_prints_the_figures(tmp_path):
    path = write_record(tmp_path / "ripple.dat", record(differential(TIME), TIME))
    result = run_cli(path, "--out", "v(outp)", "v(outn)", "--rail", "v(vdd)", "--freq", FREQ,
                     "--modes", MODES, "--sample-period", 124e-6, "--sample-offset", 62e-6)
    assert result.returncode == 0, result.stderr

    figures = {name: float(value) for name, value in
               (line.split(" = ") for line in result.stdout.splitlines())}
    assert set(figures) == {"psrr_db", "ripple_out_uv", "ripple_rail_mv", "coupling_db",
                            "coupling_deg"}
    assert figures["ripple_out_uv"] == pytest.approx(RIPPLE_PEAK * 1e6, rel=0.01)
    assert figures["psrr_db"] == pytest.approx(20 * math.log10(RAIL_PEAK / RIPPLE_PEAK), abs=0.05)


def test_command_fails_on_bad_input(tmp_path):
    path = write_record(tmp_path / "ripple.dat", record(differential(TIME), TIME))
    common = ("--rail", "v(vdd)", "--freq", FREQ)
    cases = [
        (tmp_path / "absent.dat", "--out", "v(outp)", "v(outn)", "--modes", MODES),
        (path, "--out", "v(outp)", "v(outn)", "--modes", tmp_path / "absent.json"),
        (path, "--out", "v(xdut.outp)", "v(outn)", "--modes", MODES),
        (path, "--out", "v(outp)", "v(outn)"),
    ]
    for case in cases:
        result = run_cli(*case, *common)
        assert result.returncode != 0
        assert "psrr_db" not in result.stdout
