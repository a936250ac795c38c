"""Output model tests"""

import importlib.util
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import FULL_SCALE, TAPS, Model, ModelError, Parts, draw_parts, search, three_sigma_pct, worst_gap_pct  # noqa: E402
from model import fit, yield_record  # noqa: E402

sys.path.insert(1, str(ROOT / "benches"))
from measure import MeasureError  # noqa: E402
from tempco import BenchError  # noqa: E402

# Load the bench under another name, because its own name is the package's
specification = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(specification)
specification.loader.exec_module(bench)

TEMPERATURES = [-40.0, 27.0, 85.0]


def linear_ratio(tap_index):
    """0.5 at tap 33, a half step of 0.35% a tap."""
    return 0.5 * (1 + 0.0035 * (np.asarray(tap_index) - 33))


def make_model(vref=(0.6,), loop=(0.0,), table=None, **changes):
    if table is None:
        column = linear_ratio(np.arange(TAPS))
        table = np.column_stack([column] * 3)
    values = dict(vref_coefficients=list(vref), loop_coefficients=list(loop), ratio_temperatures=TEMPERATURES,
                  ratio_table=np.asarray(table).tolist(), offset_mean=0.0, offset_sigma=0.0, noise_rms=0.0,
                  vref_sigma=0.0, ratio_sigma=0.0, amp_offset_sigma=0.0, settle_rise=0.0, settle_fall=0.0)
    values.update(changes)
    return Model(**values)


def test_constant_ratio_gives_vref_over_ratio():
    model = make_model(table=np.full((TAPS, 3), 0.5))
    for temperature in (-40, 0, 27, 85):
        for code in (0, 16, 31):
            assert model.vout(temperature, code) == pytest.approx(1.2, abs=1e-12)


def test_loop_error_scales_the_output():
    model = make_model(loop=(0.01,), table=np.full((TAPS, 3), 0.5))
    assert model.vout(27, 16) == pytest.approx(1.212, abs=1e-12)
    assert make_model(loop=(-0.01,), table=np.full((TAPS, 3), 0.5)).vout(27, 16) == pytest.approx(1.188, abs=1e-12)


def test_known_vref_polynomial():
    # 0.6 + 0.01 x - 0.02 x^2 with x = (T - 27) / 100
    model = make_model(vref=(0.6, 0.01, -0.02))
    assert model.vref(27) == pytest.approx(0.6)
    assert model.vref(127) == pytest.approx(0.59)
    assert model.vref(-73) == pytest.approx(0.57)


def test_vref_fit_recovers_its_polynomial():
    temperature = np.arange(-40.0, 85.1, 5.0)
    x = (temperature - 27) / 100
    coefficients, residual = fit.fit_polynomial("vref", temperature, 0.61 + 0.002 * x + 0.005 * x**2 - 0.001 * x**3, 4)
    assert coefficients[:4] == pytest.approx([0.61, 0.002, 0.005, -0.001], abs=1e-9)
    assert residual < 1e-12


def test_ratio_interpolation_is_exact_for_a_quadratic():
    def ratio_at(temperature):
        return linear_ratio(np.arange(TAPS)) * (1 + 2e-4 * temperature + 3e-6 * temperature**2)

    table = np.column_stack([ratio_at(t) for t in TEMPERATURES])
    model = make_model(table=table)
    for temperature in (-40, -10, 50, 85):
        assert model.ratio(np.arange(TAPS), temperature) == pytest.approx(ratio_at(temperature), rel=1e-12)


def test_ratio_sets_the_output_of_each_tap():
    model = make_model()
    assert model.vout(27, 16, half=1) == pytest.approx(1.2)
    assert model.vout(27, 16, half=0) == pytest.approx(1.2 / (1 - 0.0035))
    assert model.vout(27, 17, half=0) == pytest.approx(1.2 / (1 + 0.0035))


# search

@pytest.mark.parametrize("shift, code", [(+1e-5, 16), (-1e-5, 16)])
def test_search_with_the_crossing_beside_a_half_step_tap(shift, code):
    model = make_model()
    tref = model.vout(27, 16, half=1) + shift
    found = int(model.search(tref=tref, offset=0.0))
    assert found == code
    assert abs(model.vout(27, found) - tref) <= 1.1e-5


@pytest.mark.parametrize("shift, code", [(+1e-5, 15), (-1e-5, 16)])
def test_search_with_the_crossing_beside_a_trial_tap(shift, code):
    model = make_model()
    tref = model.vout(27, 16, half=0) + shift
    assert int(model.search(tref=tref, offset=0.0)) == code


