import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402

RATIO = 1.11


def table(f_band5=3.6e9, ratio=RATIO):
    """Band table with band 5 at f_band5 at the preset and bands a fixed ratio apart."""
    params = {}
    for band in range(8):
        f = f_band5 * ratio ** (band - 5)
        for mv, slope in zip((350, 450, 600, 750, 850), (-0.15, -0.09, 0.0, 0.09, 0.15)):
            params[f"ring_f_b{band}_v{mv}"] = f * (1 + slope)
    return params


def lock_case(**extra):
    case = dict(name="lock", kind="lock", table="tt", n=12, bands={5}, stop_us=22)
    case.update(extra)
    return case


def read_case(cases, name):
    return (cases / name).read_text()


# EXPECTED BANDS
def test_window_count_is_64_on_frequency():
    counts = logic.window_counts(table(), 12)
    assert counts[5] == pytest.approx(64.0)
    assert counts[4] == pytest.approx(64.0 / RATIO)
    assert logic.window_counts(table(f_band5=2.4e9), 8)[5] == pytest.approx(64.0)


def test_window_count_follows_offset():
    assert logic.window_counts(table(), 12, offset_pct=-10.0)[5] == pytest.approx(57.6)


def test_nearest_band_either_side():
    assert logic.acceptable_bands([50, 55, 60, 66, 75, 80, 85, 90]) == {3}
    assert logic.acceptable_bands([50, 55, 58, 62.5, 75, 80, 85, 90]) == {3}
    assert logic.acceptable_bands([50, 55, 61, 69, 75, 80, 85, 90]) == {2}


def test_nearly_equal_bands_both_accepted():
    assert logic.acceptable_bands([40, 45, 50, 60.5, 67.0, 75, 80, 85]) == {3, 4}


def test_band_step_offset_places_target():
    params = table()
    for fraction in (0.1, 0.9):
        offset, below = logic.band_step_offset(params, 12, fraction)
        assert below == 5
        counts = logic.window_counts(params, 12, offset)
        assert counts[5] == pytest.approx(64.0 / RATIO ** fraction)
        assert counts[6] == pytest.approx(64.0 * RATIO ** (1 - fraction))
    assert logic.acceptable_bands(logic.window_counts(params, 12, logic.band_step_offset(params, 12, 0.1)[0])) == {5}
    assert logic.acceptable_bands(logic.window_counts(params, 12, logic.band_step_offset(params, 12, 0.9)[0])) == {6}


def test_beyond_offsets_leave_target_out_of_reach():
    params = table()
    high = logic.window_counts(params, 12, logic.beyond_offset(params, 12, "high"))
    low = logic.window_counts(params, 12, logic.beyond_offset(params, 12, "low"))
    assert high[7] == pytest.approx(64.0 * 0.85)
    assert low[0] == pytest.approx(64.0 * 1.15)


def test_table_must_rise_with_band():
    params = table()
    params["ring_f_b3_v600"], params["ring_f_b4_v600"] = params["ring_f_b4_v600"], params["ring_f_b3_v600"]
    with pytest.raises(logic.BenchError):
        logic.preset_frequencies(params)


def test_table_missing_band():
    params = table()
    del params["ring_f_b7_v600"]
    with pytest.raises(logic.BenchError):
        logic.preset_frequencies(params)


@pytest.mark.parametrize("text", ["ring_f_b0_v600\n", "ring_f_b0_v600 fast\n", "ring_f_b0_v600 nan\n",
                                  "a 1\na 2\n"])
