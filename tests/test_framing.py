"""The framing's elaboration rule (rtl/framing.sv): the free code ff = fp + M needs M even
(edge_gen_div's header: with M odd the two windows open on clk1.6 edges of opposite parity), so
an odd FRAME_M stops the elaboration of nepilo_ctrl, and an even one builds. Icarus, as
`make rtl` uses it."""
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="no iverilog")
@pytest.mark.parametrize("m, ok", [(10, True), (12, True), (9, False), (11, False)])
def test_odd_frame_offset_is_refused(tmp_path, m, ok):
    rtl = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    proc = subprocess.run(["iverilog", "-g2012", "-s", "nepilo_ctrl", f"-Pnepilo_ctrl.FRAME_M={m}",
                           "-o", str(tmp_path / "x.vvp")] + rtl, capture_output=True, text=True)
    assert (proc.returncode == 0) == ok, proc.stdout + proc.stderr
    if not ok:
        assert "M must be even" in proc.stdout + proc.stderr
