import pathlib
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import cosim  # noqa: E402
import loop  # noqa: E402

VDD = 1.2
T = loop.T_REF
ICARUS = shutil.which("iverilog") is not None and shutil.which("vvp") is not None

# The host alone in Icarus: a reference that starts at @FIRST@ ns, fb4 running from 25 ns.
BENCH = """
`timescale 1ns/1ps
module tb;
    logic ref_clk = 0, fb4 = 0, wide = 0, hi = 0, lo = 0;
    wire bias_en, pre, cp_en, lock;
    wire [3:0] icode;
    wire [2:0] band;
    wire [5:0] trim;
    wire [7:0] p1p2;
    realtime bias_at = -1, release_at = -1;
    ctrl_host #(.BAND(@BAND@), .TRIM(@TRIM@)) dut (.*);
    initial begin #25; forever #13.333 fb4 = ~fb4; end
    initial begin #@FIRST@; forever begin ref_clk = 1; #3.333; ref_clk = 0; #3.334; end end
    always @(posedge bias_en) if (bias_at < 0) bias_at = $realtime;
    always @(posedge cp_en) if (release_at < 0) release_at = $realtime;
    initial begin
        #(@FIRST@ - 1);
        $display("parked pre=%0b cp_en=%0b", pre, cp_en);
        #60;
        $display("bias_at=%0.3f release_at=%0.3f pre=%0b band=%0d trim=%0d icode=%0d p1p2=%0d",
                 bias_at, release_at, pre, band, trim, icode, p1p2);
        $finish;
    end
endmodule
"""


def host_run(tmp_path, band=5, trim=63, first_ref=120):
    bench = tmp_path / "tb.sv"
    bench.write_text(BENCH.replace("@BAND@", str(band)).replace("@TRIM@", str(trim)).replace("@FIRST@", str(first_ref)))
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "tb", "-o", str(image), str(bench), *map(str, cosim.sources())],
                   check=True, capture_output=True)
    text = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    values = {}
    for word in text.split():
        if "=" in word:
            name, value = word.split("=")
            values[name] = float(value)
    return text, values


# HOST

@pytest.mark.skipif(not ICARUS, reason="Icarus is needed to build the logic")
def test_logic_waits_in_preset_and_releases_at_the_first_reference_edge(tmp_path):
    text, values = host_run(tmp_path)
    assert "parked pre=1 cp_en=0" in text
    assert values["release_at"] == pytest.approx(120, abs=0.01)
    assert values["bias_at"] < 5
    assert values["pre"] == 0
    assert (values["band"], values["trim"], values["icode"], values["p1p2"]) == (5, 63, 3, 48)


@pytest.mark.skipif(not ICARUS, reason="Icarus is needed to build the logic")
def test_logic_takes_other_codes_and_a_later_reference(tmp_path):
    text, values = host_run(tmp_path, band=6, trim=2, first_ref=140)
    assert values["release_at"] == pytest.approx(140, abs=0.01)
    assert (values["band"], values["trim"], values["icode"]) == (6, 2, 4)


@pytest.mark.skipif(not ICARUS, reason="Icarus is needed to build the logic")
def test_build_writes_the_image_and_rejects_bad_codes(tmp_path):
    image = cosim.build(tmp_path, 5, 63)
    assert image.is_file() and image.name == "ctrl_host"
    assert "-Pctrl_host.TRIM=63" in (tmp_path / "ctrl_host_build.log").read_text()
    with pytest.raises(cosim.CosimError):
        cosim.build(tmp_path, 8, 0)
    with pytest.raises(cosim.CosimError):
        cosim.build(tmp_path, 5, 64)


def test_build_fails_without_icarus(tmp_path, monkeypatch):
    monkeypatch.setattr(cosim.shutil, "which", lambda name: None)
    with pytest.raises(cosim.CosimError, match="iverilog"):
        cosim.build(tmp_path, 5, 63)


# LOCK FLAG

def lock_wave(rise_s=None):
    t = np.arange(0, 400e-9, 10e-12)
    lock = np.zeros_like(t) if rise_s is None else VDD * np.clip((t - rise_s) / 100e-12, 0, 1)
    return {"time": t, "v(lock)": lock}
