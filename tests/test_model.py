import json
import math
import re

import pytest

from fultune import model, ratios

# Hand-worked case. With a cell of very large gain the ladder is the ideal doubly
# terminated 1:2:1 prototype: the denominator is 2 G^3 (s' + 1)(s'^2 + s' + 1) with
# s' = s C1 / G, a third-order Butterworth at G / (2 pi C1). With the design's
# Gd = 225 nS and C1 = Gd / (2 pi 20 kHz) it cuts off at 20 kHz. The replica of
# Crep = Gd T / (Vth / Vref) = 225 nS * 8 us / 2 = 0.9 pF crosses Vth at that Gd.
#
# The tuning line below moves Gd by 0.5% a code (code 30 at 225 nS) and the half
# step by half of that, so the search alone is low by up to one step and with the
# half step within half a step either way.

GAIN = 1.0e9
DESIGN = ratios.load_design()
GD = DESIGN["filter"]["gd_s"]
CUTOFF = DESIGN["filter"]["cutoff_hz"]
C1 = GD / (2.0 * math.pi * CUTOFF)
STEP = 0.005


def gd_of(vtune):
    return GD * (1.0 + 0.5 * (vtune - 0.8))


def hand_params(replica=None):
    vtune = [0.4 + 0.01 * index for index in range(81)]
    if replica is None:
        replica = GD * DESIGN["filter"]["integration_s"] / DESIGN["filter"]["threshold_ratio"]
    return {
        "string": {"vref_v": 0.1, "vth_v": 0.1 * DESIGN["filter"]["threshold_ratio"], "vcm_v": 0.9},
        "tuning": {"vtune_v": [0.5 + 0.01 * code for code in range(64)],
                   "vtune_half_v": [0.505 + 0.01 * code for code in range(64)]},
        "cell": {"vtune_v": vtune, "gd_s": [gd_of(value) for value in vtune], "gain": [GAIN] * len(vtune)},
        "capacitance": {"node_f": [C1, 2.0 * C1, C1], "replica_f": replica},
        "trim": {"integration_s": DESIGN["filter"]["integration_s"], "trip_error_pct": 0.0},
    }


def test_ideal_ladder_at_the_design_conductance_cuts_off_at_20_khz():
    params = model.check_params(hand_params())
    assert model.conductance(params, 30, 0)[0] == pytest.approx(GD, rel=1e-12)
    assert model.calibrated_cutoff(params, 30, half=0) == pytest.approx(CUTOFF, rel=1e-4)


def test_search_finds_the_code_below_the_crossing():
    # Crep 0.1% high puts the crossing a fifth of a step above code 30
    params = hand_params(replica=1.001 * 0.9e-12)
    code, trials = model.search(params)
    assert code == 30
    assert [trial for trial, _, _ in trials] == [32, 16, 24, 28, 30, 31]
    assert model.calibrated_cutoff(params, code, half=1) == pytest.approx(CUTOFF * (1.0 + STEP / 2.0), rel=1e-4)


def worst_error(half):
    worst = 0.0
    for index in range(41):
        # crossings spread evenly over steps 29 to 31
        target = GD * (1.0 + STEP * (-1.0 + 2.0 * (index + 0.5) / 41))
        params = hand_params(replica=target * DESIGN["filter"]["integration_s"] / DESIGN["filter"]["threshold_ratio"])
        code, _ = model.search(params)
        wanted = CUTOFF * target / GD
        worst = max(worst, abs(model.calibrated_cutoff(params, code, half=half) / wanted - 1.0))
    return worst


def test_half_step_halves_the_worst_quantisation():
    without, with_half = worst_error(0), worst_error(1)
    assert without == pytest.approx(STEP, rel=0.05)
    assert with_half == pytest.approx(without / 2.0, rel=0.05)


def test_finite_gain_replica_crosses_at_the_calibrated_conductance():
    params = hand_params()
    for gain in (50.0, 80.0):
        params["cell"]["gain"] = [gain] * len(params["cell"]["vtune_v"])
        wanted = model.crossing_conductance(params, gain)
        level = model.ramp(wanted, gain, 0.1, params["capacitance"]["replica_f"],
                           params["trim"]["integration_s"])
        assert level == pytest.approx(model.trip_level(params), rel=1e-9)


# Parameter files that cannot be used must fail with a clear error, from the
# loader and from the command line.

def write(tmp_path, text):
    path = tmp_path / "model_params.json"
    path.write_text(text)
    return path


def test_missing_parameter_file(tmp_path, capsys):
    path = tmp_path / "none.json"
    with pytest.raises(model.ModelError, match="cannot read the parameter file"):
        model.load_params(path)
    assert model.main(["predict", str(path)]) == 1
    assert "model: cannot read the parameter file" in capsys.readouterr().err


