import math
import shutil

import numpy as np
import pytest

from measure import model
from measure.common import MeasureError
from test_measure_common import write_log, write_wave

CASES = model.ROOT / "tests" / "cases" / "model"
UNIT = 2.48e-13


# capacitors of sc_core

def test_extracted_core():
    nets = model.net_capacitors(model.read_cells(CASES / "extracted.spice"))
    assert nets["extracted"]
    assert nets["switched_units"] == 8
    assert nets["switched_wiring"] == pytest.approx(14e-15, rel=1e-9)
    assert nets["hold_units"] == 160
    assert nets["hold_wiring"] == pytest.approx(300e-15, rel=1e-9)
    assert (nets["comp_units"], nets["zero_units"]) == (60, 3)


def test_schematic_core_counts_m():
    nets = model.net_capacitors(model.read_cells(CASES / "schematic.spice"))
    assert not nets["extracted"]
    assert (nets["switched_units"], nets["hold_units"], nets["comp_units"], nets["zero_units"]) == (8, 160, 60, 3)
    assert nets["switched_wiring"] == 0


def edited(tmp_path, old, new, source="extracted.spice"):
    text = (CASES / source).read_text()
    assert old in text
    path = tmp_path / "cells.spice"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, match", [
    ("X0 xarray_vx VSS cap_cmim l=12.8u w=12.8u", "X0 VSS VSS cap_cmim l=12.8u w=12.8u", "top plate of 7 units"),
    ("X0 xarray_vx VSS cap_cmim l=12.8u w=12.8u", "X0 xarray_vx VSS cap_cmim l=12.8u w=6.4u", "not the 12.8 um unit"),
    ("Cw0 VSS xarray_vx 12e-15", "Cw0 VSS xarray_vx twelve", "not a number"),
    ("Cw0 VSS xarray_vx 12e-15", "Cw0 VSS xarray_vx", "two nets and a value"),
    (".subckt sc_core", ".subckt sc_other", "no subcircuit sc_core"),
    (".ends sc_core", "", "no .ends"),
])
def test_garbled_netlist_fails(tmp_path, old, new, match):
    with pytest.raises(MeasureError, match=match):
        model.net_capacitors(model.read_cells(edited(tmp_path, old, new)))


def test_extracted_core_without_wiring_fails(tmp_path):
    path = edited(tmp_path, "Cw0 VSS xarray_vx 12e-15\nCw1 phi1 xarray_vx 0.5f\nCw2 vsc xarray_vx 1.5e-15\n", "")
    with pytest.raises(MeasureError, match="no wiring capacitance"):
        model.net_capacitors(model.read_cells(path))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        model.read_cells(tmp_path / "cells.spice")


# parameters from the block deck

NETS = {"extracted": True, "switched_units": 8, "switched_wiring": 14e-15, "hold_units": 160, "hold_wiring": 0.3e-12,
        "comp_units": 60, "comp_wiring": 0.0, "zero_units": 3, "zero_wiring": 0.0}
CROSSING = 20e3
GAIN = 10000.0


def block_log(**changes):
    values = {"fclk": 1e6, "vref": 0.5, "c_reference": 8 * UNIT, "iref_dc": 0.992e-6, "iideal": 0.992e-6,
              "vsc_dc": 0.5012, "vref_dc": 0.5002, "imirror_dc": 1.0e-6,
              "isrc1_dc": 1.01e-6, "isrc2_dc": 0.98e-6, "isnk1_dc": 1.0e-6, "isnk2_dc": 0.97e-6, "gm_ota": 0.9e-6,
              "isrc1_preset": 0.909e-6, "isrc2_preset": 0.882e-6, "isnk1_preset": 0.9e-6, "isnk2_preset": 0.873e-6}
    return {**values, **changes}


def write_block(folder, gain=GAIN, crossing=CROSSING, **changes):
    """A loop gain of wc/s above a pole at the OTA's DC gain, and that flat gain from vsc to vota."""
    frequency = np.logspace(-3, 7, 201)
    s = 2j * np.pi * frequency
    pole = 2 * np.pi * crossing / gain
    loop = 2 * np.pi * crossing / (s + pole)
    ota = gain / (1 + s / pole)
    write_wave(folder, {"frequency": frequency, "tre": loop.real, "tim": loop.imag, "gre": ota.real, "gim": ota.imag,
                        "mre": np.ones_like(frequency), "mim": np.zeros_like(frequency)}, "loop.txt")
    write_log(folder, block_log(**changes))


