import math

import pytest

from prism import circuit
from prism.circuit import SimulationError
from prism.convert import FAR, NEAR, channel_match, hold_droop_mv, hold_times, row_levels
from prism.transfer import TEST_INPUTS_V, MeasurementError


def test_each_test_input_sits_on_a_near_and_a_far_channel():
    levels = row_levels()
    assert len(levels) == 16
    for volt, near, far in zip(TEST_INPUTS_V, NEAR, FAR):
        assert levels[near] == levels[far] == volt
        assert near < 8 <= far
    assert levels[15] == TEST_INPUTS_V[0]


def test_channel_match_is_the_largest_pair_difference_in_either_order():
    codes = [100 + 10 * k for k in range(16)]
    for near, far in zip(NEAR, FAR):
        codes[far] = codes[near]
    assert channel_match(codes) == 0
    high = list(codes)
    high[FAR[3]] += 2
    low = list(codes)
    low[NEAR[3]] += 2
    assert channel_match(high) == channel_match(low) == 2
    high[FAR[6]] -= 3
    assert channel_match(high) == 3


@pytest.mark.parametrize("codes", [[], [1] * 15, [1] * 17])
def test_channel_match_refuses_a_row_of_the_wrong_length(codes):
    with pytest.raises(MeasurementError):
        channel_match(codes)


def test_hold_droop_is_stretched_to_the_whole_hold_and_has_no_sign():
    start, end = hold_times()
    assert end - start == pytest.approx(14 * circuit.FRAME)
    span_us = (end - start) * 1e6
    assert hold_droop_mv([0.100, 0.1007]) == pytest.approx(0.7 * 7.5 / span_us)
    assert hold_droop_mv([0.1007, 0.100]) == pytest.approx(0.7 * 7.5 / span_us)


@pytest.mark.parametrize("values", [[], [0.1], [0.1, math.nan], [0.1, 0.2, 0.3], None])
def test_hold_droop_refuses_missing_or_garbled_reads(values):
    with pytest.raises((MeasurementError, TypeError)):
        hold_droop_mv(values)


def write_codes(path, words, vdd=1.8):
    """A codes.txt with one row a frame, each a word of 10 code bits and 4 CH_ID bits, at the read times."""
    lines = []
    for when, word in zip(circuit.read_times(len(words)), words):
        cells = []
        for k in range(len(circuit.READ_BACK)):
            cells += [f"{when:.6e}", f"{vdd if word >> k & 1 else 0.0:.3f}"]
        lines.append(" ".join(cells))
    path.write_text("\n".join(lines) + "\n")


def test_codes_and_channels_are_read_back(tmp_path):
    path = tmp_path / "codes.txt"
    write_codes(path, [37 | 3 << 10, 1000 | 4 << 10])
    assert circuit.read_codes(path, 2, 1.8, [3, 4]) == [37, 1000]
    with pytest.raises(SimulationError, match="channel 4, not 5"):
        circuit.read_codes(path, 2, 1.8, [3, 5])


def test_an_undecided_bit_or_a_short_run_fails(tmp_path):
    path = tmp_path / "codes.txt"
    write_codes(path, [37], vdd=0.9)
    with pytest.raises(SimulationError):
        circuit.read_codes(path, 1, 1.8)
    write_codes(path, [37])
    with pytest.raises(SimulationError):
        circuit.read_codes(path, 2, 1.8)


def test_probe_is_interpolated_and_refuses_times_outside_the_run(tmp_path):
    path = tmp_path / "probes.txt"
    path.write_text("0 1.0\n1e-6 2.0\n2e-6 4.0\n")
    assert circuit.probe_at(path, [0.5e-6, 1.5e-6]) == pytest.approx([1.5, 3.0])
    with pytest.raises(SimulationError):
        circuit.probe_at(path, [3e-6])
    path.write_text("")
    with pytest.raises(SimulationError):
        circuit.probe_at(path, [0.5e-6])


