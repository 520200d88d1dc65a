import math

import pytest

from firma import metastability


# decision law and its window

def test_window_edge_decides_exactly_at_the_time_available():
    regeneration = metastability.Regeneration(t0=0.2e-9, tau=100e-12, offset=20e-6)
    edge = regeneration.input_at(2.0e-9)
    assert regeneration.decision_time(edge) == pytest.approx(2.0e-9, rel=1e-12)
    assert edge == pytest.approx(math.exp(-18.0), rel=1e-12)


def test_t0_of_exact_points_is_recovered():
    tau, offset, t0 = 120e-12, 19e-6, 0.215e-9
    inputs = [100e-6, 10e-6, 1e-6]
    times = [t0 + tau * math.log(1.0 / (vin + offset)) for vin in inputs]
    fitted, departure = metastability.fit_t0(times, inputs, tau, offset)
    assert fitted == pytest.approx(t0, rel=1e-12)
    assert departure < 1e-20


def test_time_available_at_a_square_clock():
    # 48% of 7.6923 ns, less the clock path, the buffer and the setup
    available = metastability.time_available(sysclk_high=3.84615e-9, clock_path=1.0e-9, cmp_buffer=0.1e-9,
                                             duty=0.48, clock_hz=130e6, setup=0.35e-9)
    assert available == pytest.approx(0.48 / 130e6 - 1.45e-9, abs=1e-14)


# ideal search

@pytest.mark.parametrize("vin_lsb", [-511.7, -200.2, -0.4, 0.3, 1.5, 77.77, 255.5, 256.2, 510.9])
def test_residues_follow_the_transfer(vin_lsb):
    lsb = 2.3e-3
    values, code = metastability.residues(vin_lsb * lsb, lsb)
    assert code == math.floor(vin_lsb) + 512
    assert len(values) == 10
    assert values[0] == pytest.approx(vin_lsb * lsb)


def test_mid_scale_residues_after_the_first_are_whole_steps_away():
    lsb = 1.0
    values, code = metastability.residues(0.0, lsb)
    assert code == 512
    assert values == pytest.approx([0.0, -256, -128, -64, -32, -16, -8, -4, -2, -1])


# rate at mid-scale

def test_narrow_window_at_mid_scale_gives_the_density_at_zero():
    sigma, half_width = 200e-6, 0.2e-6
    rate, each = metastability.conversion_miss_rate(0.0, 2.3e-3, sigma, half_width, offset=0.0)
    assert rate == pytest.approx(2 * half_width / (sigma * math.sqrt(2 * math.pi)), rel=1e-6)
    assert each[-1] == 0.0


def test_offset_moves_the_window_off_the_residue():
    sigma, half_width, offset = 100e-6, 1e-6, 100e-6
    centred = metastability.miss_probability(0.0, sigma, half_width, 0.0)
    shifted = metastability.miss_probability(0.0, sigma, half_width, offset)
    assert shifted / centred == pytest.approx(math.exp(-0.5), rel=1e-4)


def test_wide_window_swallows_every_residue():
    assert metastability.miss_probability(0.0, 1e-6, 1.0, 0.0) == pytest.approx(1.0)


# logs

def test_failed_measure_is_a_missing_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("tau_regen_ps        =  1.20625e+02\nlatch_offset_uv     =   failed\n")
    figures = metastability.read_figures(log)
    assert figures == {"tau_regen_ps": pytest.approx(120.625)}
    with pytest.raises(metastability.FigureError):
        metastability.need(figures, ["tau_regen_ps", "latch_offset_uv"], "run.log")
