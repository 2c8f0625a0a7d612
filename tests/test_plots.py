import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from benches.curves import format_block

SCRIPT = Path(__file__).parent.parent / "doc" / "plots.py"
FREQUENCY = np.array([3e9, 4e9, 5e9])


@pytest.fixture
def plots():
    spec = importlib.util.spec_from_file_location("plots", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_records(runs, corners, cases):
    s11 = [format_block("s11", corner, {"worst_code": 0}, FREQUENCY,
                        {"worst_db": np.array([-9.0, -12.0, -11.0])}) for corner in corners]
    nf = [format_block("nf", corner, {"source_k": "290.00"}, FREQUENCY,
                       {"code0_db": np.array([5.0, 4.0, 4.5]), "code8_db": np.array([4.5, 3.5, 4.0])})
          for corner in corners]
    (runs / "s11_curves.txt").write_text("\n".join(s11) + "\n")
    (runs / "nf_curves.txt").write_text("\n".join(nf) + "\n")
    shutil.copy(cases / "gain_law_codes.txt", runs / "gain_law.txt")
    codes = {f"code{code:02d}_db": np.array([12.0, 12.5, 12.2]) + 0.3 * (code - 8) for code in range(16)}
    model = [format_block("model_gain", corner, {"trim_code": 8}, FREQUENCY, codes) for corner in corners]
    (runs / "model_gain.txt").write_text("\n".join(model) + "\n")
    rows = ["row,where,value,unit,netlist"] + [
        f"trimmed_gain_{band}ghz,{corner},12.{band},dB,schematic" for band in (3, 4, 5) for corner in corners]
    (runs / "signoff_values.csv").write_text("\n".join(rows) + "\n")


def test_plots_of_complete_records(plots, cases, tmp_path):
    write_records(tmp_path, plots.CORNERS, cases)
    assert plots.main(tmp_path, tmp_path) == 0
    for name in plots.PLOTS:
        assert (tmp_path / name).read_bytes()[:4] == b"\x89PNG"


def test_a_missing_corner_draws_nothing(plots, cases, tmp_path, capsys):
    write_records(tmp_path, plots.CORNERS[:3], cases)
    assert plots.main(tmp_path, tmp_path) == 1
    assert "no s11 block for ff_n40C_1v98" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


def test_a_summary_gain_law_record_fails(plots, cases, tmp_path, capsys):
    write_records(tmp_path, plots.CORNERS, cases)
    shutil.copy(cases / "gain_law_summary.txt", tmp_path / "gain_law.txt")
    assert plots.main(tmp_path, tmp_path) == 1
    assert "lacks codes" in capsys.readouterr().err
    assert not (tmp_path / "plot_trim_law.png").exists()


def test_a_model_record_without_a_corner_fails(plots, cases, tmp_path, capsys):
    write_records(tmp_path, plots.CORNERS, cases)
    text = (tmp_path / "model_gain.txt").read_text()
    (tmp_path / "model_gain.txt").write_text(text.split("== model_gain ff_n40C_1v98")[0])
    assert plots.main(tmp_path, tmp_path) == 1
    assert "no model_gain block for ff_n40C_1v98" in capsys.readouterr().err
    assert not (tmp_path / "plot_conversion_gain.png").exists()
