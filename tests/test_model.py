import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from fultune import model, ratios

CASES = Path(__file__).parent / "cases"

# Hand-worked case. With a cell of very large gain the ladder is the ideal doubly
# terminated 1:2:1 prototype: the denominator is 2 G^3 (s' + 1)(s'^2 + s' + 1) with
# s' = s C1 / G, a third-order Butterworth at G / (2 pi C1). With the design's
# Gd = 225 nS and C1 = Gd / (2 pi 20 kHz) it cuts off at 20 kHz. The replica of
# Crep = Gd T / (Vth / Vref) = 225 nS * 8 us / 2 = 0.9 pF crosses Vth at that Gd.
#
# The tuning line below moves Gd by 0.5% a code (code 30 at 225 nS) and the half
# step by half of that, so the search alone is low by up to one step and with the
# half step within half a step either way. The cell has no transcapacitance and the
# crossing no trip or chop error unless a test gives them.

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
        "cell": {"vtune_v": vtune, "gd_s": [gd_of(value) for value in vtune], "ct_f": [0.0] * len(vtune),
                 "gain": [GAIN] * len(vtune)},
        "capacitance": {"node_f": [C1, 2.0 * C1, C1], "replica_f": replica},
        "trim": {"integration_s": DESIGN["filter"]["integration_s"], "trip_error_pct": 0.0, "chop_error_pct": 0.0},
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
    params["trim"].update(trip_error_pct=-0.3, chop_error_pct=1.2)
    for gain in (50.0, 80.0):
        params["cell"]["gain"] = [gain] * len(params["cell"]["vtune_v"])
        wanted = model.crossing_conductance(params, gain)
        level = model.ramp(wanted, gain, 0.1, params["capacitance"]["replica_f"],
                           params["trim"]["integration_s"])
        assert 1.012 * level == pytest.approx(model.trip_level(params), rel=1e-9)
        assert model.trip_level(params) == pytest.approx(0.2 * 0.997, rel=1e-12)


def test_trip_error_and_chop_edge_move_the_code():
    # The chop edge adds 1.4% to the ramp and the comparator trips 0.5% high, so the
    # ramp reaches the trip level at Gd = 225 nS * 1.005 / 1.014, 0.888% low: 1.78
    # steps below code 30, so the search ends on code 28
    params = hand_params()
    params["trim"].update(trip_error_pct=0.5, chop_error_pct=1.4)
    assert model.crossing_conductance(params, GAIN) == pytest.approx(GD * 1.005 / 1.014, rel=1e-7, abs=0.0)
    assert model.ramp_at(params, 30) == pytest.approx(1.014 * 0.2, rel=1e-6)
    code, _ = model.search(params)
    assert code == 28


# Hand-worked ladder with the cells' transcapacitance. With A = inf, C2 = 2 C1 = 2 C3
# and Y = Gd + s Ct in every cell, the node equations give
#   v3 / i_in = Y^2 / (2 (s C1 + Y) (s^2 C1^2 + s C1 Y + Y^2))
# With 12.1 fF and C1 = 1.79 pF the -3 dB point falls by about 1.1%.

CT = 12.1e-15


def closed_form(frequency, gd, ct, c1):
    s = 2j * math.pi * frequency
    admittance = gd + s * ct
    return admittance**2 / (2.0 * (s * c1 + admittance) * (s**2 * c1**2 + s * c1 * admittance + admittance**2))


def closed_form_cutoff(gd, ct, c1):
    low, high = 1.0e3, 1.0e5
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(closed_form(middle, gd, ct, c1) / closed_form(0.0, gd, ct, c1)) < 1.0 / math.sqrt(2.0):
            high = middle
        else:
            low = middle
    return low


def test_transcapacitance_in_every_cell_of_the_ladder():
    params = hand_params()
    params["cell"]["ct_f"] = [CT] * len(params["cell"]["vtune_v"])
    model.check_params(params)
    gd, ct, gain = model.conductance(params, 30, 0)
    assert (gd, ct, gain) == (pytest.approx(GD, rel=1e-12), pytest.approx(CT, rel=1e-12, abs=0.0), GAIN)

    cutoff = model.calibrated_cutoff(params, 30, half=0)
    assert cutoff == pytest.approx(closed_form_cutoff(GD, CT, C1), rel=1e-5)
    assert cutoff / CUTOFF - 1.0 == pytest.approx(-0.0112, abs=0.0005)

    # the noise transfer from node 1 is the ladder's transimpedance
    frequency = np.array([1e3, 20e3, 60e3])
    impedance = np.linalg.inv(model.node_matrix(frequency, model.node_capacitances(params), GD, CT, 0.0))
    expected = [closed_form(value, GD, CT, C1) for value in frequency]
    assert impedance[:, 2, 0] == pytest.approx(expected, rel=1e-6)


