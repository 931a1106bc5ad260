import math
import os

import numpy as np
import pytest

from imacal import charge_transfer, record

CU = [250e-15, 251e-15, 249e-15, 250.5e-15, 249.5e-15, 250e-15, 252e-15, 248e-15]
CF = 8e-12
CP = 0.35e-12


def ota_record(tmp_path, offset, vo=None, name="ota.txt"):
    vo = np.linspace(0.05, 2.95, 1000) if vo is None else vo
    time = np.linspace(0, 0.2, vo.size)
    columns = {"time": time, "v(vo)": vo, "v(vg)": 1.5 + offset(vo), "v(vcm)": np.full(vo.size, 1.5),
               "v(drive)": 3.0 - vo}
    names = list(columns)[1:]
    text = " ".join(["time"] + names + ["v(stoptime)"]) + "\n"
    text += "\n".join(" ".join(f"{value:.15e}" for value in row)
                      for row in np.column_stack([*columns.values(), np.full(vo.size, 0.2)])) + "\n"
    path = tmp_path / name
    path.write_text(text)
    return record.read(path, charge_transfer.OTA_COLUMNS)


def linear_ota(vo):
    return 1e-3 - (vo - 1.5) / 1e4


# OTA TABLE AND GAIN
def test_linear_ota_gives_its_offset_and_gain(tmp_path):
    data = ota_record(tmp_path, linear_ota)
    table = charge_transfer.ota_table(data)
    assert table == pytest.approx(linear_ota(charge_transfer.TABLE_VO), abs=1e-9)
    assert np.interp(1.5, charge_transfer.TABLE_VO, table) == pytest.approx(1e-3, abs=1e-9)
    for point in charge_transfer.GAIN_POINTS:
        assert charge_transfer.ota_gain(data, point) == pytest.approx(1e4, rel=1e-6)


def curved_ota(vo):
    """Gain 1e4 at 0.3 V, rising to 4e4 at 1 V and held above."""
    below = vo < 1.0
    return np.where(below, 7.5e-5 / 1.4 * (vo - 1.0) ** 2, 0.0) - (vo - 1.0) / 4e4


def test_gain_follows_a_curved_offset(tmp_path):
    data = ota_record(tmp_path, curved_ota)
    assert charge_transfer.ota_gain(data, 1.5) == pytest.approx(4e4, rel=1e-6)
    assert charge_transfer.ota_gain(data, 0.3) == pytest.approx(1e4, rel=1e-3)


def test_offset_rising_with_the_output_is_refused(tmp_path):
    data = ota_record(tmp_path, lambda vo: 1e-3 + (vo - 1.5) / 1e4)
    with pytest.raises(ValueError, match="does not fall"):
        charge_transfer.ota_gain(data, 1.5)


def test_short_sweep_is_refused(tmp_path):
    data = ota_record(tmp_path, linear_ota, vo=np.linspace(0.25, 2.95, 1000))
    with pytest.raises(ValueError, match="short of"):
        charge_transfer.ota_table(data)


def test_output_that_falls_back_is_refused(tmp_path):
    vo = np.linspace(0.05, 2.95, 1000)
    vo[500] = vo[498]
    data = ota_record(tmp_path, linear_ota, vo=vo)
    with pytest.raises(ValueError, match="does not rise"):
        charge_transfer.ota_table(data)


def test_missing_ota_column_is_refused(tmp_path):
    path = tmp_path / "ota.txt"
    path.write_text("time v(vo) v(vcm) v(stoptime)\n0 0.1 1.5 1\n1 2.9 1.5 1\n")
    with pytest.raises(record.RecordError, match=r"v\(vg\)"):
        record.read(path, charge_transfer.OTA_COLUMNS)


# CHARGE BALANCE
def steady_output(code, offset, charge):
    """The settled VO of the model's charge balance: mean reference + offset - q / sum(Cu)."""
    references = charge_transfer.code_references(code)
    return float(np.dot(CU, references) / sum(CU) + offset - charge / sum(CU))


def test_steady_state_gives_the_charge_and_its_sign():
    offset = -0.35e-3
    vo = steady_output(3, offset, 1e-15)
    vg = charge_transfer.VCM + offset
    charge = charge_transfer.injected_charge(CU, CF, CP, (vg, vo), (vg, vo), charge_transfer.code_references(3))
    assert charge == pytest.approx(1e-15, abs=1e-20)

    # a positive charge settles VO below the level of the references, by q / sum(Cu)
    assert steady_output(3, 0, 1e-15) < steady_output(3, 0, 0)
    assert steady_output(3, 0, 0) - steady_output(3, 0, 1e-15) == pytest.approx(1e-15 / sum(CU))


