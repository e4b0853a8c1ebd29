import math

import pytest

from virlo import model

# A flat path of 100 V/V and two comparators that trip at 30 mV with 6 mV of hysteresis.
# Four peaks fall in the window, two on each comparator.
GAIN = 100.0
TRIP = 30e-3
HYSTERESIS = 6e-3


def chain(gain=GAIN, inverting=False):
    return model.Chain(follower=1.0, amplifier=gain, amp2=1.0, corners=(), upper=1e9, inverting=inverting)


def comparator(trip=TRIP, hysteresis=HYSTERESIS, codes=16, step_db=1.0):
    trips = [trip * 10 ** (step_db * (code - 5) / 20) for code in range(codes)]
    return model.Comparator(trips, [t - hysteresis for t in trips])


def flat_noise(sigma, bandwidth=1000.0, points=2001):
    """White noise of rms sigma from 0 to the bandwidth, and nothing above it."""
    frequencies = [bandwidth * i / (points - 1) for i in range(points)]
    density = sigma / math.sqrt(bandwidth)
    return model.Noise(frequencies, [density] * points)


def virlo(sigma=1e-3, gain=GAIN, trips=(TRIP, TRIP), inverting=False, offset=0.0):
    return model.Model(chain(gain, inverting), [comparator(t) for t in trips], flat_noise(sigma), offset)


# CHAIN GAIN
def test_chain_gain_is_the_product_of_the_blocks_at_1khz():
    path = model.Chain(follower=0.95, amplifier=26.0, amp2=4.0, corners=(10.0, 20.0), upper=3000.0)
    assert path.gain() == pytest.approx(0.95 * 26.0 * 4.0, rel=1e-12)


def test_chain_gain_falls_3db_at_a_lone_high_pass_corner():
    path = model.Chain(follower=1.0, amplifier=1.0, amp2=1.0, corners=(10.0,), upper=1e12)
    midband = path.gain(1e6)
    assert path.gain(10.0) / midband == pytest.approx(1 / math.sqrt(2), rel=1e-6)


def test_chain_gain_falls_3db_at_the_upper_corner():
    path = model.Chain(follower=1.0, amplifier=1.0, amp2=1.0, corners=(1e-3,), upper=5000.0)
    assert path.gain(5000.0) / path.gain(10.0) == pytest.approx(1 / math.sqrt(2), rel=1e-5)


# NOISE
def test_sigma_of_flat_noise():
    assert flat_noise(2e-3).sigma() == pytest.approx(2e-3, rel=1e-3)


def test_zero_rate_of_flat_noise_from_zero_to_b_is_b_over_root_3():
    assert flat_noise(1e-3).zero_rate() == pytest.approx(1000 / math.sqrt(3), rel=1e-3)


def test_noise_refuses_falling_frequencies_and_negative_density():
    with pytest.raises(ValueError):
        model.Noise([10.0, 5.0], [1e-6, 1e-6])
    with pytest.raises(ValueError):
        model.Noise([5.0, 10.0], [1e-6, -1e-6])


def test_log_tail_matches_erfc_and_stays_finite():
    assert math.exp(model.log_tail(3.0)) == pytest.approx(1.3498980e-3, rel=1e-6)
    far = model.log_tail(60.0)
    assert far == pytest.approx(-1800 - math.log(60 * math.sqrt(2 * math.pi)), abs=1e-3)


# DETECTION
def test_four_peaks_fall_in_the_window():
    virlo_model = virlo()
    assert [virlo_model.peaks(0), virlo_model.peaks(1)] == [2, 2]


def test_detection_at_the_trip_point_is_one_minus_half_to_the_fourth():
    # Each of the four peaks sits exactly on its trip point, so each misses with probability 1/2.
    assert virlo().detection(TRIP / GAIN, 5) == pytest.approx(1 - 0.5 ** 4, rel=1e-9)


def test_detection_one_sigma_under_the_trip_point():
    # Phi(1) = 0.841345, and 1 - 0.841345^4 = 0.498933.
    sigma = 1e-3
    assert virlo(sigma).detection((TRIP - sigma) / GAIN, 5) == pytest.approx(0.498933, abs=2e-6)


def test_detection_rises_with_amplitude_and_with_the_gain():
    low, high = virlo().detection(250e-6, 5), virlo().detection(310e-6, 5)
    assert low < 0.01 and high > 0.99
    assert virlo(gain=2 * GAIN).detection(150e-6, 5) == pytest.approx(virlo().detection(300e-6, 5), rel=1e-12)


def test_threshold_in_gaussian_noise_by_hand():
    # Phi(z)^4 = 1/2 gives Phi(z) = 0.840896, z = 0.998, so A = (30 mV - 0.998 mV) / 100.
    assert virlo(1e-3).threshold(5) == pytest.approx(290.02e-6, abs=0.02e-6)