# The comparator bench's output, as the model reads it

def comparator_text(name):
    return (CASES / name).read_text()


def test_figures_from_the_comparator_bench():
    assert model.comparator_figures(comparator_text("comparator_chopped.log"), "stub") == (-0.15, 1.1, 174.8)


@pytest.mark.parametrize("name, edit, message", [
    ("comparator_unchopped.log", None, "stub: 0 'chop_error_pct' lines, expected one"),
    ("comparator_garbled.log", None, "stub: chop_error_pct is 'nan', not a number"),
    ("comparator_chopped.log", lambda text: text.replace("trip_error_signed_pct = -0.15", "trip_error_signed_pct ="),
     "stub: trip_error_signed_pct is '', not a number"),
    ("comparator_chopped.log", lambda text: re.sub(r"(?m)^trip_error_signed_pct.*\n", "", text),
     "stub: 0 'trip_error_signed_pct' lines, expected one"),
    ("comparator_chopped.log", lambda text: text + "chop_error_pct = 1.3\n", "stub: 2 'chop_error_pct' lines"),
    ("comparator_chopped.log", lambda text: re.sub(r"(?m)^replica_node_ff.*\n", "", text),
     "stub: 0 'replica_node_ff' lines, expected one"),
    ("comparator_chopped.log", lambda text: text.replace("trials = 4", "no crossing found in 20 trials\ntrials = 21"),
     "stub: the comparator bench found no trip point"),
])
def test_unusable_comparator_output_fails(name, edit, message):
    text = comparator_text(name)
    if edit:
        text = edit(text)
    with pytest.raises(model.ModelError, match=re.escape(message)):
        model.comparator_figures(text, "stub")


def test_comparator_block_runs_the_comparator_bench(tmp_path, monkeypatch):
    decks = []

    def simulate(deck, folder, name, overrides=()):
        decks.append((Path(deck), name))
        return comparator_text("comparator_chopped.log")

    monkeypatch.setattr(model, "simulate", simulate)
    assert model.comparator_block(tmp_path) == ({"trip_error_pct": -0.15, "chop_error_pct": 1.1}, pytest.approx(174.8e-15))
    assert decks == [(model.ROOT / "benches/comparator.sp", "model_comparator")]

    monkeypatch.setattr(model, "simulate", lambda *arguments, **options: comparator_text("comparator_unchopped.log"))
    with pytest.raises(model.ModelError, match="model_comparator.log: 0 'chop_error_pct' lines"):
        model.comparator_block(tmp_path)


def test_comparator_deck_takes_the_corner_and_the_netlist(tmp_path, monkeypatch):
    for name in ("HEADER", "NETLIST"):
        path = tmp_path / f"{name.lower()}.spice"
        path.write_text("* stub\n")
        monkeypatch.setenv(f"SIGNOFF_{name}", str(path))
    deck = model.compose(model.ROOT / "benches/comparator.sp").splitlines()
    assert deck[1:3] == [f'.include "{tmp_path / "header.spice"}"', f'.include "{tmp_path / "netlist.spice"}"']
    assert not any(line.lower().startswith(".lib") for line in deck)
    assert not any(re.match(r"\.include\s+\S*/spice/comparator\.spice", line) for line in deck)
    assert deck[-1] == ".end" and deck.count(".end") == 1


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
    (lambda params: params["trim"].pop("chop_error_pct"), "missing trim.chop_error_pct"),
    (lambda params: params["trim"].update(trip_error_pct="0.2"), "trim.trip_error_pct must hold finite numbers"),
    (lambda params: params["cell"].pop("ct_f"), "missing cell.ct_f"),
    (lambda params: params["cell"].update(ct_f=[12e-15]), "cell.ct_f holds 1 values, expected 81"),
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
