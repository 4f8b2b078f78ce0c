import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import eye  # noqa: E402
from measure import MeasureError  # noqa: E402


# SPAN THRESHOLD

def test_span_threshold_known_answer():
    inputs = np.linspace(0.30, 0.40, 11)
    decisions = (inputs > 0.347).astype(int)
    assert eye.span_threshold(inputs, decisions) == pytest.approx(0.345)


def test_span_threshold_follows_the_flip():
    inputs = np.linspace(0.30, 0.40, 11)
    early = eye.span_threshold(inputs, (inputs > 0.311).astype(int))
    late = eye.span_threshold(inputs, (inputs > 0.389).astype(int))
    assert early == pytest.approx(0.315)
    assert late == pytest.approx(0.385)


@pytest.mark.parametrize("decisions", [
    [0, 0, 0, 0, 0],            # never flips, the span lies above the ramp
    [1, 1, 1, 1, 1],            # flipped before the ramp
    [1, 1, 0, 0, 0],            # falls, a swapped sign
    [0, 1, 0, 1, 1],            # chatter
    [0, 0, 2, 1, 1],            # not a decision
])
def test_span_threshold_rejects_bad_decisions(decisions):
    with pytest.raises(MeasureError):
        eye.span_threshold(np.linspace(0.3, 0.4, 5), decisions)


def test_span_threshold_rejects_bad_inputs():
    with pytest.raises(MeasureError):
        eye.span_threshold([0.3, 0.4], [0, 1, 1])
    with pytest.raises(MeasureError):
        eye.span_threshold([0.4, 0.3, 0.2], [0, 1, 1])
    with pytest.raises(MeasureError):
        eye.span_threshold([0.3, np.nan, 0.5], [0, 1, 1])
    with pytest.raises(MeasureError):
        eye.span_threshold([], [])


# SPAN MARGIN

def test_span_margin_known_answer():
    assert eye.span_margin(0.420, [0.200, 0.310]) == pytest.approx(0.060)
    assert eye.span_margin(0.300, [0.280]) == pytest.approx(-0.030)


def test_span_margin_takes_the_larger_outer_level_in_either_order():
    assert eye.span_margin(0.5, [0.2, 0.3]) == pytest.approx(0.15)
    assert eye.span_margin(0.5, [0.3, 0.2]) == pytest.approx(0.15)


@pytest.mark.parametrize("span, outers", [
    (0.4, []), (0.4, [np.nan]), (np.nan, [0.2]), (-0.4, [0.2]), (0.4, [-0.2]), (0.4, [[0.2, 0.3]]),
])
def test_span_margin_rejects_bad_input(span, outers):
    with pytest.raises(MeasureError):
        eye.span_margin(span, outers)


# THRESHOLD CODES

def test_threshold_codes_at_the_level_midpoints():
    codes = eye.threshold_codes(0.300, 0.0025)
    assert codes == {"hi": (40, True), "mid": (0, False), "lo": (-40, True)}
    assert codes["hi"][0] + eye.RANGE_OFFSET == pytest.approx(2 * 0.300 / 3 / 0.0025)


@pytest.mark.parametrize("outer, step", [(0.05, 0.0025), (0.9, 0.0025), (0.3, 0.0), (np.nan, 0.0025)])
def test_threshold_codes_out_of_range_fail(outer, step):
    with pytest.raises(MeasureError):
        eye.threshold_codes(outer, step)


# DECKS

def test_eye_deck_uses_the_blocks_only(tmp_path):
    codes = eye.threshold_codes(0.2, 0.0028)
    for _, trace in eye.CHANNELS:
        text = eye.eye_deck(tmp_path / "h", tmp_path / "n", tmp_path / "d", trace, codes, 10,
                            800e-12, tmp_path / "w")
        assert f"xchannel tx_p tx_n pad_p pad_n 0 {trace.cell}" in text
        assert f".include {trace.netlist}" in text
        dacs = [line for line in text.splitlines() if line.startswith("xdac_")]
        assert len(dacs) == 6
        assert all(line.split()[11] == "cm_ref" and line.endswith("vdd 0 th_dac") for line in dacs)
        assert [line.split()[9] for line in dacs] == ["vdd", "0", "vdd"] * 2
        assert "vth " not in text and "th_cm" not in text
        assert "xctle in_p in_n cp cn ib_ctle cm_ref vdd 0 ctle" in text


def test_span_deck_sets_full_code_and_range(tmp_path):
    text = eye.span_deck(tmp_path / "h", tmp_path / "n", 800e-12, tmp_path / "w")
    dac = next(line for line in text.splitlines() if line.startswith("xdac"))
    assert dac.split()[1:10] == ["0"] + ["vdd"] * 7 + ["vdd"]
    assert "cm_ref" in dac.split()


def span_record(path, ui, vdd, kick):
    """A span run: the clock, a ramp of 1 mV a clock, and a slicer that flips at 60.5 mV and kicks its
    input down by `kick` V from the clock's midpoint for 100 ps after the flip."""
    period = 2 * ui
    clocks = eye.RAMP_LEAD_CLOCKS + eye.RAMP_CLOCKS + 2
    t = np.arange(0.0, clocks * period, 5e-12)
    phase = (t % period) / period
    clock = np.where(phase < 0.5, vdd, 0.0)
    ramp = 1e-3 * (t - eye.RAMP_LEAD_CLOCKS * period) / period
    q = np.where(ramp > 60.5e-3, vdd, 0.0)
    dip = (phase < 100e-12 / period) & (np.abs(ramp - 60.5e-3) < 1e-3)
    ramp = ramp - kick * dip
    columns = [t, clock, q, ramp / 2, -ramp / 2, np.full_like(t, 1.2), np.full_like(t, 1.2)]
    names = ["time", "v(clk)", "v(q)", "v(ramp_p)", "v(ramp_n)", "v(cp)", "v(cn)"]
    np.savetxt(path, np.column_stack(columns), header=" ".join(names), comments=" ")


def test_span_reads_the_input_before_the_slicer_kicks(tmp_path):
    path = tmp_path / "span.txt"
    span_record(path, 0.8e-9, 1.8, kick=2e-3)
    threshold, common = eye.measure_span(path, 0.8e-9, 1.8)
    assert threshold == pytest.approx(60.5e-3, abs=0.6e-3)
    assert common == pytest.approx(1.2)
