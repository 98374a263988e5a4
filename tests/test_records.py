import math
from pathlib import Path

import numpy as np
import pytest

from erips import capture, model, records

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "tests" / "cases" / "model" / "params_tt.txt"
BAND_NOISE_FF = 0.05


def typed_blocks(run_dir, header, netlist, k3=-2e-6):
    """The typed parameters with a cubic bow, in place of the block simulations."""
    text = PARAMS.read_text().replace("k3 0", f"k3 {k3}")
    text = text.replace("noise 0.04", f"noise {model.frame_noise_fF(BAND_NOISE_FF):.9g}")
    path = Path(run_dir) / "model_params.txt"
    path.write_text(text)
    values = {fields[0]: float(fields[1]) for fields in map(str.split, text.splitlines())
              if fields and not fields[0].startswith("#")}
    return model.Blocks(path, values, None, BAND_NOISE_FF)


@pytest.fixture
def signoff_run(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setattr(model, "block_parameters", typed_blocks)
    return tmp_path


def printed(output):
    return {fields[0]: float(fields[2]) for fields in map(str.split, output.splitlines())
            if len(fields) == 3 and fields[1] == "="}


def test_linearity_of_a_cubic_bow(signoff_run, capsys):
    # A cubic k3 x^3 over +-100 fF leaves a least-squares residual of 0.4 k3 (100 fF)^3 at the ends.
    assert records.main(["linearity"]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["inl_noiseless"] == pytest.approx(100 * 0.4 * 2e-6 * 1e6 / (200 * 0.988), rel=0.02)
    assert figures["inl"] > figures["inl_noiseless"] * 0.9
    table = capture.read_table(signoff_run / records.LINEARITY_TABLE)
    assert len(table) == 201
    assert table["level_fF"][0] == -100 and table["level_fF"][-1] == 100
    assert np.max(np.abs(table["residual_noiseless_pct"])) == pytest.approx(figures["inl_noiseless"], rel=1e-6)


def test_spectrum_returns_the_band_noise(signoff_run, capsys):
    assert records.main(["spectrum"]) == 0
    output = capsys.readouterr().out
    assert "103 cycles in 4096 frames" in output
    figures = printed(output)
    assert figures["noise_estimate"] == pytest.approx(BAND_NOISE_FF)
    assert figures["band_noise"] == pytest.approx(BAND_NOISE_FF, rel=0.15)
    assert math.isfinite(figures["sinad"]) and figures["thd"] < -40
    assert len(capture.read_table(signoff_run / records.SPECTRUM_TABLE)) == 2049


def test_odd_cycles_nearest_25_khz():
    assert records.odd_cycles(4096, 1e6, 25e3) == 103
    assert records.odd_cycles(4096, 1e6, 24.9e3) == 101


def test_run_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert records.main(["linearity"]) == 1
    output = capsys.readouterr()
    assert "SIGNOFF_DIR is not set" in output.err and output.out == ""


@pytest.mark.parametrize("held, message", [
    (lambda count: np.zeros(count - 1), "held outputs kept of"),
    (lambda count: np.full(count, np.nan), "not finite"),
])
def test_short_or_garbled_model_output_fails(signoff_run, monkeypatch, capsys, held, message):
    monkeypatch.setattr(model, "run_model", lambda run_dir, params, staircase, name: held(len(staircase)))
    assert records.main(["spectrum"]) == 1
    output = capsys.readouterr()
    assert message in output.err and "sinad" not in output.out


def test_noiseless_copy_changes_the_noise_alone(tmp_path):
    params = tmp_path / "model_params.txt"
    params.write_text(PARAMS.read_text())
    copy = records.noiseless_copy(params)
    old, new = params.read_text().splitlines(), copy.read_text().splitlines()
    assert [line for line in new if line not in old] == ["noise 0"]
    assert len(old) == len(new)


def test_noiseless_copy_needs_one_noise_line(tmp_path):
    params = tmp_path / "model_params.txt"
    params.write_text(PARAMS.read_text() + "noise 0.1\n")
    with pytest.raises(model.ModelError, match="2 noise lines, one expected"):
        records.noiseless_copy(params)
