import dataclasses
import math

import numpy as np
import pytest

from prism.blocks import BlockParameters
from prism.cdac_weights import NETS, UNITS
from prism.linearity import linearity
from prism.model import T_CLK, Converter
from prism.transfer import MeasurementError

UNIT_FF = 20.0
LSB = 4.0e-3
CS_FF = 100 * UNIT_FF


def ideal(**changes):
    """Architecture's nominal converter: binary DAC, Cs = 100 Cu, 0.8 V span, no injection, no offset."""
    caps = {net: UNITS[net] * UNIT_FF for net in NETS}
    pix = [0.25 * k for k in range(17)]
    blocks = BlockParameters(
        caps_ff=caps, top_ff=sum(caps.values()) + 600.0, reset_charge_fc=0.0,
        pix_v=pix, share_charge_fc=[CS_FF * (v - 0.9) for v in pix], hold_v=0.9, cs_ff=CS_FF,
        vreft_v=[1.284 + 1e-3 * k for k in range(32)], vrefm_v=[0.836 + 4e-3 * k for k in range(32)],
        vrefb_v=[0.516 - 1e-3 * k for k in range(32)], offset_mv=0.0, noise_uv=0.0, temp_c=27.0,
        rail_r_ohm=[0.0, 0.0, 0.0], rail_tau_ns=[1800.0, 1800.0, 1800.0])
    return dataclasses.replace(blocks, **changes)


def edges(blocks, **kwargs):
    return np.array(Converter(blocks, **kwargs).transitions())


def test_ideal_transfer_has_4_mv_codes_with_2_v_on_the_511_512_edge():
    found = edges(ideal())
    assert found[511] == pytest.approx(2.000, abs=1e-6)      # code 512 begins at 2.000 V
    assert found[11] == pytest.approx(0.000, abs=1e-6)       # code 12 begins at 0 V
    assert np.diff(found) == pytest.approx(4.000e-3, abs=1e-7)


def test_ideal_codes_at_known_inputs():
    model = Converter(ideal())
    codes = model.convert(np.array([0.002, 1.002, 2.002, 3.998, -0.1, 4.15]))
    assert codes.tolist() == [12, 262, 512, 1011, 0, 1023]


def test_vrefm_step_moves_codes_down_by_one_lsb():
    # bit 1 swings from VREFM, so its edges move 1 % of an LSB less than the rest
    shift = edges(ideal(), vrefm=17) - edges(ideal(), vrefm=16)
    assert shift[::2] == pytest.approx(4.0e-3, abs=1e-6)
    assert shift[1::2] == pytest.approx(3.96e-3, abs=1e-6)


def test_rcal_step_widens_the_span_by_a_quarter_percent():
    low, high = edges(ideal(), rcal=16), edges(ideal(), rcal=17)
    ratio = (high[-1] - high[0]) / (low[-1] - low[0])
    assert ratio == pytest.approx(0.802 / 0.800, rel=1e-6)


def test_comparator_offset_moves_the_input_by_ctotal_over_cs():
    blocks = ideal(offset_mv=1.0)
    shift = edges(blocks) - edges(ideal())
    assert shift == pytest.approx(1e-3 * (blocks.top_ff + blocks.cs_ff) / CS_FF, rel=1e-4)


def test_reset_charge_sign():
    # charge left on TOP looks like a higher input, so every edge moves down by q / Cs
    shift = edges(ideal(reset_charge_fc=8.0)) - edges(ideal())
    assert shift == pytest.approx(-8.0 / CS_FF, rel=1e-4)


def test_buffer_offset_on_vrefb_changes_gain_not_dnl():
    found = linearity(Converter(ideal(), buffer_offsets_v=(0, 0, 5e-3)).transitions())
    assert found.missing == 0 and found.dnl_lsb < 0.01


def test_msb_half_short_by_one_unit_gives_a_wide_code_at_mid_scale():
    caps = dict(ideal().caps_ff)
    caps["b8b"] -= UNIT_FF
    caps["b8a"] -= UNIT_FF
    found = linearity(Converter(ideal(caps_ff=caps)).transitions())
    assert found.dnl_lsb == pytest.approx(1.0, abs=0.05)


def test_mismatch_draw_is_fixed_by_its_seed_and_differs_between_seeds():
    one, again, other = (Converter(ideal(), mismatch_seed=s).caps for s in (3, 3, 4))
    assert one == again and one != other
    spread = [Converter(ideal(), mismatch_seed=s).caps["b0"] / UNIT_FF - 1 for s in range(400)]
    assert np.std(spread) == pytest.approx(0.005, rel=0.15)


def test_noise_seed_repeats_and_noise_off_is_exact():
    blocks = ideal(noise_uv=200.0)
    inputs = np.linspace(0.1, 3.9, 200)
    first = Converter(blocks, noise_seed=7).convert(inputs)
    assert (first == Converter(blocks, noise_seed=7).convert(inputs)).all()
    assert (Converter(blocks).convert(inputs) == Converter(ideal()).convert(inputs)).all()


# REFERENCE DROOP

DROOPING = {"rail_r_ohm": [21.0, 20.0, 22.0], "rail_tau_ns": [1800.0, 1700.0, 1900.0], "reset_charge_fc": 5.0,
            "offset_mv": 0.2}