def test_pads_are_the_last_row(tmp_path):
    path = tmp_path / "pads.txt"
    path.write_text("0 1.3 0 0.9 0 0.5\n1e-6 1.2999 1e-6 0.8999 1e-6 0.5001\n")
    assert circuit.read_pads(path) == pytest.approx([1.2999, 0.8999, 0.5001])
    path.write_text("0 1.3 0 0.9\n")
    with pytest.raises(SimulationError):
        circuit.read_pads(path)


def test_logic_delays_follow_the_process_and_an_unknown_one_fails():
    slow, fast = circuit.logic_delays("ss"), circuit.logic_delays("ff")
    assert ".model tco_up d_buffer(rise_delay=2.335n fall_delay=2.335n input_load=1f)" in slow
    assert ".model tco_up d_buffer(rise_delay=0.060n fall_delay=0.060n input_load=1f)" in fast
    assert circuit.logic_delays("sf") == slow
    assert ".model tco_dn d_buffer(rise_delay=0.350n fall_delay=0.350n input_load=1f)" in circuit.logic_delays("tt")
    assert ".model tco_valid d_buffer(rise_delay=0.001n fall_delay=0.001n input_load=1f)" in fast
    delayed = [line.split()[1] for line in slow if line.startswith("ADLY_")]
    assert sorted(delayed) == sorted(f"d_{name}" for name in circuit.LOGIC_TO_ANALOG + circuit.READ_BACK)
    with pytest.raises(SimulationError):
        circuit.logic_delays("nokit")


def test_a_second_probe_is_read_from_its_own_columns(tmp_path):
    path = tmp_path / "probes.txt"
    path.write_text("0 1.0 0 5.0\n1e-6 2.0 1e-6 7.0\n")
    assert circuit.probe_at(path, [0.5e-6], probe=1) == pytest.approx([6.0])
    with pytest.raises(SimulationError):
        circuit.probe_at(path, [0.5e-6], probe=2)


def test_a_stepped_row_pixel_moves_after_the_sample():
    held = circuit.row_source(15, 0.05)
    assert held.split()[-1] == "0.050000"
    stepped = circuit.row_source(15, 0.05, 4.05)
    points = [float(w) for w in stepped.split("pwl(")[1].rstrip(")").split()]
    times, levels = points[0::2], points[1::2]
    sample = circuit.FIRST_EDGE + circuit.FRAME + circuit.T_CLK
    assert levels[:3] == [0.05, 0.05, 4.05]
    assert sample < times[1] < sample + circuit.T_CLK + 1e-12


def test_the_sign_off_flow_reports_every_figure_from_its_passes(monkeypatch, capsys):
    """on_model_trims with passes and a model that act as a converter with a fixed offset and gain."""
    from prism import convert
    from prism.calibration import Trims

    def transfer(volt, trims):
        return int(12 + volt / 4.0e-3 - 3.0 + (trims.vrefm - 16) * -1.0 + 0.002 * (volt - 0.9) / 4.0e-3 * (trims.rcal - 16 - 1))

    class Passes:
        pads = [1.2999, 0.8999, 0.5001]

        def convert(self, levels, trims, name=None):
            return [transfer(v, trims) for v in levels]

        def row(self, trims, pads):
            assert pads == self.pads
            return [transfer(v, trims) for v in convert.row_levels()], 0.4321

    class Model:
        def __init__(self, blocks, vrefm, rcal):
            self.trims = Trims(vrefm, rcal)

        def convert(self, levels):
            return [transfer(v, self.trims) for v in levels]

    monkeypatch.setattr(convert, "Converter", Model)
    convert.on_model_trims(Passes(), lambda: object(), side_by_side=False)
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.split("\n") if " = " in line and not line.startswith("code ="))
    for name in ("raw_error_lsb", "vrefm_trim", "rcal_trim", "code_span", "transfer_error_lsb", "channel_match_codes",
                 "hold_droop_mv", "model_error_lsb"):
        assert name in figures, name
    assert float(figures["hold_droop_mv"]) == pytest.approx(0.4321)
    assert int(figures["channel_match_codes"]) == 0
    assert float(figures["model_error_lsb"]) == 0.0
    assert out.count("code = ") == 16
