import math

import pytest

from virlo import noise


def test_integrate_a_flat_density():
    frequencies = [600 + 10 * i for i in range(141)]
    assert noise.integrate(frequencies, [2.0] * len(frequencies)) == pytest.approx(2.0 * 1400)


def test_input_noise_of_a_flat_spectrum_through_a_gain():
    frequencies = [600 + 14 * i for i in range(101)]
    density = 100e-9 * 50
    total = noise.input_noise(frequencies, [density] * 101, [50.0] * 101)
    assert total == pytest.approx(100e-9 * math.sqrt(1400), rel=1e-9)


def test_input_noise_is_not_inverted_by_the_gain():
    frequencies = [600.0, 2000.0]
    low = noise.input_noise(frequencies, [1e-6, 1e-6], [100.0, 100.0])
    high = noise.input_noise(frequencies, [1e-6, 1e-6], [50.0, 50.0])
    assert high == pytest.approx(2 * low)


def test_input_noise_refuses_a_dead_gain():
    with pytest.raises(ValueError):
        noise.input_noise([600.0, 2000.0], [1e-6, 1e-6], [0.0, 10.0])


def test_contributions_and_shares():
    text = ("onoise_total_xafe.xsf.xm1 = 3.0e-06\n"
            "onoise_total_xafe.xoa.xm2 = 4.0e-06\n"
            "onoise_total = 5.0e-06\n"
            "inoise_total = 1.0e-07\n")
    power = noise.contributions(text)
    assert power == {"xafe.xsf.xm1": pytest.approx(9e-12), "xafe.xoa.xm2": pytest.approx(16e-12)}
    blocks = noise.shares(power)
    assert blocks["sf"] == pytest.approx(0.36)
    assert blocks["oa"] == pytest.approx(0.64)


def test_shares_of_an_empty_summary_fail():
    with pytest.raises(ValueError):
        noise.shares({})
