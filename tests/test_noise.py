# ----------------------------------------------------------------------------
# test_noise.py : noise sizing against kT/C and transient runs
# ----------------------------------------------------------------------------
import json
from concurrent.futures import ThreadPoolExecutor

import numpy
import pytest

from conftest import CASES, ROOT
from pipsah import schematic, sizing, spice
from pipsah.analysis import noise

BLOCK = ROOT / "build" / "netlist" / "pipsah_tha.spice"
NOISE = ROOT / "build" / "noise.json"
SIZES = ROOT / "build" / "sizes.json"
TEMPLATE = ROOT / "benches" / "fft.sp.j2"
CORNERS = ("tt", "ss_hot", "ff_cold")
PERIOD = 100e-9
TRACK_POINTS = 200
TRACK_STOP = (TRACK_POINTS + 2.5) * PERIOD   # half a step off the noise grid
TRACK_RUNS = 3            # draws of the static track deck, each must finish
HELD_SAMPLES = 32         # held samples of the fft deck at zero input
TOLERANCE = 0.20


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------
def built(path):
    if not path.is_file():
        pytest.fail(f"{path} is not built; run make first")
    return path


def measured():
    return json.loads(built(NOISE).read_text())["values"]


def unit_variance(samples, *sources):
    # variance that the samples would carry from unit-variance sources: the
    # least-squares response to each source at its own sample and the two
    # beside it, squared and summed; trnoise does not repeat from run to
    # run, and this takes out the spread of a few hundred draws, which the
    # sample variance itself would keep
    samples = numpy.asarray(samples)[1:-1]
    columns = [numpy.ones(samples.size)]
    for source in sources:
        source = numpy.asarray(source)
        columns += [source[:-2], source[1:-1], source[2:]]
    coefficients = numpy.linalg.lstsq(numpy.column_stack(columns), samples, rcond=None)[0]
    return float(numpy.sum(coefficients[1:] ** 2))


def track_transient(folder, corner, gain, amplitude, vgs):
    # clk held high, DC inputs, the sampled sources of the fft bench in
    # series with each input; the held quantity read on the noise grid
    body = noise.track_transient_deck(built(BLOCK), corner, gain, amplitude, vgs, TRACK_POINTS,
                                      TRACK_STOP, PERIOD)
    names = [f"{kind}_{side}_{k}" for kind in ("held", "unit") for side in "pn"
             for k in range(1, TRACK_POINTS + 1)]
    values = spice.run(folder, "pipsah noise test static track", body, corner, names)
    column = {f"{kind}_{side}": numpy.array([values[f"{kind}_{side}_{k}"]
                                             for k in range(1, TRACK_POINTS + 1)])
              for kind in ("held", "unit") for side in "pn"}
    return column


def fft_dc(folder, corner, tech):
    # the fft deck with its inputs at the common mode, noise sources on;
    # every source is a regressor of the held samples, so a short record
    # gives their weights
    text = schematic.render(TEMPLATE, [built(SIZES), built(NOISE)], [], tech,
                            {"amplitude": 0, "samples": HELD_SAMPLES})
    spice.run(folder, "pipsah noise test held samples", spice.bench_body(text, corner, built(BLOCK)),
              corner, ["idd_ua"])
    load = lambda name: numpy.loadtxt(folder / name)
    units = load("units.txt")
    return {"held": load("held.txt")[:, 1], "block": load("block.txt")[:, 1],
            "sampled": (units[:, 1], units[:, 3]), "hold": (units[:, 5], units[:, 7])}


# ----------------------------------------------------------------------------
# .noise against the netlist's capacitances
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("corner", CORNERS)
def test_hold_noise_against_capacitances(tmp_path, kit, corner):
    values = measured()
    expected = noise.expected(sizing.Kit(tmp_path / "kit", kit), spice.corners()[corner])
    hold = (values[f"noise_hold_uv_{corner}"] * 1e-6) ** 2
    print(f"{corner} hold noise: .noise {hold ** 0.5 * 1e6:.2f} uV, "
          f"G^2 2kT/(Cs Ctop/(Cs + Ctop) + Cbp) {expected['hold_v2'] ** 0.5 * 1e6:.2f} uV "
          f"(Cs {expected['cs'] * 1e15:.1f} fF, Ctop {expected['ctop'] * 1e15:.1f} fF, "
          f"Cbp {expected['cbp'] * 1e15:.1f} fF)")
    assert hold == pytest.approx(expected["hold_v2"], rel=TOLERANCE)