def test_garbled_parameter_file(tmp_path, capsys):
    text = json.dumps(hand_params())
    path = write(tmp_path, text[: len(text) // 2])
    with pytest.raises(model.ModelError, match="not JSON"):
        model.load_params(path)
    assert model.main(["predict", str(path)]) == 1
    assert "not JSON" in capsys.readouterr().err


@pytest.mark.parametrize("change, message", [
    (lambda params: params.pop("capacitance"), "missing section 'capacitance'"),
    (lambda params: params["string"].pop("vth_v"), "missing string.vth_v"),
    (lambda params: params["tuning"]["vtune_v"].pop(), "tuning.vtune_v holds 63 values, expected 64"),
    (lambda params: params["cell"].update(gd_s=params["cell"]["gd_s"][:-1]), "cell.gd_s holds 80 values"),
    (lambda params: params["string"].update(vth_v=0.05), "are not 0 < Vref < Vth"),
    (lambda params: params["capacitance"].update(node_f=[1e-12, "two", 1e-12]), "must hold finite numbers"),
    (lambda params: params["cell"].update(vtune_v=list(reversed(params["cell"]["vtune_v"]))), "rising values"),
    (lambda params: params.update(noise={"frequency_hz": [1.0]}), "missing noise.cell_a2_hz"),
])
def test_broken_parameter_file(tmp_path, capsys, change, message):
    params = hand_params()
    change(params)
    path = write(tmp_path, json.dumps(params))
    with pytest.raises(model.ModelError, match=re.escape(message)):
        model.load_params(path)
    assert model.main(["predict", str(path)]) == 1
    assert message in capsys.readouterr().err


def test_a_code_outside_the_tuning_table_fails():
    params = hand_params()
    params["tuning"]["vtune_v"] = [5.0] * 64
    with pytest.raises(model.ModelError, match="outside the cell's sweep"):
        model.search(params)


def test_predict_prints_the_hand_worked_figures(tmp_path, capsys):
    path = write(tmp_path, json.dumps(hand_params(replica=1.001 * 0.9e-12)))
    assert model.main(["predict", str(path)]) == 0
    out = capsys.readouterr().out
    assert "code = 30" in out
    figure = float(out.split("cutoff_khz = ")[1].split()[0])
    assert figure == pytest.approx(CUTOFF * (1.0 + STEP / 2.0) / 1e3, rel=1e-4)


# The noise split reads every device's output noise from wrdata after a noise
# analysis with a summary at every point. A device's own vector carries its sources'
# vectors as '.' or '_' parts, and the devices' powers add up to the total.

NOISE_HEADER = ("frequency frequency inoise_spectrum onoise.m.xsig.xm1.msky130_fd_pr__nfet_01v8 "
                "onoise.m.xsig.xm1.msky130_fd_pr__nfet_01v8.id onoise.m.xbias.xm2.msky130_fd_pr__pfet_01v8 "
                "onoise.m.xbias.xm2.msky130_fd_pr__pfet_01v8.1overf onoise_r.xbias.xr1.x0.rbody "
                "onoise_r.xbias.xr1.x0.rbody_thermal onoise_spectrum")


def noise_table(tmp_path, header, rows):
    path = tmp_path / "model_noise_signal.dat"
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")
    return path


def noise_rows(total_scale=1.0):
    # 3, 4 and 12 nV/rtHz from the three devices: 13 nV/rtHz in all
    return [[frequency, frequency, 1e-6, 3e-9, 3e-9, 4e-9, 4e-9, 12e-9, 12e-9, 13e-9 * total_scale]
            for frequency in (100.0, 1000.0)]


def test_noise_split_inside_and_outside_a_cell(tmp_path):
    frequency, inside, outside = model.split_noise(noise_table(tmp_path, NOISE_HEADER, noise_rows()), ".xsig.")
    assert list(frequency) == [100.0, 1000.0]
    assert inside == pytest.approx([9e-18, 9e-18])
    assert outside == pytest.approx([160e-18, 160e-18])


@pytest.mark.parametrize("header, rows, inside, message", [
    (NOISE_HEADER.replace(" onoise_spectrum", " onoise_total"), noise_rows(), ".xsig.", "no noise table"),
    (NOISE_HEADER, noise_rows(1.5), ".xsig.", "does not add up"),
    (NOISE_HEADER, noise_rows(), ".xcell.", "no device of xcell"),
    (NOISE_HEADER, [row[:-1] for row in noise_rows()], ".xsig.", "cannot read|no noise table"),
])
def test_noise_split_refuses_a_table_it_cannot_use(tmp_path, header, rows, inside, message):
    with pytest.raises(model.ModelError, match=message):
        model.split_noise(noise_table(tmp_path, header, rows), inside)


def test_noise_split_of_a_missing_file(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.split_noise(tmp_path / "none.dat", ".xsig.")
