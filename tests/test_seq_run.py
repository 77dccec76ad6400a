#------------------------------------------------------------------------------
# test_seq_run.py : summary parser and failure paths of the sequencer run
#------------------------------------------------------------------------------
import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("seq_run", ROOT / "benches/seq/run.py")
seq_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(seq_run)

BENCH_LOG = """\
case sequence checks=2040 failures=0
miss en_drop t=12.500 ns: dut en_bias=1
case en_drop checks=31618 failures=3
summary ldo_seq_tb checks=33658 failures=3
benches/seq/ldo_seq_tb.sv:595: $finish called at 29917500000 (1ps)
"""

RESET_LOG = """\
unknown unit=3 t=1000.25 ns en_bias=x en_amp=x ilim=xxx ready=x
summary ldo_seq_reset_tb samples=9360 unknown_outputs=17 units=4 completed=4
"""

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


# known summaries
def test_known_summaries():
    assert seq_run.figures(BENCH_LOG, RESET_LOG) == {"failures": 3, "unknown_outputs": 17}


def test_fields_in_any_order():
    line = "summary ldo_seq_tb failures=12 checks=40\n"
    assert seq_run.parse_summary(line, "ldo_seq_tb", ("checks", "failures")) == {
        "checks": 40, "failures": 12}


def test_other_tops_are_ignored():
    text = "summary other_tb checks=1 failures=99\n" + BENCH_LOG
    assert seq_run.parse_summary(text, "ldo_seq_tb", ("checks", "failures"))["failures"] == 3


# missing input
@pytest.mark.parametrize("log", ["", "case sequence checks=2040 failures=0\n"])
def test_missing_summary_fails(log):
    with pytest.raises(seq_run.SeqRunError):
        seq_run.figures(log, RESET_LOG)


def test_missing_field_fails():
    with pytest.raises(seq_run.SeqRunError):
        seq_run.figures("summary ldo_seq_tb checks=40\n", RESET_LOG)


# garbled input
@pytest.mark.parametrize("line", [
    "summary ldo_seq_tb checks=40 failures=x",
    "summary ldo_seq_tb checks=40 failures=-1",
    "summary ldo_seq_tb checks=40 failures=2.5",
    "summary ldo_seq_tb checks=40 failures = 2",
    "summary ldo_seq_tb checks=40 failures=2 failures=0",
    "summary ldo_seq_tb checks=40 failures=2 errors=0",
])
def test_garbled_summary_fails(line):
    with pytest.raises(seq_run.SeqRunError):
        seq_run.figures(line + "\n", RESET_LOG)


def test_two_summaries_fail():
    with pytest.raises(seq_run.SeqRunError):
        seq_run.figures(BENCH_LOG + BENCH_LOG, RESET_LOG)


# runs that prove nothing
def test_no_checks_fails():
    with pytest.raises(seq_run.SeqRunError):
        seq_run.figures("summary ldo_seq_tb checks=0 failures=0\n", RESET_LOG)


def test_incomplete_reset_sequence_fails():
    log = "summary ldo_seq_reset_tb samples=9360 unknown_outputs=0 units=4 completed=3\n"
    with pytest.raises(seq_run.SeqRunError):
        seq_run.figures(BENCH_LOG, log)


# tools and runs that fail
def test_missing_tool_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "out"))
    assert seq_run.main() != 0
    assert "=" not in capsys.readouterr().out


@needs_icarus
def test_compile_error_fails(tmp_path):
    (tmp_path / "rtl").mkdir()
    shutil.copytree(ROOT / "benches/seq", tmp_path / "benches/seq")
    (tmp_path / "rtl/ldo_seq.sv").write_text("module ldo_seq (input logic clk;\nendmodule\n")
    with pytest.raises(seq_run.SeqRunError, match="iverilog"):
        seq_run.run(tmp_path, tmp_path / "out")


@needs_icarus
def test_time_out_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(seq_run, "RUN_SECONDS", 0.01)
    with pytest.raises(seq_run.SeqRunError, match="ran over"):
        seq_run.run(ROOT, tmp_path)