def plate_by_plate(blocks, vpix):
    """One frame from rest with every plate's charge C_i (V_i - V_top) kept apart, a scalar reference for the
    model's rail bookkeeping. Returns the code and the droop of VREFT, VREFM and VREFB at the reset after it."""
    caps, b = blocks.caps_ff, blocks
    tau = [x * 1e-9 / T_CLK for x in b.rail_tau_ns]
    pad = [x * 1e-9 / r * 1e15 for x, r in zip(b.rail_tau_ns, b.rail_r_ohm)]
    unloaded = [b.vreft_v[16], b.vrefm_v[16], b.vrefb_v[16]]
    droop, now = [0.0, 0.0, 0.0], -0.5
    preset = {net: 0 if net[-1] == "a" or net in ("b8b", "b4b", "b1b", "b0") else 2 for net in NETS}
    preset["bd"] = 3
    rail = dict(preset)

    def level(index):
        return 0.0 if index == 3 else unloaded[index] - droop[index]

    def advance(time):
        nonlocal now
        droop[:] = [d * math.exp(-(time - now) / t) for d, t in zip(droop, tau)]
        now = time

    plate = {net: level(rail[net]) for net in NETS}
    top = level(1)

    def settle(c_float, held=False):
        nonlocal top
        new = {net: level(rail[net]) for net in NETS}
        step = {net: new[net] - plate[net] for net in NETS}
        top_step = level(1) - top if held else sum(caps[n] * step[n] for n in NETS) / c_float
        charge = [0.0, 0.0, 0.0]
        for net in NETS:
            if rail[net] < 3:
                charge[rail[net]] += caps[net] * (step[net] - top_step)
        if held:
            charge[1] += c_float * top_step - sum(caps[n] * step[n] for n in NETS)
        droop[:] = [d + q / c for d, q, c in zip(droop, charge, pad)]
        plate.update(new)
        top += top_step

    def inject(charge, c_float):
        nonlocal top
        for index in range(3):
            droop[index] -= sum(caps[n] for n in NETS if rail[n] == index) * charge / c_float / pad[index]
        top += charge / c_float

    def decide(time):
        advance(time)
        return top - level(1) > b.offset_mv * 1e-3

    advance(0.5)
    settle(b.top_ff, held=True)
    inject(b.reset_charge_fc, b.top_ff)
    advance(1.0)
    rail.update({"b8b": 2, "b4b": 2, "b1b": 2, "b0": 1})
    settle(b.top_ff)
    share = float(Converter(blocks).share(np.array([vpix]))[0])
    inject(share + b.cs_ff * (b.hold_v - top), b.top_ff + b.cs_ff)
    code = 0
    for step, k in enumerate(range(8, 0, -1)):
        high = decide(2.0 + step)
        advance(2.5 + step)
        rail[f"b{k}a" if high else f"b{k}b"] = 2 if high else 0
        settle(b.top_ff + b.cs_ff)
        code = 2 * code + high
    high = decide(10.0)
    advance(10.5)
    rail["b0"] = 2 if high else 0
    settle(b.top_ff + b.cs_ff)
    code = 4 * code + 2 * high + decide(11.0)
    advance(11.5)
    rail.update(preset)
    settle(b.top_ff, held=True)
    return code, droop


@pytest.mark.parametrize("vpix", [0.2, 1.234, 2.0, 3.8])
def test_the_rail_bookkeeping_agrees_with_a_plate_by_plate_reference(vpix):
    blocks = ideal(**DROOPING)
    model = Converter(blocks)
    state = model.rest(1)
    code = model.frame(state, np.array([vpix]))
    expected_code, expected_droop = plate_by_plate(blocks, vpix)
    assert int(code[0]) == expected_code
    assert state.droop_v[:, 0] == pytest.approx(expected_droop, rel=1e-9, abs=1e-15)


def test_every_pad_recovers_with_its_time_constant():
    # a held input draws the same charge every frame, so the droop at each reset is p (1 - a^n) / (1 - a)
    model = Converter(ideal(**DROOPING))
    state = model.rest(1)
    model.frame(state, np.array([2.6]))
    first = state.droop_v[:, 0].copy()
    decay = np.exp(-12 * T_CLK / (np.array(DROOPING["rail_tau_ns"]) * 1e-9))
    for frames in range(2, 9):
        model.frame(state, np.array([2.6]))
        assert state.droop_v[:, 0] == pytest.approx(first * (1 - decay ** frames) / (1 - decay), rel=1e-3)
    assert first[0] > 0 and first[2] < 0    # VREFT gives charge and VREFB takes it back


def test_a_held_input_gives_the_code_and_droop_of_a_long_run():
    model = Converter(ideal(**DROOPING))
    inputs = np.array([0.2, 1.9, 3.8])
    code, droop = model.held(inputs)
    state = model.rest(3)
    for _ in range(60):
        last = model.frame(state, inputs)
    assert (code == last).all()
    assert droop == pytest.approx(state.droop_v, rel=2e-3)  # three passes leave well under a microvolt


def test_the_droop_lowers_the_span_as_the_pads_sag():
    plain, drooping = edges(ideal()), edges(ideal(rail_r_ohm=[21.0, 0.0, 21.0]))
    assert drooping[961] < plain[961] and drooping[61] > plain[61]
    assert (plain[961] - drooping[961]) / LSB == pytest.approx(0.45, abs=0.15)


def test_a_bank_converts_as_its_converters_do_one_by_one():
    blocks = ideal(**DROOPING)
    members = [Converter(blocks, 15, 17, mismatch_seed=1), Converter(blocks, 16, 16, mismatch_seed=2)]
    inputs = np.linspace(0.1, 3.9, 12)
    together = Converter.bank(members).convert(inputs)
    assert together.shape == (12, 2)
    for column, member in enumerate(members):
        assert (together[:, column] == member.convert(inputs)).all()


def test_transitions_refuse_noise_and_inputs_beyond_the_table():
    with pytest.raises(MeasurementError):
        Converter(ideal(), noise_seed=1).transitions()
    with pytest.raises(MeasurementError):
        Converter(ideal()).convert(np.array([4.5]))