def test_one_frame_of_the_balance_gives_its_charge():
    # frame n from frame n - 1 by the model's own balance, with q = -2 fC and a step of five units
    vg_before, vo_before = 1.49970, 0.60012
    references = charge_transfer.code_references(6)
    charge = -2e-15
    vg = 1.49962
    right = CF * (vg_before - vo_before) + np.dot(CU, charge_transfer.VCM - references) + CP * vg_before + charge
    vo = vg - (right - CP * vg) / (CF + sum(CU))
    found = charge_transfer.injected_charge(CU, CF, CP, (vg_before, vo_before), (vg, vo), references)
    assert found == pytest.approx(charge, abs=1e-20)


def test_code_references_by_unit():
    assert list(charge_transfer.code_references(1)) == [2.7] + [0.3] * 7
    assert list(charge_transfer.code_references(8)) == [2.7] * 8


def test_units_and_references_must_agree():
    with pytest.raises(ValueError, match="units"):
        charge_transfer.injected_charge(CU[:7], CF, CP, (1.5, 0.3), (1.5, 0.3), charge_transfer.code_references(0))


# STEP TIMING
def test_slew_rate_skips_what_comes_before_the_switches_close():
    time = np.linspace(0, 200e-9, 4001)
    # a 0.3 V charge-sharing jump in 1 ns before 5 ns, slewing at 30 V/us to 0.9 V, then 10 ns settling
    vo = np.where(time < 5e-9, 0.3 + 0.3 * np.clip(time / 1e-9, 0, 1), 0.6)
    ramp_end = 5e-9 + 0.3 / 30e6
    vo = np.where((time >= 5e-9) & (time < ramp_end), 0.6 + 30e6 * (time - 5e-9), vo)
    vo = np.where(time >= ramp_end, 1.0 - 0.1 * np.exp(-(time - ramp_end) / 10e-9), vo)
    assert charge_transfer.slew_rate(time, vo, 5e-9, 200e-9) == pytest.approx(30e6, rel=1e-2)
    assert charge_transfer.slew_rate(time, vo, 0, 200e-9) > 40e6


def test_rising_crossing_is_interpolated():
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    values = np.array([0.0, 0.0, 2.0, 2.0])
    assert charge_transfer.rising_crossing(time, values, 0.5, 0, 3e-9) == pytest.approx(1.25e-9)
    with pytest.raises(ValueError, match="no rising crossing"):
        charge_transfer.rising_crossing(time, values, 3.0, 0, 3e-9)


def test_frame_ends_past_the_record_are_refused(tmp_path):
    path = tmp_path / "step.txt"
    names = "time " + " ".join(charge_transfer.STEP_COLUMNS) + " v(stoptime)\n"
    path.write_text(names + "0 0.3 1.5 0 0 1e-6\n1e-6 0.3 1.5 0 0 1e-6\n")
    data = record.read(path, charge_transfer.STEP_COLUMNS)
    with pytest.raises(ValueError, match="record ends"):
        charge_transfer.frame_ends(data, 390.625e-9, 4, charge_transfer.STEP_FIRST_END_S)


def test_step_record_that_stopped_early_is_refused(tmp_path):
    path = tmp_path / "step.txt"
    names = "time " + " ".join(charge_transfer.STEP_COLUMNS) + " v(stoptime)\n"
    path.write_text(names + "0 0.3 1.5 0 0 1.3e-6\n9e-7 0.3 1.5 0 0 1.3e-6\n")
    with pytest.raises(record.RecordError, match="stopped early"):
        record.read(path, charge_transfer.STEP_COLUMNS)


# NOISE
def test_sampled_ktc_density():
    # 2 pF at 27 C and 2.56 MHz: sqrt(4 kT / (C fs)) = 56.9 nV/rtHz
    assert charge_transfer.sampled_ktc_density(2e-12, 27, 2.56e6) == pytest.approx(56.90e-9, rel=1e-3)
    assert charge_transfer.sampled_ktc_density(2e-12, 27, 512e3) == pytest.approx(56.90e-9 * math.sqrt(5), rel=1e-3)


# PRINTED FIGURES
def test_printed_figures_by_name(tmp_path):
    log = tmp_path / "deck.log"
    log.write_text("Doing analysis\ncu0 = 2.520677472525e-13\ncf_f = 8.011756149994e-12\npm_deg = 63.5\n")
    found = charge_transfer.printed(log, ["cu0", "cf_f"])
    assert found == {"cu0": 2.520677472525e-13, "cf_f": 8.011756149994e-12}


@pytest.mark.parametrize("text, message", [
    ("cu0 = 2.5e-13\n", "no figure cf_f"),
    ("cu0 = 2.5e-13\ncf_f = nan\n", "not finite"),
    ("cu0 = 2.5e-13\ncf_f = 8.0e-1x\n", "not a number"),
])
def test_missing_or_garbled_figures_are_refused(tmp_path, text, message):
    log = tmp_path / "deck.log"
    log.write_text(text)
    with pytest.raises(ValueError, match=message):
        charge_transfer.printed(log, ["cu0", "cf_f"])


