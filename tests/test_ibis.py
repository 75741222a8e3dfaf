import numpy as np
import pytest
from pyibisami.ibis.parser import parse_ibis_file

from test_driver import VDD, linear_branches
from txmodel import ami, driver, ibis

ZQ = (64, 64)
# A unit leg of 4000 ohm up and 4400 ohm down, and 96 units on at zq 64: main 10, FFE 54, trim 32
UP_OHM = 4000.0 / 96
DOWN_OHM = 4400.0 / 96


def ramp_edge(v_low, v_high, rise_ps=10.0, fall_ps=20.0, offset=0.0, points=376):
    """txp rising linearly over rise_ps and txn falling over fall_ps from 62.5 ps, 1 ps apart."""
    t = np.arange(float(points))
    rising = v_low + (v_high - v_low) * np.clip((t - 62.5) / rise_ps, 0, 1)
    falling = v_high - (v_high - v_low) * np.clip((t - 62.5) / fall_ps, 0, 1)
    rising[-1] += offset
    return {"time_ps": t.tolist(), "txp": rising.tolist(), "txn": falling.tolist(), "crossing_ps": 62.5}


def written(folder, ami_library, unit_up=4000.0, unit_down=4400.0, offset=0.0):
    branches = linear_branches(unit_up, unit_down)
    v_high, v_low, _, _ = driver.levels(branches, *ZQ)
    return ibis.write(folder, "tt", 25.0, VDD, branches, *ZQ, ramp_edge(v_low, v_high, offset=offset),
                      library=ami_library)


def test_linear_curves_give_their_resistances_and_divider_levels(tmp_path, ami_library):
    buffer = ami.read_buffer(written(tmp_path, ami_library))
    assert buffer.z_high == pytest.approx(UP_OHM, rel=1e-4)
    assert buffer.z_low == pytest.approx(DOWN_OHM, rel=1e-4)
    current = VDD / (UP_OHM + DOWN_OHM + 100.0)
    assert buffer.v_high == pytest.approx(VDD - current * UP_OHM, abs=1e-5)
    assert buffer.v_low == pytest.approx(current * DOWN_OHM, abs=1e-5)
    assert buffer.c_comp == pytest.approx(150e-15)


def test_swapped_legs_swap_the_impedances(tmp_path, ami_library):
    buffer = ami.read_buffer(written(tmp_path, ami_library, unit_up=4400.0, unit_down=4000.0))
    assert buffer.z_high == pytest.approx(DOWN_OHM, rel=1e-4)
    assert buffer.z_low == pytest.approx(UP_OHM, rel=1e-4)


def test_tables_follow_ibis_signs_and_limits(tmp_path, ami_library):
    message, parsed = parse_ibis_file(written(tmp_path, ami_library).read_text())
    assert message == "Success!" and not parsed["warnings"]
    buffer = parsed["models"]["tx16_sst"]
    pullup, pulldown = buffer.iv_data.curves["pullup"], buffer.iv_data.curves["pulldown"]
    # The pin at vdd sinks through the pull-down, and at 0 V (pull-up voltage vdd) sources through the pull-up.
    assert pulldown.i_typ[-1] == pytest.approx(VDD / DOWN_OHM, rel=1e-4)
    assert pullup.i_typ[-1] == pytest.approx(-VDD / UP_OHM, rel=1e-4)
    assert len(pullup.v) <= ibis.IV_ROWS and len(pulldown.v) <= ibis.IV_ROWS
    assert buffer.dll_file == "tx16_ffe.so" and buffer.ami_file == "tx16_ffe.ami"
    assert (tmp_path / "tx16_ffe.so").is_file() and (tmp_path / "tx16_ffe.ami").is_file()


