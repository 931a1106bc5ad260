import numpy as np
import pytest

from imacal import model_terms, spectrum


def write_run(folder, sndr):
    folder.mkdir(parents=True)
    (folder / "parameters.json").write_text("{}")
    (folder / "command.log").write_text(f"sndr_slow_db = 90.000\nsndr_fast_db = {sndr:.3f}\n")


# HARMONICS
def test_harmonics_read_a_known_third_in_microvolts():
    frame = np.arange(spectrum.MODEL_FRAMES)
    phase = 2 * np.pi * 40 * frame / spectrum.MODEL_FRAMES
    pin = 1.5 + model_terms.TONE_V * np.cos(phase) + 100e-6 * np.cos(3 * phase + 0.4) + 30e-6 * np.sin(2 * phase)
    found = model_terms.harmonics_uv(pin)
    assert found[3] == pytest.approx(100, rel=1e-3)
    assert found[2] == pytest.approx(30, rel=1e-3)
    assert found[5] < 0.01


# SAMPLES
@pytest.mark.parametrize("values", [(71.2, 69.8, 73.0), (73.0, 69.8, 71.2)])
def test_the_worst_sample_comes_first_in_either_order(tmp_path, values):
    for index, value in enumerate(values):
        write_run(tmp_path / f"sample{index}", value)
    found = model_terms.samples(tmp_path)
    assert [value for value, _ in found] == [69.8, 71.2, 73.0]
    assert found[0][1].name == f"sample{values.index(69.8)}"


def test_a_run_without_its_figure_fails(tmp_path):
    write_run(tmp_path / "sample0", 70.0)
    (tmp_path / "sample1").mkdir()
    (tmp_path / "sample1" / "parameters.json").write_text("{}")
    (tmp_path / "sample1" / "command.log").write_text("sndr_slow_db = 80\nsndr: crashed\n")
    with pytest.raises(model_terms.TermsError, match="did not finish"):
        model_terms.samples(tmp_path)


def test_a_folder_without_runs_fails(tmp_path):
    with pytest.raises(model_terms.TermsError, match="no run folder"):
        model_terms.samples(tmp_path)


def test_each_term_runs_alone_between_none_and_all():
    sets = model_terms.term_sets()
    assert sets[0] == ("none", ())
    assert sets[-1][1] == model_terms.model.TERMS
    assert [terms for _, terms in sets[1:-1]] == [(term,) for term in model_terms.model.TERMS]