def test_missing_log_is_refused(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        charge_transfer.printed(tmp_path / "absent.log", ["cu0"])


def test_header_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1\n.temp -40\n.param vdd=3.0\n")
    assert charge_transfer.header_temperature(header) == -40
    header.write_text("* tt\n.param vdd=3.0\n")
    with pytest.raises(ValueError, match=".temp"):
        charge_transfer.header_temperature(header)


# FAILED RUNS
@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    script = bin_folder / "ngspice"
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=3.3\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    return script, header, netlist


def test_a_failed_ngspice_run_raises(tmp_path, fake_ngspice):
    script, header, netlist = fake_ngspice
    script.write_text("#!/bin/sh\nexit 1\n")
    script.chmod(0o755)
    with pytest.raises(RuntimeError, match="model_array: ngspice failed"):
        charge_transfer.run(tmp_path / "run", header, netlist)


def test_a_run_that_prints_nothing_raises(tmp_path, fake_ngspice):
    script, header, netlist = fake_ngspice
    script.write_text("#!/bin/sh\necho 'cu0 = 2.5e-13'\nexit 0\n")
    script.chmod(0o755)
    with pytest.raises(ValueError, match="no figure cu1"):
        charge_transfer.run(tmp_path / "run", header, netlist)


# FRAME PATH
def glitch_record(offsets, jump, tau=10e-9, ph2=180e-9, step=0.06, start_level=1.5, drops=None):
    """Held arrays with a hold offset each and VO lower by drops at frame 1's end, VG at VCM, and a
    one-level step whose PH2 path jumps by jump of it."""
    slot = charge_transfer.SLOT_S
    time = np.linspace(0, 11.2 * slot, 40001)
    start, end = 3 * slot, 11 * slot
    ph2_start = end - ph2
    drops = np.zeros(len(offsets)) if drops is None else drops
    columns = {}
    for level, offset, drop, column, vg in zip(charge_transfer.GLITCH_LEVELS, offsets, drops,
                                               charge_transfer.GLITCH_COLUMNS, charge_transfer.GLITCH_VG_COLUMNS):
        columns[column] = np.where((time >= start) & (time < ph2_start), level + offset,
                                   np.where(time >= ph2_start, level - drop, level))
        columns[vg] = np.full(time.size, charge_transfer.VCM)
    elapsed = np.clip(time - ph2_start, 0, None)
    stepped = start_level + step - (1 - jump) * step * np.exp(-elapsed / tau)
    columns["v(vostep)"] = np.where(time < ph2_start, start_level, stepped)
    names = [*charge_transfer.GLITCH_COLUMNS, *charge_transfer.GLITCH_VG_COLUMNS]
    rows = np.column_stack([time] + [columns[name] for name in names] + [np.full(time.size, time[-1])])
    return record.Record("glitch.txt", ["time", *names, "v(stoptime)"], rows)


OFFSETS = (1e-3, 0.5e-3, 0.8e-3, 1.2e-3, 0.9e-3, 0.7e-3, 0.3e-3, 1.1e-3, 0.6e-3)


@pytest.mark.parametrize("offsets, jump", [(OFFSETS, -0.5), (OFFSETS[::-1], 0.3)])
def test_glitch_offsets_and_jump_are_read_back(offsets, jump):
    data = glitch_record(offsets, jump)
    found, share = charge_transfer.glitch_and_jump(data, 180e-9, 10e-9)
    assert found == pytest.approx(offsets, abs=2e-6)
    assert share == pytest.approx(jump, abs=0.01)


@pytest.mark.parametrize("drops", [np.linspace(-0.2e-3, 0.6e-3, 9), np.linspace(0.6e-3, -0.2e-3, 9)])
def test_held_charges_are_the_balance_that_moved_vo(drops):
    # VO lower by d at the end with VG at VCM: a charge of (CF + sum Cu) d, each level its own
    cu, cf, cp = [250e-15] * 8, 8e-12, 0.3e-12
    data = glitch_record(np.zeros(9), 0.0, drops=drops)
    found = charge_transfer.held_charges(data, cu, cf, cp)
    assert found == pytest.approx((cf + 2e-12) * drops, abs=1e-19)


def test_glitch_record_that_ends_early_is_refused():
    data = glitch_record(np.zeros(9), 0.0)
    short = record.Record("glitch.txt", data.names,
                          np.column_stack([data[name] for name in data.names])[:20000])
    with pytest.raises(charge_transfer.ChargeTransferError, match="before frame 1 does"):
        charge_transfer.glitch_and_jump(short, 180e-9, 10e-9)