def test_bad_parameter_file(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(logic.BenchError):
        logic.read_params(path)


def test_parameter_file_comments(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("# run: blocks bench\nvpre 0.6\n\nring_f_b0_v600 2.2e9\n")
    assert logic.read_params(path) == {"vpre": 0.6, "ring_f_b0_v600": 2.2e9}


# LOG
def test_parse_known_log(cases):
    log = logic.parse_log(read_case(cases, "logic_lock_n12.log"))
    assert log.end == pytest.approx(13388.661)
    assert log.first("lock", 1) == pytest.approx(11155.551)
    assert log.first("state", logic.STATE_TRACK) == pytest.approx(10195.647)
    assert log.at("band", 10195.647) == 5
    assert log.at("band", 9000.0) == 4
    assert logic.final_read(log, 4) == 1
    assert logic.releases(log) == [pytest.approx(100.0)]


def test_log_without_end(cases):
    text = read_case(cases, "logic_lock_n12.log").replace("end 13388.661", "")
    with pytest.raises(logic.BenchError):
        logic.parse_log(text)


@pytest.mark.parametrize("line", ["lock 11155.551", "read 13202.013 0", "band 3.0 five", "end"])
def test_garbled_log_line(cases, line):
    with pytest.raises(logic.BenchError):
        logic.parse_log(read_case(cases, "logic_lock_n12.log") + line + "\n")


def test_empty_log():
    with pytest.raises(logic.BenchError):
        logic.parse_log("")


# JUDGE
def test_lock_case_passes(cases):
    log = logic.parse_log(read_case(cases, "logic_lock_n12.log"))
    assert logic.judge(lock_case(), log) == []


def test_lock_case_wrong_band(cases):
    log = logic.parse_log(read_case(cases, "logic_lock_n12.log"))
    failures = logic.judge(lock_case(bands={4}), log)
    assert any("band 5" in failure for failure in failures)


def test_lock_case_late_lock(cases):
    text = read_case(cases, "logic_lock_n12.log").replace("lock 11155.551 1", "lock 20155.551 1")
    failures = logic.judge(lock_case(), logic.parse_log(text))
    assert any("no lock within" in failure for failure in failures)


def test_lock_case_lost_lock(cases):
    text = read_case(cases, "logic_lock_n12.log").replace("vctrl 12000.000", "lock 11900.0 0\nvctrl 12000.000")
    failures = logic.judge(lock_case(), logic.parse_log(text))
    assert any("lock lost" in failure for failure in failures)


def test_lock_case_vctrl_outside_window(cases):
    text = read_case(cases, "logic_lock_n12.log").replace("vctrl 13000.000 0.5545", "vctrl 13000.000 0.7600")
    failures = logic.judge(lock_case(), logic.parse_log(text))
    assert any("vctrl 0.760" in failure for failure in failures)


def test_lock_case_model_lock_error(cases):
    text = read_case(cases, "logic_lock_n12.log") + "MODEL LOCK ERROR at 12000000 ps: lock claimed with 900 ps\n"
    failures = logic.judge(lock_case(), logic.parse_log(text))
    assert any(failure.startswith("MODEL LOCK ERROR") for failure in failures)


def test_held_case_fails_on_lock(cases):
    log = logic.parse_log(read_case(cases, "logic_lock_n12.log"))
    failures = logic.judge(dict(name="held", kind="held", table="tt", n=12, stop_us=13), log)
    assert any("lock claimed" in failure for failure in failures)


def test_slip_case_passes(cases):
    log = logic.parse_log(read_case(cases, "logic_slip.log"))
    assert logic.judge(dict(name="slip", kind="slip", table="tt", n=12, stop_us=18), log) == []


def test_slip_case_without_loss(cases):
    text = read_case(cases, "logic_slip.log").replace("lock 13195.347 0\n", "").replace("lock 14101.923 1\n", "")
    failures = logic.judge(dict(name="slip", kind="slip", table="tt", n=12, stop_us=18), logic.parse_log(text))
    assert any("loss of lock not detected" in failure for failure in failures)


def test_cal_fail_case_on_a_locking_log(cases):
    log = logic.parse_log(read_case(cases, "logic_lock_n12.log"))
    failures = logic.judge(dict(name="cal", kind="cal_fail", table="tt", n=12, bands={7}, stop_us=14), log)
    assert "cal_fail never set" in failures
    assert "lock claimed" in failures


def test_plusargs():
    args = logic.plusargs(dict(table="tt", n=9, stop_us=22, offset=-3.25, action="lock"), {"tt": "/x/tt.txt"})
    assert args == ["+params=/x/tt.txt", "+n=9", "+stop_us=22", "+action=lock", "+ring_offset_pct=-3.25"]


def test_drift_case_passes(cases):
    log = logic.parse_log(read_case(cases, "logic_drift_trim_up.log"))
    case = dict(name="drift", kind="drift", table="tt", n=12, direction=1, bands={5}, stop_us=42)
    assert logic.judge(case, log) == []


def test_drift_case_wrong_sign(cases):
    log = logic.parse_log(read_case(cases, "logic_drift_trim_up.log"))
    case = dict(name="drift", kind="drift", table="tt", n=12, direction=-1, bands={5}, stop_us=42)
    failures = logic.judge(case, log)
    assert any("expected single steps down" in failure for failure in failures)
    assert any("after the ramp" in failure for failure in failures)


def test_drift_case_steps_too_often(cases):
    text = read_case(cases, "logic_drift_trim_up.log")
    times = [line.split()[1] for line in text.splitlines() if line.startswith("trim ") and not line.endswith(" 32")]
    text = text.replace(f"trim {times[1]} ", f"trim {float(times[0]) + 2000.0:.3f} ")
    failures = logic.judge(dict(name="drift", kind="drift", table="tt", n=12, direction=1, bands={5}, stop_us=42),
                           logic.parse_log(text))
    assert "trim stepped more often than every 4 us" in failures


def registers_case():
    icodes = {band: logic.pump_code.read_rtl()[(12, band)] for band in range(8)}
    return dict(name="registers", kind="registers", table="tt", n=12, stop_us=18, icodes=icodes)


def test_registers_case_passes(cases):
    log = logic.parse_log(read_case(cases, "logic_registers.log"))
    assert logic.judge(registers_case(), log) == []


def test_registers_case_wrong_read(cases):
    text = read_case(cases, "logic_registers.log")
    forced_read = next(line for line in text.splitlines() if line.startswith("read ") and line.endswith(" 1 139"))
    text = text.replace(forced_read, forced_read[:-3] + "138")
    failures = logic.judge(registers_case(), logic.parse_log(text))
    assert any(failure.startswith("register 1 reads 138") for failure in failures)


def test_registers_case_override_not_followed(cases):
    text = read_case(cases, "logic_registers.log").replace("icode=11 band=6", "icode=4 band=6")
    failures = logic.judge(registers_case(), logic.parse_log(text))
    assert "output icode 4 with the register set to 11" in failures


def test_registers_case_icode_in_force_misread(cases):
    text = read_case(cases, "logic_registers.log").replace("read 12255.441 5 70", "read 12255.441 5 6")
    failures = logic.judge(registers_case(), logic.parse_log(text))
    assert any(failure.startswith("register 5 reads 6,") for failure in failures)


# PUMP CODE
def pump_code_case(cases, **extra):
    params = logic.read_params(cases / "band_table_slow.txt")
    case = dict(name="pump_code_slow", kind="pump_code", table="slow", n=12, bands={7},
                icodes={7: logic.pump_code.read_rtl()[(12, 7)]}, params=params, stop_us=22)
    case.update(extra)
    return case


def test_pump_code_case_passes(cases):
    log = logic.parse_log(read_case(cases, "logic_pump_code_slow.log"))
    assert logic.judge(pump_code_case(cases), log) == []


def test_pump_code_case_wrong_code(cases):
    log = logic.parse_log(read_case(cases, "logic_pump_code_slow.log"))
    failures = logic.judge(pump_code_case(cases, icodes={7: 8}), log)
    assert any("expected 8" in failure for failure in failures)


def test_pump_code_case_bandwidth_off_with_half_the_pump(cases):
    case = pump_code_case(cases)
    case["params"] = {key: value / 2 if key.startswith(("cp_up", "cp_dn")) and "_v" in key else value
                      for key, value in case["params"].items()}
    failures = logic.judge(case, logic.parse_log(read_case(cases, "logic_pump_code_slow.log")))
    assert any(failure.startswith("bandwidth") and "outside 2.4 to 3.6 MHz" in failure for failure in failures)


def test_pump_code_case_unknown_code_fails(cases):
    text = read_case(cases, "logic_pump_code_slow.log").replace("icode 5929.407 9", "icode 5929.407 x")
    failures = logic.judge(pump_code_case(cases), logic.parse_log(text))
    assert "band, trim or icode unknown at the end" in failures


def test_expected_icodes_from_the_tables():
    codes = logic.expected_icodes(logic.TABLES)
    assert codes == logic.pump_code.read_rtl()


def test_n_change_case_passes(cases):
    log = logic.parse_log(read_case(cases, "logic_n_change_8_to_12.log"))
    case = dict(name="change", kind="n_change", table="tt", n=8, n_second=12, bands={5}, stop_us=38)
    assert logic.judge(case, log) == []


def test_n_change_case_without_new_search(cases):
    text = "\n".join(line for line in read_case(cases, "logic_n_change_8_to_12.log").splitlines()
                     if not (line.startswith("state ") and line.endswith(" 3") and float(line.split()[1]) > 13000))
    case = dict(name="change", kind="n_change", table="tt", n=8, n_second=12, bands={5}, stop_us=38)
    assert "no new band search" in logic.judge(case, logic.parse_log(text))


def test_n_change_case_wrong_word(cases):
    case = dict(name="change", kind="n_change", table="tt", n=8, n_second=11, bands={5}, stop_us=38)
    text = read_case(cases, "logic_n_change_8_to_12.log").replace("write 13148.685 0 12", "write 13148.685 0 11")
    failures = logic.judge(case, logic.parse_log(text))
    assert any(failure.startswith("p1p2 48, expected 37") for failure in failures)
