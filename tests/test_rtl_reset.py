"""Tests of the control logic's reset test."""

import shutil

import pytest

from benches import rtl_reset

# resets that a copy of the RTL leaves out: the pump code holds, busy is set on the first clock
ICP_RESET = "            icp        <= 6'd32;\n"
BUSY_RESET = "            busy     <= 1'b0;\n"
BIAS_RUN_RESET = "            bias_run <= 1'b0;\n"


def copy_rtl(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(rtl_reset.RTL, rtl, ignore=shutil.ignore_patterns("*.sh"))
    return rtl


def test_clean_rtl_has_no_unknown_output(tmp_path):
    assert rtl_reset.unknown_outputs(tmp_path / "run") == 0


def test_unreset_output_is_counted(tmp_path):
    rtl = copy_rtl(tmp_path)
    trim = rtl / "crebs_trim.sv"
    text = trim.read_text()
    assert text.count(ICP_RESET) == 1
    trim.write_text(text.replace(ICP_RESET, ""))
    assert rtl_reset.unknown_outputs(tmp_path / "run", rtl=rtl) == 6


def test_output_set_on_the_first_clock_is_counted(tmp_path):
    rtl = copy_rtl(tmp_path)
    sequencer = rtl / "crebs_sequencer.sv"
    text = sequencer.read_text()
    assert text.count(BUSY_RESET) == 1
    sequencer.write_text(text.replace(BUSY_RESET, ""))
    assert rtl_reset.unknown_outputs(tmp_path / "run", rtl=rtl) == 1


def test_bias_run_high_in_reset_stops_the_run(tmp_path):
    print("-- a copy whose bias_run resets high stops the reset test")
    rtl = copy_rtl(tmp_path)
    sequencer = rtl / "crebs_sequencer.sv"
    text = sequencer.read_text()
    assert text.count(BIAS_RUN_RESET) == 1
    sequencer.write_text(text.replace(BIAS_RUN_RESET, BIAS_RUN_RESET.replace("1'b0", "1'b1")))
    with pytest.raises(rtl_reset.ResetTestError, match="bias_run high in reset"):
        rtl_reset.unknown_outputs(tmp_path / "run", rtl=rtl)


def test_missing_file_raises(tmp_path):
    rtl = copy_rtl(tmp_path)
    (rtl / "crebs_lock.sv").unlink()
    with pytest.raises(rtl_reset.ResetTestError, match="crebs_lock.sv"):
        rtl_reset.unknown_outputs(tmp_path / "run", rtl=rtl)


def test_file_missing_from_the_list_fails_to_compile(tmp_path):
    rtl = copy_rtl(tmp_path)
    listing = rtl / rtl_reset.FILE_LIST
    listing.write_text(listing.read_text().replace("crebs_lock.sv\n", ""))
    with pytest.raises(rtl_reset.ResetTestError, match="iverilog failed"):
        rtl_reset.unknown_outputs(tmp_path / "run", rtl=rtl)


def test_missing_testbench_raises(tmp_path):
    with pytest.raises(rtl_reset.ResetTestError, match="no testbench"):
        rtl_reset.unknown_outputs(tmp_path / "run", testbench=tmp_path / "nothing.sv")


def test_run_without_result_line_raises(tmp_path):
    testbench = tmp_path / "tb_reset.sv"
    text = rtl_reset.TESTBENCH.read_text()
    assert text.count("RESULT unknown_outputs") == 1
    testbench.write_text(text.replace("RESULT unknown_outputs", "unknown outputs"))
    with pytest.raises(rtl_reset.ResetTestError, match="one result line"):
        rtl_reset.unknown_outputs(tmp_path / "run", testbench=testbench)


def test_crashing_run_raises(tmp_path):
    testbench = tmp_path / "tb_reset.sv"
    text = rtl_reset.TESTBENCH.read_text()
    testbench.write_text(text.replace("        $finish;\n", "        $fatal(1, \"stopped\");\n"))
    with pytest.raises(rtl_reset.ResetTestError, match="vvp failed"):
        rtl_reset.unknown_outputs(tmp_path / "run", testbench=testbench)


def test_result_line_is_read_once():
    assert rtl_reset.parse_result("x\nRESULT unknown_outputs 7\n") == 7
    with pytest.raises(rtl_reset.ResetTestError):
        rtl_reset.parse_result("RESULT unknown_outputs 1\nRESULT unknown_outputs 0\n")
    with pytest.raises(rtl_reset.ResetTestError):
        rtl_reset.parse_result("RESULT unknown_outputs\n")