def test_ramp_holds_each_edge_own_time(tmp_path, ami_library):
    _, parsed = parse_ibis_file(written(tmp_path, ami_library).read_text())
    edges = parsed["models"]["tx16_sst"]._ramp
    v_high, v_low, _, _ = driver.levels(linear_branches(), *ZQ)
    swing = 0.6 * (v_high - v_low)
    assert edges["rising"][0] == pytest.approx(swing / 6e-12, rel=1e-3)
    assert edges["falling"][0] == pytest.approx(swing / 12e-12, rel=1e-3)


def test_waveforms_read_back_with_their_fixture(tmp_path, ami_library):
    buffer = ami.read_buffer(written(tmp_path, ami_library))
    assert buffer.fixture_ohm == 50.0
    assert buffer.times[1] - buffer.times[0] == pytest.approx(1e-12)
    assert buffer.rising[-1] == pytest.approx(buffer.v_high, abs=1e-5)
    assert buffer.falling[-1] == pytest.approx(buffer.v_low, abs=1e-5)


def test_buffer_check_finds_a_level_offset_and_an_impedance_error(tmp_path, ami_library):
    path = written(tmp_path, ami_library, offset=2e-3)
    v_high, v_low, z_high, z_low = driver.levels(linear_branches(), *ZQ)
    check = ami.buffer_check(path, v_high, v_low, z_high, z_low)
    assert check["level_error_v"] == pytest.approx(2e-3, rel=1e-3)
    assert check["z_error_pct"] < 1e-3
    assert ami.buffer_check(path, v_high, v_low, 1.1 * z_high, z_low)["z_error_pct"] == pytest.approx(100 / 11, rel=1e-3)


def test_a_missing_library_fails(tmp_path):
    branches = linear_branches()
    v_high, v_low, _, _ = driver.levels(branches, *ZQ)
    with pytest.raises(ValueError, match="make ami"):
        ibis.write(tmp_path, "tt", 25.0, VDD, branches, *ZQ, ramp_edge(v_low, v_high),
                   library=tmp_path / "none.so")


def test_a_missing_edge_fails(tmp_path, ami_library):
    with pytest.raises(ValueError, match="no pad waveforms"):
        ibis.write(tmp_path, "tt", 25.0, VDD, linear_branches(), *ZQ, None, library=ami_library)


def without(text, keyword):
    start = text.index(f"[{keyword}]")
    end = text.index("\n[", start + 1)
    return text[:start] + text[end + 1:]


@pytest.mark.parametrize("keyword, message", [("Pullup", "could not parse"), ("Rising Waveform", "Rising Waveform"),
                                              ("Falling Waveform", "Falling Waveform")])
def test_a_missing_table_fails(tmp_path, ami_library, keyword, message):
    path = written(tmp_path, ami_library)
    path.write_text(without(path.read_text(), keyword))
    with pytest.raises(ValueError, match=message):
        ami.read_buffer(path)


@pytest.mark.parametrize("old, new", [("[Pulldown]\n| voltage  I(typ)  I(min)  I(max)\n0  0",
                                       "[Pulldown]\n| voltage  I(typ)  I(min)  I(max)\n0  zero"),
                                      ("\n1p  ", "\n1q  "), ("R_fixture = 50", "R_fixture = fifty"),
                                      ("[End]", "")])
def test_a_garbled_file_fails(tmp_path, ami_library, old, new):
    path = written(tmp_path, ami_library)
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ValueError):
        ami.read_buffer(path)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no IBIS file"):
        ami.read_buffer(tmp_path / "tx16_tt.ibs")


def test_file_name_and_temperature(tmp_path):
    assert ibis.file_name("ss_105") == "tx16_ss_105.ibs"
    with pytest.raises(ValueError):
        ibis.file_name("ss 105")
    header = tmp_path / "header.spice"
    header.write_text("* ss_m40\n.temp -40\n.param vdd=0.665\n")
    assert ibis.read_temperature(header) == -40.0
    header.write_text(".param vdd=0.665\n")
    with pytest.raises(ValueError, match="temp"):
        ibis.read_temperature(header)
