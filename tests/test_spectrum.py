# ----------------------------------------------------------------------------
# test_spectrum.py : spectrum routine against the sine fit
# ----------------------------------------------------------------------------
import math
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from pipsah.analysis import sinefit, spectrum

AMPLITUDE = 0.55
OFFSET    = 0.01
SEED      = 1
HELD      = CASES / "spectrum"
FIGURES   = ("sfdr_db", "sndr_db", "thd_db")


def folded(frequency, count):
    turn = frequency % count
    return min(turn, count - turn)


def noise(rng, count, dbc, quiet):
    # white noise of exact rms, with nothing in the bins listed as quiet
    bins = np.fft.rfft(rng.standard_normal(count))
    bins[sorted(quiet)] = 0
    values = np.fft.irfft(bins, count)
    rms = AMPLITUDE / math.sqrt(2) * 10 ** (dbc / 20)
    return values * rms / math.sqrt(np.mean(values ** 2))


def record(cycles=13, count=128, tones=None, noise_dbc=None, clean=True):
    # tones maps a frequency in cycles per record to its level in dBc; a
    # clean record keeps the noise out of DC, the fundamental, harmonics 2 to
    # 9 and the tones, so that the figures built in hold exactly
    tones = tones or {}
    rng = np.random.default_rng(SEED)
    time = np.arange(count) / count
    values = OFFSET + AMPLITUDE * np.sin(2 * np.pi * cycles * time + rng.uniform(0, 2 * np.pi))
    for frequency, dbc in tones.items():
        values += AMPLITUDE * 10 ** (dbc / 20) * np.sin(2 * np.pi * frequency * time
                                                       + rng.uniform(0, 2 * np.pi))
    if noise_dbc is not None:
        quiet = set()
        if clean:
            spots = [order * cycles for order in range(1, 10)] + list(tones)
            quiet = {0} | {folded(frequency, count) for frequency in spots}
        values += noise(rng, count, noise_dbc, quiet)
    return values


