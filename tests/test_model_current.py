from pathlib import Path

import numpy as np
import pytest

from chroma_span import model_current
from chroma_span import model as behavioural

ROOT = Path(__file__).parent.parent
CONFIG = '[vars]\ncentres = "3.432e9,3.96e9,4.488e9"\n'


def flat_model(constant, corner="tt", pole=-1e13, residue=0.0):
    am_am = np.zeros(behavioural.ORDER + 1)
    am_am[0] = 6.0
    return behavioural.Model(
        corner, 3.96e9, 1.584e9, 9.504e9, np.array([pole + 0j]), np.array([residue + 0j]), complex(constant), 1.0,
        am_am, np.zeros(behavioural.ORDER), np.array([1.584e9, 9.504e9]), np.full(2, 1e-19),
    )


def config(tmp_path, text=CONFIG):
    path = tmp_path / "driver.toml"
    path.write_text(text)
    return str(path)


def run(tmp_path, committed, fitted):
    behavioural.save(committed, tmp_path / "tt.txt")
    behavioural.save(fitted, tmp_path / "model.txt")
    return model_current.main([str(tmp_path / "tt.txt"), str(tmp_path / "model.txt"), "--config", config(tmp_path)])


def test_same_fit_passes(tmp_path, capsys):
    assert run(tmp_path, flat_model(5.0), flat_model(5.0)) == 0
    assert "agrees" in capsys.readouterr().out


# a constant gain step reads the same at every centre, in either order
@pytest.mark.parametrize("step_db, code", [(0.08, 0), (-0.08, 0), (0.12, 1), (-0.12, 1)])
def test_gain_step(tmp_path, capsys, step_db, code):
    assert run(tmp_path, flat_model(5.0 * 10 ** (step_db / 20)), flat_model(5.0)) == code
    out = capsys.readouterr().out
    assert out.count(f"{step_db:+.3f} dB") == 3


@pytest.mark.parametrize("step_deg, code", [(1.5, 0), (-1.5, 0), (2.5, 1), (-2.5, 1)])
def test_phase_step(tmp_path, capsys, step_deg, code):
    rotated = 5.0 * np.exp(1j * np.radians(step_deg))
    assert run(tmp_path, flat_model(rotated), flat_model(5.0)) == code
    assert capsys.readouterr().out.count(f"{step_deg:+.2f} degrees") == 3


def test_one_pole_at_one_centre(tmp_path, capsys):
    # a real pole at 4.488 GHz against one far above the band: -3.01 dB and -45 degrees there
    centres = np.array([3.432e9, 3.96e9, 4.488e9])
    low, high = 2 * np.pi * 4.488e9, 1e13
    committed = flat_model(0.0, pole=-low, residue=low)
    fitted = flat_model(0.0, pole=-high, residue=high)
    rows, missed = model_current.compare(committed, fitted, centres)
    ratio = (1 + 2j * np.pi * centres / high) / (1 + 2j * np.pi * centres / low)
    assert [gain for _, gain, _ in rows] == pytest.approx(20 * np.log10(np.abs(ratio)), abs=1e-9)
    assert [phase for _, _, phase in rows] == pytest.approx(np.degrees(np.angle(ratio)), abs=1e-9)
    assert rows[2][1] == pytest.approx(-3.0103, abs=1e-3)
    assert len(missed) == 3


def test_other_corner_fails(tmp_path, capsys):
    assert run(tmp_path, flat_model(5.0), flat_model(5.0, corner="ss_hot")) == 1
    assert "corner" in capsys.readouterr().err


def test_missing_fit_fails(tmp_path, capsys):
    behavioural.save(flat_model(5.0), tmp_path / "tt.txt")
    assert model_current.main([str(tmp_path / "tt.txt"), str(tmp_path / "absent.txt"), "--config", config(tmp_path)]) == 1
    assert "absent.txt" in capsys.readouterr().err


def test_garbled_fit_fails(tmp_path, capsys):
    behavioural.save(flat_model(5.0), tmp_path / "tt.txt")
    (tmp_path / "model.txt").write_text("corner = tt\nconstant = 1\n")
    assert model_current.main([str(tmp_path / "tt.txt"), str(tmp_path / "model.txt"), "--config", config(tmp_path)]) == 1
    assert "model.txt" in capsys.readouterr().err


def test_configuration_is_required(tmp_path, capsys):
    behavioural.save(flat_model(5.0), tmp_path / "tt.txt")
    assert model_current.main([str(tmp_path / "tt.txt"), str(tmp_path / "tt.txt")]) == 1


@pytest.mark.parametrize("text, message", [
    ('[vars]\ntone = "3.96e9"\n', "no centres"),
    ('[vars]\ncentres = "3.96e9,3.432e9"\n', "must rise"),
    ("[vars\n", "driver.toml"),
])
def test_configuration_without_usable_centres_fails(tmp_path, capsys, text, message):
    behavioural.save(flat_model(5.0), tmp_path / "tt.txt")
    arguments = [str(tmp_path / "tt.txt"), str(tmp_path / "tt.txt"), "--config", config(tmp_path, text)]
    assert model_current.main(arguments) == 1
    assert message in capsys.readouterr().err


def test_centres_of_the_project_configurations():
    assert model_current.config_centres(ROOT / "signoff" / "driver.toml") == (3.432e9, 3.96e9, 4.488e9)
    assert model_current.config_centres(ROOT / "signoff" / "driver_bg3.toml") == (6.6e9, 7.128e9, 7.656e9)
