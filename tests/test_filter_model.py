import numpy
import pytest

from imacal import filter_model

W0 = 2 * numpy.pi / 128


def butterworth_radii():
    """Pole radii of a fourth-order Butterworth at fs/128, mapped by z = exp(sT)."""
    angles = numpy.array([22.5, 67.5]) * numpy.pi / 180
    return numpy.exp(-W0 * numpy.cos(angles))


@pytest.fixture(scope="module")
def model():
    return filter_model.FrameModel(filter_model.capacitors())


# THE CELL'S OWN CAPACITORS
def test_cell_gives_the_butterworth_poles(model):
    radii = numpy.sort(numpy.abs(model.poles()))
    assert radii[::2] == pytest.approx(butterworth_radii(), abs=2e-4)


def test_cell_gives_unity_dc_gain_and_the_plan_figures(model):
    gains = 20 * numpy.log10(numpy.abs(model.gain([1e-7, 1 / 256, 1 / 128, 1 / 4])))
    assert gains[0] == pytest.approx(0, abs=1e-6)
    assert gains[1] == pytest.approx(-0.017, abs=0.002)
    assert gains[2] == pytest.approx(-3.01, abs=0.02)
    assert gains[3] < -110


def test_ktc_at_the_two_temperatures(model):
    assert model.ktc_uv(300.15) == pytest.approx(28.5, abs=0.3)
    assert model.ktc_uv(398.15) == pytest.approx(28.5 * numpy.sqrt(398.15 / 300.15), abs=0.3)


def test_sampled_error_scales_with_its_size(model):
    assert model.sampled_noise_uv("vcopy", 200e-6) == pytest.approx(2 * model.sampled_noise_uv("vcopy", 100e-6))


def test_output_error_reads_as_input_noise(model):
    # An error on vcopy is an error on the feedback of a unity-gain biquad: about the error itself in band.
    assert model.sampled_noise_uv("vcopy", 1e-3) == pytest.approx(1e3 * numpy.sqrt(2 / 256), rel=0.1)


# KNOWN CHANGES
def test_halved_input_capacitor_halves_the_dc_gain(model):
    caps = dict(model.caps)
    caps["cin1"] /= 2
    assert abs(filter_model.FrameModel(caps).gain(1e-7)[0]) == pytest.approx(0.5, abs=1e-6)


def test_halved_input_and_feedback_capacitors_keep_the_gain_and_add_noise(model):
    caps = dict(model.caps)
    caps["cin1"] /= 2
    caps["cfb1"] /= 2
    halved = filter_model.FrameModel(caps)
    assert abs(halved.gain(1e-7)[0]) == pytest.approx(1, abs=1e-9)
    assert halved.ktc_uv(300.15) > model.ktc_uv(300.15) + 2


def test_swapped_feedback_sign_is_unstable(model):
    caps = dict(model.caps)
    caps["cfb1"] = -caps["cfb1"]
    assert numpy.max(numpy.abs(filter_model.FrameModel(caps).poles())) > 1


# BROKEN CELL
def test_missing_capacitor_fails(tmp_path):
    text = filter_model.CELL.read_text()
    broken = "\n".join(line for line in text.splitlines() if not line.startswith("xc22"))
    (tmp_path / "cell.sp").write_text(broken)
    with pytest.raises(filter_model.ModelError, match="c22"):
        filter_model.capacitors(tmp_path / "cell.sp")


def test_capacitor_on_unknown_nets_fails(tmp_path):
    text = filter_model.CELL.read_text().replace("xc22d ta2 sb2", "xc22d ta2 sb9")
    (tmp_path / "cell.sp").write_text(text)
    with pytest.raises(filter_model.ModelError, match="sb9"):
        filter_model.capacitors(tmp_path / "cell.sp")


def test_file_without_the_network_fails(tmp_path):
    (tmp_path / "cell.sp").write_text(".subckt other a b\n.ends\n")
    with pytest.raises(filter_model.ModelError):
        filter_model.capacitors(tmp_path / "cell.sp")
