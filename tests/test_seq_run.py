#------------------------------------------------------------------------------
# test_seq_run.py : summary parser and failure paths of the sequencer run
#------------------------------------------------------------------------------
import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "seq"
SPEC = importlib.util.spec_from_file_location("seq_run", ROOT / "benches/seq/run.py")
seq_run = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(seq_run)

BENCH_LOG = (CASES / "bench.log").read_text()
RESET_LOG = (CASES / "reset.log").read_text()
WRAPPER_LOG = (CASES / "wrapper.log").read_text()
GARBLED_SUMMARIES = (CASES / "garbled_summaries.txt").read_text().splitlines()


def case(name):
    return (CASES / name).read_text()


def needs_icarus():
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is missing"


# known summaries
def test_known_summaries():
    assert seq_run.figures(BENCH_LOG, RESET_LOG, WRAPPER_LOG) == {
        "failures": 3, "unknown_outputs": 17, "wrapper_failures": 128}


def test_fields_in_any_order():
    log = case("bench_fields_reordered.log")
    assert seq_run.parse_summary(log, "ldo_seq_tb", ("checks", "failures")) == {
        "checks": 40, "failures": 12}


def test_other_tops_are_ignored():
    text = case("other_top.log") + BENCH_LOG
    assert seq_run.parse_summary(text, "ldo_seq_tb", ("checks", "failures"))["failures"] == 3


# missing input
@pytest.mark.parametrize("name", ["bench_empty.log", "bench_no_summary.log"])
def test_missing_summary_fails(name):
    with pytest.raises(seq_run.SeqRunError):
        seq_run.figures(case(name), RESET_LOG, WRAPPER_LOG)


def test_missing_field_fails():
    with pytest.raises(seq_run.SeqRunError):
        seq_run.figures(case("bench_missing_field.log"), RESET_LOG, WRAPPER_LOG)


def test_missing_wrapper_summary_fails():
    with pytest.raises(seq_run.SeqRunError):
        seq_run.figures(BENCH_LOG, RESET_LOG, case("bench_empty.log"))


# garbled input
def test_garbled_cases_are_there():
    assert len(GARBLED_SUMMARIES) == 6


@pytest.mark.parametrize("line", GARBLED_SUMMARIES)
def test_garbled_summary_fails(line):
    with pytest.raises(seq_run.SeqRunError):
        seq_run.figures(line + "\n", RESET_LOG, WRAPPER_LOG)


def test_two_summaries_fail():
    with pytest.raises(seq_run.SeqRunError):
        seq_run.figures(BENCH_LOG + BENCH_LOG, RESET_LOG, WRAPPER_LOG)


# runs that prove nothing
def test_no_checks_fails():
    with pytest.raises(seq_run.SeqRunError):
        seq_run.figures(case("bench_no_checks.log"), RESET_LOG, WRAPPER_LOG)


def test_incomplete_reset_sequence_fails():
    with pytest.raises(seq_run.SeqRunError):
        seq_run.figures(BENCH_LOG, case("reset_incomplete.log"), WRAPPER_LOG)


def test_wrapper_run_with_a_quiet_bit_fails():
    with pytest.raises(seq_run.SeqRunError):
        seq_run.figures(BENCH_LOG, RESET_LOG, case("wrapper_quiet_bit.log"))


# node order of the wrapper deck
def test_bits_follow_the_deck_order():
    inputs, outputs = seq_run.cosim_bits(case("cosim_shuffled.inc"))

    assert inputs == {"pgood": 3, "clk": 2, "por_n": 1, "en": 0}
    assert outputs == {"ready": 5, "ilim2": 4, "en_bias": 3, "ilim0": 2, "en_amp": 1, "ilim1": 0}


def test_bits_of_the_product_deck():
    inputs, outputs = seq_run.cosim_bits((ROOT / seq_run.WRAPPER_DECK).read_text())

    assert inputs == {"clk": 3, "en": 2, "por_n": 1, "pgood": 0}
    assert outputs == {"en_bias": 5, "en_amp": 4, "ilim0": 3, "ilim1": 2, "ilim2": 1, "ready": 0}


@pytest.mark.parametrize("name", [
    "cosim_two_cosims.inc", "cosim_no_resistor.inc", "cosim_missing_ready.inc",
    "cosim_unknown_pin.inc", "cosim_no_ends.inc", "cosim_bridge_lengths.inc",
])
def test_garbled_deck_fails(name):
    with pytest.raises(seq_run.SeqRunError):
        seq_run.cosim_bits(case(name))


# tools and runs that fail
def test_missing_tool_prints_no_figure(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "out"))
    assert seq_run.main() != 0
    assert "=" not in capsys.readouterr().out


def test_compile_error_fails(tmp_path):
    needs_icarus()
    (tmp_path / "rtl").mkdir()
    (tmp_path / "spice").mkdir()
    shutil.copytree(ROOT / "benches/seq", tmp_path / "benches/seq")
    shutil.copy(ROOT / seq_run.WRAPPER_DECK, tmp_path / "spice")
    shutil.copy(CASES / "broken_ldo_seq.sv", tmp_path / "rtl/ldo_seq.sv")
    with pytest.raises(seq_run.SeqRunError, match="iverilog"):
        seq_run.run(tmp_path, tmp_path / "out")


def test_time_out_fails(tmp_path, monkeypatch):
    needs_icarus()
    monkeypatch.setattr(seq_run, "RUN_SECONDS", 0.01)
    with pytest.raises(seq_run.SeqRunError, match="ran over"):
        seq_run.run(ROOT, tmp_path)


# The deck's ILIM bridge nodes in reverse must show as wrapper failures
def test_wrapper_test_catches_a_reversed_deck(tmp_path):
    needs_icarus()
    for folder in ("rtl", "benches/seq", "spice"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    deck = tmp_path / seq_run.WRAPPER_DECK
    text = deck.read_text()
    order = "[bias_d amp_d ilim0_d ilim1_d ilim2_d ready_d] seq_logic"
    assert order in text
    deck.write_text(text.replace(order, "[bias_d amp_d ilim2_d ilim1_d ilim0_d ready_d] seq_logic"))

    result = seq_run.run(tmp_path, tmp_path / "out")
    assert result["failures"] == 0
    assert result["wrapper_failures"] > 0