def test_parameters_known_answer(tmp_path):
    write_block(tmp_path)
    values, ideal = model.parameters(tmp_path, NETS)
    assert ideal == pytest.approx(0.992e-6)
    assert values["C_ARRAY"] == pytest.approx(8 * UNIT, rel=1e-6)
    assert values["C_PARASITIC"] == pytest.approx(14e-15)
    assert values["C_HOLD"] == pytest.approx(160 * UNIT + 0.3e-12, rel=1e-6)
    assert values["C_COMP"] == pytest.approx(60 * UNIT, rel=1e-6)
    assert values["C_ZERO"] == pytest.approx(3 * UNIT, rel=1e-6)
    assert values["OTA_OFFSET"] == pytest.approx(1.0e-3, rel=1e-6)
    assert values["OTA_GM"] == pytest.approx(0.9e-6)
    assert values["OTA_GAIN"] == pytest.approx(GAIN, rel=1e-3)
    assert values["CROSSOVER"] == pytest.approx(math.sqrt(CROSSING ** 2 - (CROSSING / GAIN) ** 2), rel=1e-3)
    assert values["LOOP_RESISTANCE"] == pytest.approx(1 / (1e6 * 8 * UNIT), rel=1e-6)
    assert [values[f"RATIO_{name}"] for name in ("SRC1", "SRC2", "SNK1", "SNK2")] == pytest.approx([1.01, 0.98, 1.0, 0.97])
    assert values["PRESET_CURRENT"] == pytest.approx(0.9e-6)
    assert values["BIAS_OK_CURRENT"] == pytest.approx(0.5 * 1e6 * (8 * UNIT + 14e-15) * 0.501, rel=1e-6)


@pytest.mark.parametrize("changes, match", [
    ({"fclk": 2e6}, "not the model's stimulus"),
    ({"iref_dc": 0.9e-6}, "does not stand for"),
    ({"imirror_dc": -1e-6}, "not positive"),
    ({"gm_ota": -0.9e-6}, "not positive"),
])
def test_bad_block_values_fail(tmp_path, changes, match):
    write_block(tmp_path, **changes)
    with pytest.raises(MeasureError, match=match):
        model.parameters(tmp_path, NETS)


def test_ota_gain_still_falling_fails(tmp_path):
    write_block(tmp_path, gain=1e9)
    with pytest.raises(MeasureError, match="still falls"):
        model.parameters(tmp_path, NETS)