def flat_floor_record(floor_dbc, beside_dbc, cycles=13, count=128):
    # noise of equal power in every bin but DC, Nyquist, the harmonics and
    # the two bins beside the fundamental, which get a tone of beside_dbc
    rng = np.random.default_rng(SEED)
    power = AMPLITUDE ** 2 / 2 * 10 ** (floor_dbc / 10)
    bins = count * math.sqrt(power / 2) * np.exp(2j * np.pi * rng.uniform(size=count // 2 + 1))
    quiet = {0, count // 2, cycles - 1, cycles + 1}
    quiet |= {folded(order * cycles, count) for order in range(1, 10)}
    bins[sorted(quiet)] = 0
    tones = {cycles - 1: beside_dbc, cycles + 1: beside_dbc, 3 * cycles: -80}
    return record(cycles, count, tones) + np.fft.irfft(bins, count)


def built_in(tones, noise_dbc):
    powers = [10 ** (dbc / 10) for dbc in tones.values()]
    return {"sfdr_db": -max(tones.values()),
            "sndr_db": -10 * math.log10(sum(powers) + 10 ** (noise_dbc / 10)),
            "thd_db":  10 * math.log10(sum(powers))}


def both(values, cycles):
    measured = spectrum.measure(values, cycles)._asdict()
    fitted = sinefit.figures(sinefit.fit(values, cycles))._asdict()
    return measured, fitted


def assert_close(first, second, tolerance=0.5):
    for name in FIGURES:
        assert first[name] == pytest.approx(second[name], abs=tolerance), (name, first, second)


# ----------------------------------------------------------------------------
# Cross-check with the fit
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("cycles, count, tones", [
    (13, 128, {26: -85, 39: -78}),
    (61, 128, {122: -85, 183: -78, 305: -90}),
    (13, 256, {26: -85, 39: -78, 65: -88}),
], ids=["13_of_128", "61_of_128_folded", "13_of_256"])
def test_agrees_with_fit(cycles, count, tones):
    values = record(cycles, count, tones, noise_dbc=-72)
    measured, fitted = both(values, cycles)
    assert_close(measured, fitted)
    assert_close(measured, built_in(tones, -72))


def test_agrees_with_fit_raw_noise():
    measured, fitted = both(record(tones={26: -85, 39: -78}, noise_dbc=-72, clean=False), 13)
    assert_close(measured, fitted)


def test_folded_harmonics_land_below_nyquist():
    # at 61 of 128 the third harmonic (183) folds to bin 55, the fifth to 49
    assert spectrum.harmonic_bins(61, 128) == [6, 12, 18, 24, 37, 43, 49, 55]
    assert spectrum.harmonic_bins(13, 128) == [11, 24, 26, 37, 39, 50, 52, 63]


# ----------------------------------------------------------------------------
# SFDR limit and the largest spur
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("sfdr, below", [(71.9, True), (72.1, False)])
def test_sfdr_either_side_of_72(sfdr, below):
    measured, fitted = both(record(tones={39: -sfdr}, noise_dbc=-100), 13)
    assert (measured["sfdr_db"] < 72) is below
    assert (fitted["sfdr_db"] < 72) is below


@pytest.mark.parametrize("tones", [
    {26: -75, 39: -80},
    {26: -80, 39: -75},
])
def test_largest_harmonic_in_either_bin(tones):
    measured, fitted = both(record(tones=tones, noise_dbc=-90), 13)
    assert measured["sfdr_db"] == pytest.approx(75, abs=0.05)
    assert fitted["sfdr_db"] == pytest.approx(75, abs=0.05)


@pytest.mark.parametrize("tones", [
    {5: -74, 39: -80},
    {26: -80, 51: -74},
])
def test_largest_spur_off_the_harmonics(tones):
    # the fit sees harmonics only, so it is not asked here
    measured = spectrum.measure(record(tones=tones, noise_dbc=-90), 13)
    assert measured.sfdr_db == pytest.approx(74, abs=0.05)


# ----------------------------------------------------------------------------
# Coherence
# ----------------------------------------------------------------------------
def test_not_coherent():
    values = record(cycles=13.05, tones={39.15: -78}, noise_dbc=-72, clean=False)
    with pytest.raises(spectrum.SpectrumError, match="not coherent"):
        spectrum.measure(values, 13)

    # the fit, given the true frequency, still measures it
    fitted = sinefit.figures(sinefit.fit(values, 13.05))
    assert fitted.sndr_db == pytest.approx(built_in({39.15: -78}, -72)["sndr_db"], abs=0.5)


def test_off_by_little():
    # 0.0005 bin off leaks about -66 dBc beside the fundamental
    values = record(cycles=13.0005, tones={39: -78}, noise_dbc=-70, clean=False)
    with pytest.raises(spectrum.SpectrumError, match="not coherent"):
        spectrum.measure(values, 13)


@pytest.mark.parametrize("floor_dbc, beside_dbc, coherent", [
    (-110, -95.1, True),
    (-110, -94.9, False),
    (-130, -100.1, True),
    (-130, -99.9, False),
])
def test_leakage_either_side_of_limit(floor_dbc, beside_dbc, coherent):
    values = flat_floor_record(floor_dbc, beside_dbc)
    if coherent:
        spectrum.measure(values, 13)
    else:
        with pytest.raises(spectrum.SpectrumError, match=f"{beside_dbc:.1f} dBc in bins \\[12, 14\\]"):
            spectrum.measure(values, 13)


@pytest.mark.parametrize("spur", [5, 51])
def test_spur_above_fundamental(spur):
    values = record(tones={spur: 1.0, 39: -78}, noise_dbc=-90)
    with pytest.raises(spectrum.SpectrumError, match=f"largest bin is {spur}"):
        spectrum.measure(values, 13)


@pytest.mark.parametrize("cycles, count, says", [
    (3, 16, "0 free bins beside the fundamental"),
    (13, 54, "15 noise bins"),
])
def test_coherence_untestable(cycles, count, says):
    # at 3 of 16 bins 2 and 4 hold the sixth and fourth harmonics
    values = record(cycles, count, tones={3 * cycles: -80}, noise_dbc=-90, clean=False)
    with pytest.raises(spectrum.SpectrumError, match=f"cannot be tested.*{says}"):
        spectrum.measure(values, cycles)


def test_sixteen_noise_bins():
    values = record(13, 56, tones={39: -80}, noise_dbc=-90, clean=False)
    assert spectrum.measure(values, 13).sfdr_db == pytest.approx(80, abs=0.5)


# ----------------------------------------------------------------------------
# Fit on aliased harmonics
# ----------------------------------------------------------------------------
def test_fit_drops_later_alias():
    # at 3 of 16 the ninth harmonic (27) aliases onto the seventh (21 -> 5)
    assert sinefit.orders(3, 16) == [1, 2, 3, 4, 5, 6, 7, 8]
    values = record(3, 16, tones={21: -60, 27: -66})
    result = sinefit.fit(values, 3)
    assert 9 not in result.harmonics
    seventh = AMPLITUDE * 10 ** (-60 / 20)
    ninth = AMPLITUDE * 10 ** (-66 / 20)
    assert seventh - ninth < result.harmonics[7] < seventh + ninth


def test_fit_tone_at_nyquist():
    # the eighth harmonic of 3 in 16 sits at Nyquist, where only the
    # sampled rms of the tone can be seen
    values = record(3, 16, tones={24: -40})
    nyquist = np.mean(values * (-1) ** np.arange(16))
    result = sinefit.fit(values, 3)
    assert result.harmonics[8] == pytest.approx(math.sqrt(2) * abs(nyquist), rel=1e-9)


# ----------------------------------------------------------------------------
# Bad records
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("values, cycles, says", [
    ([], 13, "empty record"),
    (record()[:7], 3, "at least 8"),
    (record(3, 8), 3, "cannot be tested"),
    (np.where(np.arange(128) == 40, np.nan, record()), 13, "sample 40 is not finite"),
    (np.where(np.arange(128) == 40, np.inf, record()), 13, "sample 40 is not finite"),
    (list(record()[:40]) + ["0.5"] + list(record()[41:]), 13, "not numbers"),
    (record(), 16, "not coprime"),
    (record(), 65, "outside 1 to 63"),
    (record(), 0, "outside 1 to 63"),
    (record(), 13.0, "whole number"),
    (np.zeros(128), 13, "no signal"),
])
def test_bad_record(values, cycles, says):
    with pytest.raises(spectrum.SpectrumError, match=says):
        spectrum.measure(values, cycles)


@pytest.mark.parametrize("values, says", [
    ([], "non-empty"),
    (np.where(np.arange(128) == 40, np.nan, record()), "not finite"),
    (["0.5"] * 128, "not numbers"),
])
def test_fit_bad_record(values, says):
    with pytest.raises(sinefit.FitError, match=says):
        sinefit.fit(values, 13)


# ----------------------------------------------------------------------------
# Post on wrdata files
# ----------------------------------------------------------------------------
# held.txt is synthetic, made with numpy: 13 cycles of 0.55 V peak in 128
# samples, HD3 at -80 dBc, white noise at -75 dBc kept out of DC, the
# fundamental and the harmonic bins
def test_post_prints_three_figures(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(HELD))
    assert spectrum.main(["--cycles", "13", "--samples", "held.txt"]) == 0
    captured = capsys.readouterr()
    lines = captured.out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == list(FIGURES)
    printed = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines}
    assert_close(printed, built_in({39: -80}, -75))
    assert captured.err == ""


def test_post_as_module(tmp_path):
    values = record(count=256, tones={39: -80}, noise_dbc=-75)
    text = "".join(f"{float(i): .8e}  {value: .8e} \n" for i, value in enumerate(values))
    (tmp_path / "held.txt").write_text(text)
    run = subprocess.run([sys.executable, "-m", "pipsah.analysis.spectrum", "--cycles", "13",
                          "--samples", "held.txt"], cwd=ROOT, capture_output=True, text=True,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert run.returncode == 0, run.stderr
    printed = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in run.stdout.splitlines()}
    assert_close(printed, built_in({39: -80}, -75))


@pytest.mark.parametrize("name, says", [
    ("held_garbled.txt", "held_garbled.txt:41: not a number"),
    ("held_skip.txt", "held_skip.txt:65: index 6.50000000e+01 where 64 was expected"),
    ("no_such.txt", "no_such.txt: sample file not found"),
])
def test_post_bad_file(name, says, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(HELD))
    assert spectrum.main(["--cycles", "13", "--samples", name]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert says in captured.err


def test_post_without_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert spectrum.main(["--cycles", "13", "--samples", "held.txt"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "SIGNOFF_DIR is not set" in captured.err


# gates.txt beside the held samples: both input-switch gates at mid-hold
def gates_folder(tmp_path, rows, samples=128):
    (tmp_path / "held.txt").write_text((HELD / "held.txt").read_text())
    (tmp_path / "gates.txt").write_text("".join(f"{k:.1f} {p} {k:.1f} {n}\n"
                                                for k, (p, n) in enumerate(rows[:samples])))
    return tmp_path


@pytest.mark.parametrize("stuck", [0, 1, 64])
def test_post_counts_stuck_holds(tmp_path, stuck, monkeypatch, capsys):
    rows = [(0.2, 0.0) if k % 2 else (0.0, 0.2) for k in range(stuck)] + [(0.0, 0.0)] * (128 - stuck)
    monkeypatch.setenv("SIGNOFF_DIR", str(gates_folder(tmp_path, rows)))
    assert spectrum.main(["--cycles", "13", "--samples", "held.txt", "--gates", "gates.txt"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [*FIGURES, "stuck_holds"]
    assert lines[-1] == f"stuck_holds = {stuck}"


@pytest.mark.parametrize("rows, samples, says", [
    ([(0.0, 0.0)] * 128, 127, "127 gate readings for 128 held samples"),
    ([(0.0, "nan")] * 128, 128, "gates.txt:1: a value is not finite"),
    ([(0.0, "-")] * 128, 128, "gates.txt:1: not a number"),
])
def test_post_bad_gates(tmp_path, rows, samples, says, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(gates_folder(tmp_path, rows, samples)))
    assert spectrum.main(["--cycles", "13", "--samples", "held.txt", "--gates", "gates.txt"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert says in captured.err


def test_post_gates_missing(tmp_path, monkeypatch, capsys):
    (tmp_path / "held.txt").write_text((HELD / "held.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert spectrum.main(["--cycles", "13", "--samples", "held.txt", "--gates", "gates.txt"]) == 1
    assert "gates.txt: record not found" in capsys.readouterr().err