def test_threshold_without_noise_is_the_trip_point_over_the_gain():
    assert virlo(1e-9).threshold(5) == pytest.approx(300e-6, rel=1e-4)


def test_trip_threshold_is_the_nearer_level_over_the_gain():
    assert virlo().trip_threshold(5) == pytest.approx(300e-6, rel=1e-12)
    assert virlo(trips=(40e-3, 30e-3), offset=-1e-3).trip_threshold(5) == pytest.approx(290e-6, rel=1e-12)
    assert virlo(gain=2 * GAIN).trip_threshold(5) == pytest.approx(150e-6, rel=1e-12)


def test_threshold_follows_the_lower_comparator():
    assert virlo(1e-9, trips=(40e-3, 30e-3)).threshold(5) == pytest.approx(300e-6, rel=1e-4)


def test_a_held_offset_lowers_one_comparator_and_raises_the_other():
    # AP - AN = -1 mV: comparator 1 needs 29 mV of tone, comparator 0 needs 31 mV.
    shifted = virlo(1e-9, offset=-1e-3)
    assert shifted.levels(5) == [pytest.approx((31e-3, 25e-3)), pytest.approx((29e-3, 23e-3))]
    assert shifted.threshold(5) == pytest.approx(290e-6, rel=1e-4)
    assert virlo(1e-9, offset=+1e-3).threshold(5) == pytest.approx(290e-6, rel=1e-4)


def test_a_held_offset_raises_the_false_wake_rate():
    assert virlo(offset=-2e-3).log10_false_wakes_per_hour(5) > virlo().log10_false_wakes_per_hour(5) + 10


def test_an_inverting_path_gives_the_first_peak_to_the_other_comparator():
    assert [virlo(inverting=True).peaks(k) for k in range(2)] == [2, 2]
    late = model.Chain(follower=1.0, amplifier=GAIN, amp2=1.0, corners=(), upper=1e9, delay=0.2e-3)
    delayed = model.Model(late, [comparator(), comparator()], flat_noise(1e-3))
    assert [delayed.peaks(0), delayed.peaks(1)] == [2, 1]


# TRIM
def test_trim_code_is_the_highest_code_under_the_test_tone():
    # Trip points step 1 dB from 30 mV at code 5, so code 6 reads 336.6 uV and code 5 300 uV.
    assert virlo(1e-9).trim_code(310e-6) == 5
    assert virlo(1e-9).trim_code(290e-6) == 4
    assert virlo(1e-9).trim_code(340e-6) == 6


def test_threshold_at_the_corner_moves_with_its_gain_for_the_code_kept_at_the_trim():
    code = virlo(1e-9).trim_code(310e-6)
    thr = virlo(1e-9, gain=GAIN * 10 ** (1 / 20)).threshold(code)
    assert code == 5
    assert model.db(300e-6 / thr) == pytest.approx(1.0, abs=1e-3)


# FALSE WAKES
def test_false_wake_rate_of_flat_noise_at_three_sigma_without_hysteresis():
    # Rice: nu0 exp(-u^2 / 2 sigma^2) = 577.35 exp(-4.5) = 6.4157 per second and comparator.
    sigma = 10e-3
    noise = flat_noise(sigma)
    rate = math.exp(model.log_trip_rate(3 * sigma, 3 * sigma, sigma, noise.zero_rate()))
    assert rate == pytest.approx(6.4157, rel=2e-3)
    both = model.Model(chain(), [comparator(3 * sigma, 0.0, 1, 0.0), comparator(3 * sigma, 0.0, 1, 0.0)], noise)
    assert 10 ** both.log10_false_wakes_per_hour(0) == pytest.approx(2 * 6.4157 * 3600, rel=2e-3)


def test_hysteresis_down_to_zero_adds_the_mean_excursion_to_each_cycle():
    # (1 - Q(3)) / nu(3 sigma) + Q(0) / nu0 = 0.998650 / 6.4157 + 0.5 / 577.35 s, so 6.3889 per second.
    sigma = 10e-3
    rate = math.exp(model.log_trip_rate(3 * sigma, 0.0, sigma, flat_noise(sigma).zero_rate()))
    assert rate == pytest.approx(6.3889, rel=2e-3)


def test_false_wake_rate_falls_steeply_with_the_trip_point():
    sigma, zero_rate = 1e-3, 577.35
    near = model.log_trip_rate(4 * sigma, 3 * sigma, sigma, zero_rate)
    far = model.log_trip_rate(8 * sigma, 7 * sigma, sigma, zero_rate)
    assert near - far == pytest.approx((64 - 16) / 2, rel=1e-3)


def test_false_wake_rate_stays_finite_far_out():
    sigma = 1e-3
    result = virlo(sigma, trips=(60 * sigma, 60 * sigma)).log10_false_wakes_per_hour(5)
    assert math.isfinite(result) and result < -700


def test_comparator_refuses_a_release_above_its_trip():
    with pytest.raises(ValueError):
        model.Comparator([30e-3], [31e-3])