def test_search_ends_within_half_a_step_over_the_range():
    model = make_model()
    levels = model.vout(27, np.arange(TAPS) // 2, np.arange(TAPS) % 2)
    half_step = np.max(np.abs(np.diff(levels)))
    for tref in np.linspace(levels[-1] + half_step, levels[0] - half_step, 997):
        found = int(model.search(tref=tref, offset=0.0))
        assert abs(model.vout(27, found) - tref) <= half_step * 1.0001


def test_search_keeps_the_bit_when_above():
    # A comparator that always reports above keeps every bit, one that never does keeps none
    assert int(search(lambda code: np.full(np.shape(code), 2.0), 1.2)) == 31
    assert int(search(lambda code: np.full(np.shape(code), 0.0), 1.2)) == 0


@pytest.mark.parametrize("steps", [3, -3])
def test_offset_moves_the_code_by_a_known_amount(steps):
    model = make_model()
    tref = (model.vout(27, 16, half=0) + model.vout(27, 17, half=0)) / 2
    step = model.vout(27, 16, half=0) - model.vout(27, 17, half=0)
    assert int(model.search(tref=tref, offset=0.0)) == 16
    # A comparator that needs the output higher before it reports above ends on a lower code
    assert int(model.search(tref=tref, offset=steps * step)) == 16 - steps


def test_noise_at_every_decision_acts_as_an_offset():
    model = make_model()
    tref = (model.vout(27, 16, half=0) + model.vout(27, 17, half=0)) / 2
    step = model.vout(27, 16, half=0) - model.vout(27, 17, half=0)
    noise = np.full((5, 4), 2 * step)
    assert model.search(tref=tref, offset=np.zeros(4), noise=noise).tolist() == [18] * 4
    assert model.search(tref=tref, offset=np.zeros(4), noise=-noise).tolist() == [14] * 4


def test_each_decision_takes_its_own_noise_sample():
    model = make_model()
    tref = (model.vout(27, 8, half=0) + model.vout(27, 9, half=0)) / 2
    noise = np.zeros((5, 1))
    assert model.search(tref=tref, offset=np.zeros(1), noise=noise).tolist() == [8]
    # Noise on the first decision alone keeps bit 4, and the later decisions clear the rest
    noise[0] = 1.0
    assert model.search(tref=tref, offset=np.zeros(1), noise=noise).tolist() == [16]


def test_a_rising_trial_keeps_part_of_its_step():
    # The trial of code 20 follows the rejected trial of code 24, so the output is still rising
    model = make_model()
    tref = model.vout(27, 20, half=0) - 0.3e-3
    assert int(model.search(tref=tref, offset=0.0)) == 20
    assert int(make_model(settle_rise=0.04).search(tref=tref, offset=0.0)) == 19
    assert int(make_model(settle_fall=0.04).search(tref=tref, offset=0.0)) == 20


def test_a_falling_trial_keeps_part_of_its_step():
    # The trial of code 24 follows the kept trial of code 16, so the output is still falling
    model = make_model()
    tref = model.vout(27, 24, half=0) + 0.3e-3
    assert int(model.search(tref=tref, offset=0.0)) == 23
    assert int(make_model(settle_fall=0.04).search(tref=tref, offset=0.0)) == 24
    assert int(make_model(settle_rise=0.04).search(tref=tref, offset=0.0)) == 23


def test_search_runs_on_many_parts_with_noise():
    model = make_model(noise_rms=5e-3)
    rng = np.random.default_rng(1)
    parts = draw_parts(model, 1000, rng)
    noise = model.decision_noise(1000, rng)
    codes = model.search(parts=parts, noise=noise)
    assert codes.shape == (1000,)
    assert 12 <= codes.min() and codes.max() <= 20
    assert len(set(codes.tolist())) > 2


# spread

def test_three_sigma_of_synthetic_draws():
    values = 1.2 + np.random.default_rng(3).normal(0, 0.006, 200_000)
    assert three_sigma_pct(values) == pytest.approx(1.5, rel=0.01)


def test_untrimmed_spread_adds_block_sigmas_in_quadrature():
    model = make_model(table=np.full((TAPS, 3), 0.5), vref_sigma=0.003, ratio_sigma=0.004)
    assert model.untrimmed_3sigma_pct() == pytest.approx(1.5)
    offset = make_model(table=np.full((TAPS, 3), 0.5), amp_offset_sigma=0.003)
    assert offset.untrimmed_3sigma_pct() == pytest.approx(1.5)


def test_untrimmed_spread_agrees_with_drawn_parts():
    model = make_model(vref_sigma=0.005, ratio_sigma=0.002, amp_offset_sigma=0.003)
    parts = draw_parts(model, 200_000, np.random.default_rng(5))
    drawn = three_sigma_pct(model.vout(27, 16, 1, parts))
    assert drawn == pytest.approx(model.untrimmed_3sigma_pct(), rel=0.02)


def test_three_sigma_refuses_bad_values():
    with pytest.raises(ModelError):
        three_sigma_pct([1.2])
    with pytest.raises(ModelError):
        three_sigma_pct([1.2, np.nan, 1.3])


# comparison with the transistors

@pytest.mark.parametrize("gap", [0.006, -0.006])
def test_worst_gap_in_either_order(gap):
    flat = np.full(5, 1.2)
    early = flat.copy()
    early[0] += gap
    early[4] += gap / 3
    late = flat.copy()
    late[4] += gap
    late[0] += gap / 3
    assert worst_gap_pct(early, flat) == pytest.approx(0.5)
    assert worst_gap_pct(late, flat) == pytest.approx(0.5)
    assert worst_gap_pct(flat, late) == pytest.approx(0.5)


def test_worst_gap_refuses_unequal_curves():
    with pytest.raises(ModelError):
        worst_gap_pct(np.ones(3), np.ones(4))
    with pytest.raises(ModelError):
        worst_gap_pct(np.array([1.0, np.nan]), np.ones(2))


# parameters

def test_fit_refuses_a_short_or_garbled_sweep():
    temperature = np.arange(-40.0, 85.1, 5.0)
    with pytest.raises(ModelError):
        fit.fit_polynomial("vref", temperature[:10], np.full(10, 0.6), 4)
    with pytest.raises(ModelError):
        fit.fit_polynomial("vref", temperature, np.where(temperature > 0, np.nan, 0.6), 4)
    with pytest.raises(ModelError):
        fit.fit_polynomial("vref", temperature[:3], np.full(3, 0.6), 1)


def test_ratio_column_needs_every_tap():
    taps = np.arange(TAPS - 1)
    with pytest.raises(ModelError):
        fit.ratio_column("ratio", taps, linear_ratio(taps) * 1.2, np.full(TAPS - 1, 1.2))
    taps = np.arange(TAPS)
    assert fit.ratio_column("ratio", taps, linear_ratio(taps) * 1.2, np.full(TAPS, 1.2)) == pytest.approx(
        linear_ratio(taps))


def test_sample_statistics_need_every_sample():
    with pytest.raises(ModelError):
        fit.sample_statistics("samples", np.ones(29), 30)
    mean, sigma = fit.sample_statistics("samples", np.array([1.0, 3.0] * 15), 30)
    assert mean == pytest.approx(2.0)
    assert sigma == pytest.approx(np.std([1.0, 3.0] * 15, ddof=1))


def test_ratio_column_refuses_a_ratio_that_falls():
    taps = np.arange(TAPS)
    fb = linear_ratio(taps) * 1.2
    fb[40] = fb[38]
    with pytest.raises(ModelError):
        fit.ratio_column("ratio", taps, fb, np.full(TAPS, 1.2))


def test_model_refuses_a_short_table_or_missing_parameters():
    table = np.column_stack([linear_ratio(np.arange(TAPS))] * 3)
    with pytest.raises(ModelError):
        make_model(table=table[:40])
    values = make_model().to_dict()
    del values["noise_rms"]
    with pytest.raises(ModelError):
        Model.from_dict(values)


def test_model_survives_a_json_round_trip():
    model = make_model(vref=(0.6, 0.001), offset_mean=-2e-4, noise_rms=3e-4)
    again = Model.from_dict(json.loads(json.dumps(model.to_dict())))
    assert again.vout(-40, 7) == pytest.approx(model.vout(-40, 7))
    assert again.noise_rms == model.noise_rms


# bench inputs

def write(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")


def test_bench_reads_an_operating_point(tmp_path):
    write(tmp_path / "op.txt", [(1.8, 0.61, 1.8, 0.602, 1.8, 0.6, 1.8, 1.22)])
    assert bench.operating_point(tmp_path, "op.txt", 4) == pytest.approx([0.61, 0.602, 0.6, 1.22])


def test_bench_refuses_a_missing_or_garbled_table(tmp_path):
    with pytest.raises(MeasureError):
        bench.operating_point(tmp_path, "absent.txt", 4)
    (tmp_path / "garbled.txt").write_text(" 1.8 0.61 1.8 nan-ish 1.8\n")
    with pytest.raises(MeasureError):
        bench.operating_point(tmp_path, "garbled.txt", 4)
    write(tmp_path / "short.txt", [(1.8, 0.61, 1.8, 0.602)])
    with pytest.raises(MeasureError):
        bench.operating_point(tmp_path, "short.txt", 4)


def test_bench_refuses_a_trip_point_at_the_end_of_its_search(tmp_path):
    write(tmp_path / "trip_1.txt", [(1.0, -2.5e-3)])
    assert bench.trip_point(tmp_path, "trip_1") == pytest.approx(-2.5e-3)
    write(tmp_path / "trip_2.txt", [(1.0, 0.029996)])
    with pytest.raises(BenchError):
        bench.trip_point(tmp_path, "trip_2")
    with pytest.raises(MeasureError):
        bench.trip_point(tmp_path, "trip_3")


def stepped_output(fall_tau, rise_tau, end=None):
    time = np.arange(0, bench.SETTLING_END + 1e-12, 10e-9)
    high, low, middle = 1.22, 1.155, 1.19
    vout = np.full(time.size, high)
    falling = (time >= bench.FALL_STEP) & (time < bench.RISE_STEP)
    vout[falling] = low + (high - low) * np.exp(-(time[falling] - bench.FALL_STEP) / fall_tau)
    rising = time >= bench.RISE_STEP
    start = low + (high - low) * np.exp(-(bench.RISE_STEP - bench.FALL_STEP) / fall_tau)
    vout[rising] = middle + (start - middle) * np.exp(-(time[rising] - bench.RISE_STEP) / rise_tau)
    return time, vout


def test_settling_shares_of_first_order_steps():
    rise, fall = bench.settling_shares(*stepped_output(0.5e-6, 0.6e-6))
    assert fall == pytest.approx(np.exp(-4), rel=0.01)
    assert rise == pytest.approx(np.exp(-2 / 0.6), rel=0.01)
    rise, fall = bench.settling_shares(*stepped_output(0.6e-6, 0.5e-6))
    assert fall == pytest.approx(np.exp(-2 / 0.6), rel=0.01)
    assert rise == pytest.approx(np.exp(-4), rel=0.01)


def test_settling_refuses_an_output_that_never_settles_or_never_moves():
    with pytest.raises(BenchError):
        bench.settling_shares(*stepped_output(0.5e-6, 5e-6))
    time = np.arange(0, bench.SETTLING_END + 1e-12, 10e-9)
    with pytest.raises(BenchError):
        bench.settling_shares(time, np.full(time.size, 1.2))


def test_bench_switches_on_mismatch_with_its_own_seed():
    head = "* tt\n.param MC_MM_SWITCH=0\n.param mismatch_factor=1\n.option seed=1 \n.param vdd=1.8\n"
    text = bench.mismatch_head(head, 123)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=123" in text
    assert "MC_MM_SWITCH=0" not in text and "seed=1 " not in text
    with pytest.raises(BenchError):
        bench.mismatch_head(head.replace(".option seed=1 \n", ""), 123)


def test_bench_refuses_to_run_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    assert "run this through signoff" in capsys.readouterr().err


# yield record

def test_yield_of_an_ideal_part_and_of_a_shifted_comparator():
    ideal = yield_record.corner_yield(make_model(), 2000, 1)
    assert ideal["trim_share"] == 1.0 and ideal["range_share"] == 1.0
    shifted = yield_record.corner_yield(make_model(offset_mean=0.05), 2000, 1)
    assert shifted["trim_share"] == 0.0


def test_yield_refuses_a_garbled_parameter_file(tmp_path):
    (tmp_path / "bad.json").write_text("{\"model\": {}, \"corner\": {\"corner\": \"tt\"}}")
    assert yield_record.main([str(tmp_path / "bad.json"), "--out", str(tmp_path)]) == 1
    assert yield_record.main([str(tmp_path / "absent.json"), "--out", str(tmp_path)]) == 1
    assert not (tmp_path / "yield.md").exists()


def test_yield_writes_its_page_and_plot(tmp_path):
    record = {"model": make_model(offset_sigma=2e-3, noise_rms=3e-4, vref_sigma=0.01).to_dict(),
              "corner": {"corner": "tt"}}
    (tmp_path / "tt.json").write_text(json.dumps(record))
    assert yield_record.main([str(tmp_path / "tt.json"), "--parts", "2000", "--out", str(tmp_path),
                              "--made-by", "make yield"]) == 0
    page = (tmp_path / "yield.md").read_text()
    assert "| tt |" in page and "make yield" in page and "Generated by model/yield_record.py" in page
    assert (tmp_path / "yield.png").stat().st_size > 1000


def test_parts_hold_their_draws():
    parts = Parts(vref=np.zeros(3), amp_offset=np.zeros(3), ratio=np.zeros(3), comparator=np.zeros(3))
    assert len(parts) == 3
    assert make_model().vout(27, 16, 1, parts) == pytest.approx(np.full(3, FULL_SCALE))
