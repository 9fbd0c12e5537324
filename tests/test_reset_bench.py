import pathlib
import shutil
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import reset  # noqa: E402

GOOD = "samples 915\noutputs 34\nend of reset test\n"


def test_parse_clean_run():
    assert reset.parse(GOOD) == ([], 915)


def test_parse_unknown_outputs():
    text = "unknown rdata[7] at 6.7 ns\nunknown lock at 2.5 ns\n" + GOOD
    unknown, samples = reset.parse(text)
    assert unknown == [("rdata[7]", 6.7), ("lock", 2.5)]
    assert samples == 915


@pytest.mark.parametrize("text", [
    "",
    "samples 915\noutputs 34\n",
    "outputs 34\nend of reset test\n",
    "samples 0\noutputs 34\nend of reset test\n",
    "samples 915\noutputs 33\nend of reset test\n",
    "unknown lock at 1.0 ns\nunknown lock at 2.0 ns\n" + GOOD,
])
def test_parse_rejects_incomplete_output(text):
    with pytest.raises(reset.BenchError):
        reset.parse(text)


def test_clean_rtl_has_no_unknown_output(tmp_path):
    unknown, samples = reset.run(tmp_path)
    assert unknown == []
    assert samples > 500


def test_unreset_read_register_is_caught(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(reset.RTL, rtl)
    source = (rtl / "regs.sv").read_text()
    broken = source.replace("""    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            rdata <= '0;
        else
            case (addr)""", """    always_ff @(posedge clk)
            case (addr)""")
    assert broken != source
    (rtl / "regs.sv").write_text(broken)
    unknown, _ = reset.run(tmp_path, rtl)
    assert sorted(name for name, _ in unknown) == sorted(f"rdata[{bit}]" for bit in range(8))
    assert all(time < 100.0 for _, time in unknown)


def test_missing_rtl(tmp_path):
    with pytest.raises(reset.BenchError):
        reset.run(tmp_path, tmp_path / "none")