def test_missing_loop_record_fails(tmp_path):
    write_block(tmp_path)
    (tmp_path / "loop.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        model.parameters(tmp_path, NETS)


def test_missing_block_value_fails(tmp_path):
    write_block(tmp_path)
    text = (tmp_path / "run.log").read_text()
    (tmp_path / "run.log").write_text("\n".join(line for line in text.splitlines() if not line.startswith("gm_ota")))
    with pytest.raises(MeasureError, match="gm_ota"):
        model.parameters(tmp_path, NETS)


def test_parameter_file(tmp_path):
    model.write_parameters({"C_ARRAY": 1.98e-12, "OTA_GAIN": 12500.0}, tmp_path / "model_parameters.svh")
    lines = (tmp_path / "model_parameters.svh").read_text().splitlines()
    assert lines[1:] == ["    .C_ARRAY(1.98e-12),", "    .OTA_GAIN(12500)"]


# figures

IDEAL = 1.0e-6
CURRENTS = {"isrc1": 1.004e-6, "isrc2": 1.006e-6, "isnk1": 1.005e-6, "isnk2": 1.007e-6}


def test_figures_known_answer():
    transistors = {"isrc1": 1.0e-6, "isrc2": 1.0e-6, "isnk1": 1.01e-6, "isnk2": 1.0e-6}
    figures = model.figures(CURRENTS, transistors, IDEAL)
    assert figures["agreement_pct"] == pytest.approx(0.7, abs=1e-9)
    assert figures["iout_error_pct"] == pytest.approx(0.7, abs=1e-9)
    assert figures["transistor_error_pct"] == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("low, high", [("isrc1", "isnk2"), ("isnk2", "isrc1")])
def test_worst_output_either_order(low, high):
    predicted = {name: IDEAL for name in CURRENTS}
    predicted[low], predicted[high] = 0.98e-6, 1.01e-6
    figures = model.figures(predicted, {name: IDEAL for name in CURRENTS}, IDEAL)
    assert figures["agreement_pct"] == pytest.approx(-2.0)
    assert figures["iout_error_pct"] == pytest.approx(-2.0)


def test_model_below_transistors_is_negative():
    figures = model.figures({name: 0.5e-6 for name in CURRENTS}, {name: 1e-6 for name in CURRENTS}, IDEAL)
    assert figures["agreement_pct"] == pytest.approx(-50.0)


def outputs_log(folder, final, before):
    write_log(folder, {**{name: final for name in CURRENTS}, **{f"{name}_before": before for name in CURRENTS}})


def test_settled_outputs(tmp_path):
    outputs_log(tmp_path, 1.0e-6, 1.0004e-6)
    assert model.outputs(tmp_path, "model") == pytest.approx({name: 1.0e-6 for name in CURRENTS})


def test_unsettled_outputs_fail(tmp_path):
    outputs_log(tmp_path, 1.0e-6, 0.999e-6)
    with pytest.raises(MeasureError, match="still moves"):
        model.outputs(tmp_path, "model")


def test_stimulus_checked(tmp_path):
    write_log(tmp_path, {"vdd_pin": 3.3, "vref_pin": 0.5, "clk_high": 0.6, "vdd12_pin": 1.2})
    model.check_stimulus(tmp_path, 3.3, 1.2)
    write_log(tmp_path, {"vdd_pin": 3.3, "vref_pin": 0.25, "clk_high": 0.6, "vdd12_pin": 1.2})
    with pytest.raises(MeasureError, match="VREF"):
        model.check_stimulus(tmp_path, 3.3, 1.2)
    write_log(tmp_path, {"vdd_pin": 3.3, "vref_pin": 0.5, "clk_high": 0.3, "vdd12_pin": 1.2})
    with pytest.raises(MeasureError, match="duty"):
        model.check_stimulus(tmp_path, 3.3, 1.2)


def test_macro_top_reads_in_the_sequencer(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = model.macro_top(model.TOP_LEVEL.read_text())
    for name in ("jointbias_analog", "jointbias", "wake_sequencer_cosim"):
        assert f"\n.subckt {name} " in text
    assert "$ROOT" not in text and "$PDK_ROOT" not in text
    assert f'simulation="{model.ROOT}/build/cosim/wake_sequencer.so"' in text
    assert ".include /kit/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice" in text


def test_macro_top_without_the_sequencer():
    text = model.TOP_LEVEL.read_text().replace(".include $ROOT/netlist/wake_sequencer.spice", "")
    with pytest.raises(MeasureError, match="does not include wake_sequencer.spice"):
        model.macro_top(text)


def test_without_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_ngspice_error_fails(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: deck\ndoAnalyses: TRAN:  Timestep too small; time = 8.13e-06\n")
    with pytest.raises(MeasureError, match="Timestep too small"):
        model.check_log(tmp_path, 0)
    (tmp_path / "run.log").write_text("Circuit: deck\n")
    with pytest.raises(MeasureError, match="exited with 1"):
        model.check_log(tmp_path, 1)


def test_model_runs_with_written_parameters(tmp_path):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    write_block(tmp_path)
    values, _ = model.parameters(tmp_path, NETS)
    model.write_parameters(values, tmp_path / "model_parameters.svh")
    model.run_model(tmp_path, 3.3, 1.2)
    model.check_model_clock(tmp_path)
    predicted = model.outputs(tmp_path, "model")
    switched = 8 * UNIT + 14e-15
    assert predicted["isrc1"] == pytest.approx(1.01 * 1e6 * switched * 0.501, rel=5e-4)
    assert predicted["isnk2"] == pytest.approx(0.97 * 1e6 * switched * 0.501, rel=5e-4)


def test_thresholds_known_answer(tmp_path):
    write_log(tmp_path, {"vdd12_rise": 0.907, "vdd12_fall": 0.610, "vdd_rise": 2.438, "vdd_fall": 2.347})
    assert model.thresholds(tmp_path) == pytest.approx(
        {"VDD12_RISE": 0.907, "VDD12_FALL": 0.610, "VDD_RISE": 2.438, "VDD_FALL": 2.347})


@pytest.mark.parametrize("values, match", [
    ({"vdd12_rise": 0.610, "vdd12_fall": 0.907, "vdd_rise": 2.438, "vdd_fall": 2.347}, "VDD12 detector"),
    ({"vdd12_rise": 0.907, "vdd12_fall": 0.610, "vdd_rise": 2.347, "vdd_fall": 2.438}, "VDD detector"),
    ({"vdd12_rise": 0.907, "vdd12_fall": 0.610, "vdd_rise": 2.438}, "vdd_fall"),
])
def test_thresholds_swapped_or_missing_fail(tmp_path, values, match):
    write_log(tmp_path, values)
    with pytest.raises(MeasureError, match=match):
        model.thresholds(tmp_path)