# ----------------------------------------------------------------------------
# Transient runs with the trnoise sources
# ----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def track_runs(tmp_path_factory):
    # the static track deck at ss_hot, once for each of a fixed number of
    # draws; a run that stops is kept as its error
    corner = spice.corners()["ss_hot"]
    values = measured()
    vgs = json.loads(built(SIZES).read_text())["values"]["vgs_ss_hot"]
    folder = tmp_path_factory.mktemp("track")

    def one(index):
        try:
            return track_transient(folder / f"run_{index}", corner, values["noise_gain_ss_hot"],
                                   values["fft_sampled_ss_hot"], vgs)
        except spice.SpiceError as error:
            return error

    with ThreadPoolExecutor(max_workers=TRACK_RUNS) as pool:
        return list(pool.map(one, range(TRACK_RUNS)))


def test_track_transient_every_draw_finishes(track_runs):
    stopped = [str(run) for run in track_runs if isinstance(run, Exception)]
    print(f"ss_hot static track: {len(track_runs) - len(stopped)} of {len(track_runs)} draws finished")
    assert not stopped


def test_track_transient_against_noise(track_runs):
    finished = [run for run in track_runs if not isinstance(run, Exception)]
    if len(finished) < len(track_runs):
        pytest.fail(f"{len(track_runs) - len(finished)} of {len(track_runs)} draws stopped")
    values = measured()
    held = numpy.mean([(unit_variance(run["held_p"], run["unit_p"], run["unit_n"]) +
                        unit_variance(run["held_n"], run["unit_p"], run["unit_n"])) / 2
                       for run in finished])
    figure = (values["noise_track_uv_ss_hot"] * 1e-6) ** 2
    print(f"ss_hot static track: transient {held ** 0.5 * 1e6:.2f} uV, .noise {figure ** 0.5 * 1e6:.2f} uV "
          f"on each held quantity, mean of {len(finished)} draws")
    assert held == pytest.approx(figure, rel=TOLERANCE)


def test_held_samples_against_kt_over_c(tmp_path, kit):
    corner = spice.corners()["ss_hot"]
    run = fft_dc(tmp_path / "fft", corner, kit)
    sampled = unit_variance(run["block"], *run["sampled"])
    hold = unit_variance(run["held"] - run["block"], *run["hold"])
    expected = noise.expected(sizing.Kit(tmp_path / "kit", kit), corner)
    print(f"ss_hot held samples: sampled {sampled ** 0.5 * 1e6:.2f} uV against 2kT/(Cs + Ctop) "
          f"{expected['sampled_v2'] ** 0.5 * 1e6:.2f} uV; both {(sampled + hold) ** 0.5 * 1e6:.2f} uV "
          f"against {(expected['sampled_v2'] + expected['hold_v2']) ** 0.5 * 1e6:.2f} uV")
    assert sampled == pytest.approx(expected["sampled_v2"], rel=TOLERANCE)
    assert sampled + hold == pytest.approx(expected["sampled_v2"] + expected["hold_v2"], rel=TOLERANCE)


# ----------------------------------------------------------------------------
# Refused inputs
# ----------------------------------------------------------------------------
def fake_block(folder, cs_n):
    # capacitors and resistors wired as the block's hold network, the Cs of
    # the n half given
    text = (CASES / "noise" / "hold_network.spice").read_text().replace("{cs_n}", cs_n)
    path = folder / "hold_network.spice"
    path.write_text(text)
    return path


# Cs of the n half that puts the halves' gains 0.9% and 1.1% apart, each way
@pytest.mark.parametrize("cs_n", ["2.05523p", "1.94721p"])
def test_halves_just_inside(tmp_path, cs_n):
    found = noise.measure(tmp_path, fake_block(tmp_path, cs_n), spice.corners()["tt"], 1.5)
    assert 0.6 < found["gain"] < 0.7


@pytest.mark.parametrize("cs_n", ["2.06787p", "1.93523p"])
def test_halves_just_past(tmp_path, cs_n):
    with pytest.raises(noise.NoiseError, match="the halves' gains differ"):
        noise.measure(tmp_path, fake_block(tmp_path, cs_n), spice.corners()["tt"], 1.5)


def test_missing_netlist(tmp_path):
    with pytest.raises(noise.NoiseError, match="no block netlist"):
        noise.measure(tmp_path, tmp_path / "absent.spice", spice.corners()["tt"], 1.5)


def test_garbled_netlist(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt pipsah_tha a b\nr1 a b\n.ends\n")
    with pytest.raises(spice.SpiceError):
        noise.measure(tmp_path, path, spice.corners()["tt"], 1.5)


def test_sizes_without_vgs(tmp_path, capsys):
    sizes = tmp_path / "sizes.json"
    sizes.write_text(json.dumps({"values": {"vgs_tt": 1.5, "vgs_ss_hot": 1.3}}))
    status = noise.main(["--netlist", str(built(BLOCK)), "--sizes", str(sizes),
                         "--out", str(tmp_path / "noise.json"), "--runs", str(tmp_path / "runs")])
    assert status == 1
    assert "no predicted Vgs for ff_cold" in capsys.readouterr().err
    assert not (tmp_path / "noise.json").exists()
