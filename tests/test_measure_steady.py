import pytest

from measure import steady
from test_measure_common import LOG_CORRUPTIONS, assert_fails, figures_of, run_module, write_log

IIDEAL = 1e-6


def write_currents(folder, isrc1, isrc2, isnk1, isnk2, iideal=IIDEAL, before=None):
    currents = {"isrc1": isrc1, "isrc2": isrc2, "isnk1": isnk1, "isnk2": isnk2}
    earlier = {f"{name}_before": value for name, value in currents.items()}
    earlier.update(before or {})
    write_log(folder, {"iideal": iideal, **currents, **earlier})


@pytest.mark.parametrize("currents, worst", [
    ((1.020e-6, 0.990e-6, 1.005e-6, 0.970e-6), -3.0),
    ((0.970e-6, 0.990e-6, 1.005e-6, 1.020e-6), -3.0),
    ((1.025e-6, 0.990e-6, 1.005e-6, 0.985e-6), 2.5),
    ((0.990e-6, 0.990e-6, 1.005e-6, 1.028e-6), 2.8),
])
def test_iout_error(tmp_path, capsys, currents, worst):
    write_currents(tmp_path, *currents)
    assert figures_of(steady, tmp_path, capsys)["iout_error_pct"] == pytest.approx(worst, abs=1e-6)


def test_iout_error_scales_with_iideal(tmp_path, capsys):
    write_currents(tmp_path, 1e-6, 1e-6, 1e-6, 1e-6, iideal=0.5e-6)
    assert figures_of(steady, tmp_path, capsys)["iout_error_pct"] == pytest.approx(100.0, abs=1e-6)


@pytest.mark.parametrize("currents, source, sink", [
    ((1.020e-6, 0.990e-6, 1.005e-6, 0.970e-6), 3.0 / 1.005, 3.5 / 0.9875),
    ((0.990e-6, 1.020e-6, 0.970e-6, 1.005e-6), -3.0 / 1.005, -3.5 / 0.9875),
])
def test_mismatch(tmp_path, capsys, currents, source, sink):
    write_currents(tmp_path, *currents)
    figures = figures_of(steady, tmp_path, capsys)
    assert figures["mismatch_source_pct"] == pytest.approx(source, rel=1e-6)
    assert figures["mismatch_sink_pct"] == pytest.approx(sink, rel=1e-6)


# the slow wake-up at ss, 125 C: still 1.8% low and rising 0.3% from one window to the next
@pytest.mark.parametrize("name", ["isrc1", "isrc2", "isnk1", "isnk2"])
def test_still_settling(tmp_path, capsys, name):
    write_currents(tmp_path, 0.985e-6, 0.985e-6, 0.985e-6, 0.985e-6, before={f"{name}_before": 0.982e-6})
    assert_fails(steady, tmp_path, capsys, f"{name} still moves")


def test_settled_within_tolerance(tmp_path, capsys):
    write_currents(tmp_path, 1.0e-6, 1.0e-6, 1.0e-6, 1.0e-6, before={"isnk2_before": 1.0004e-6})
    assert figures_of(steady, tmp_path, capsys)["iout_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_iideal_must_be_positive(tmp_path, capsys):
    write_currents(tmp_path, 1e-6, 1e-6, 1e-6, 1e-6, iideal=0.0)
    assert_fails(steady, tmp_path, capsys, "iideal")


def test_dead_pair(tmp_path, capsys):
    write_currents(tmp_path, 1e-6, -1e-6, 1e-6, 1e-6)
    assert_fails(steady, tmp_path, capsys, "isrc1 and isrc2")


@pytest.mark.parametrize("corrupt", LOG_CORRUPTIONS)
def test_bad_input(tmp_path, capsys, corrupt):
    write_currents(tmp_path, 1.02e-6, 0.99e-6, 1.005e-6, 0.97e-6)
    corrupt(tmp_path)
    assert_fails(steady, tmp_path, capsys)


def test_cli(tmp_path):
    write_currents(tmp_path, 1.02e-6, 0.99e-6, 1.005e-6, 0.97e-6)
    result = run_module("steady", environment={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "iout_error_pct = -3", "mismatch_source_pct = 2.98507463", "mismatch_sink_pct = 3.5443038"]
