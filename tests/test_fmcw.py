# ----------------------------------------------------------------------------
# test_fmcw.py : beat frequency and range against hand values
# ----------------------------------------------------------------------------
import pytest

from pipsah import fmcw

NAN = float("nan")
INF = float("inf")


# ----------------------------------------------------------------------------
# Hand values
# ----------------------------------------------------------------------------
def test_slope_250mhz_96us():
    # c T = 299792458 * 96e-6 = 28780.076 m
    # 2 B / (c T) = 5e8 / 28780.076 = 17373 Hz/m
    assert fmcw.beat_frequency(1.0, 250e6, 96e-6) == pytest.approx(17373, rel=1e-4)


# c T = 299792458 * 50e-6 = 14989.623 m
# 2 B / (c T) = 1e9 / 14989.623 = 66712.82 Hz/m
# 1.5 m: 100069 Hz, 3 m: 200138 Hz, 6 m: 400277 Hz
SHORT_CHIRP = [(1.5, 100069), (3.0, 200138), (6.0, 400277)]


@pytest.mark.parametrize("distance, beat", SHORT_CHIRP)
def test_beat_500mhz_50us(distance, beat):
    assert fmcw.beat_frequency(distance, 500e6, 50e-6) == pytest.approx(beat, rel=1e-5)


@pytest.mark.parametrize("distance, beat", SHORT_CHIRP)
def test_range_500mhz_50us(distance, beat):
    assert fmcw.target_range(beat, 500e6, 50e-6) == pytest.approx(distance, rel=1e-5)


def test_range_covered_at_band_edge():
    # R = f c T / (2 B) = 1e6 * 14989.623 / 1e9 = 14.990 m
    assert fmcw.range_covered(500e6, 50e-6) == pytest.approx(14.990, rel=1e-4)

    # R = 1e6 * 28780.076 / 5e8 = 57.560 m
    assert fmcw.range_covered(250e6, 96e-6) == pytest.approx(57.560, rel=1e-4)


def test_range_covered_other_edge():
    # R = 5e5 * 14989.623 / 1e9 = 7.4948 m
    assert fmcw.range_covered(500e6, 50e-6, 5e5) == pytest.approx(7.4948, rel=1e-4)


# ----------------------------------------------------------------------------
# Round trip and factor of two
# ----------------------------------------------------------------------------
def test_round_trip():
    beat = fmcw.beat_frequency(4.2, 250e6, 96e-6)
    assert fmcw.target_range(beat, 250e6, 96e-6) == pytest.approx(4.2, rel=1e-12)


def test_two_way_path():
    near = fmcw.beat_frequency(3.0, 500e6, 50e-6)
    far = fmcw.beat_frequency(6.0, 500e6, 50e-6)
    assert far == pytest.approx(2 * near, rel=1e-12)

    # one way, R B / (c T) = 3 * 5e8 / 14989.623 = 100069 Hz, half the true beat
    one_way = 3.0 * 500e6 / (fmcw.LIGHT_SPEED * 50e-6)
    assert one_way == pytest.approx(100069, rel=1e-5)
    assert near != pytest.approx(one_way, rel=0.1)
    assert near == pytest.approx(200138, rel=1e-5)


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------
def test_zero_range_and_beat():
    assert fmcw.beat_frequency(0.0, 500e6, 50e-6) == 0.0
    assert fmcw.target_range(0.0, 500e6, 50e-6) == 0.0


def test_short_chirp_accepted():
    assert fmcw.beat_frequency(1.0, 1.0, 1e-12) > 0


@pytest.mark.parametrize("chirp_time", [0.0, -1e-12, -50e-6, NAN, INF])
def test_bad_chirp_time(chirp_time):
    with pytest.raises(ValueError, match="chirp time"):
        fmcw.beat_frequency(3.0, 500e6, chirp_time)
    with pytest.raises(ValueError, match="chirp time"):
        fmcw.target_range(1e5, 500e6, chirp_time)


@pytest.mark.parametrize("bandwidth", [0.0, -1.0, NAN, INF])
def test_bad_bandwidth(bandwidth):
    with pytest.raises(ValueError, match="chirp bandwidth"):
        fmcw.beat_frequency(3.0, bandwidth, 50e-6)
    with pytest.raises(ValueError, match="chirp bandwidth"):
        fmcw.range_covered(bandwidth, 50e-6)


@pytest.mark.parametrize("distance", [-1e-9, -3.0, NAN, INF])
def test_bad_range(distance):
    with pytest.raises(ValueError, match="range"):
        fmcw.beat_frequency(distance, 500e6, 50e-6)


@pytest.mark.parametrize("beat", [-1e-9, -1e5, NAN, INF])
def test_bad_beat(beat):
    with pytest.raises(ValueError, match="beat frequency"):
        fmcw.target_range(beat, 500e6, 50e-6)
    with pytest.raises(ValueError, match="beat frequency"):
        fmcw.range_covered(500e6, 50e-6, beat)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def test_command_line(capsys):
    fmcw.main(["250e6", "96e-6"])
    out = capsys.readouterr().out
    assert "17373.1 Hz/m" in out
    assert "57.560 m at 1000000 Hz" in out


@pytest.mark.parametrize("argv, says", [
    (["250e6", "0"], "chirp time"),
    (["0", "96e-6"], "chirp bandwidth"),
    (["250e6", "96us"], "invalid float"),
    (["250e6"], "chirp_time"),
])
def test_command_line_refuses(argv, says, capsys):
    with pytest.raises(SystemExit) as caught:
        fmcw.main(argv)
    assert caught.value.code == 2
    assert says in capsys.readouterr().err
