import dataclasses

import numpy as np
import pytest

from prism.blocks import BlockParameters
from prism.cdac_weights import NETS, UNITS
from prism.linearity import linearity
from prism.model import Converter
from prism.transfer import MeasurementError

UNIT_FF = 20.0
CS_FF = 100 * UNIT_FF


def ideal(**changes):
    """Architecture's nominal converter: binary DAC, Cs = 100 Cu, 0.8 V span, no injection, no offset."""
    caps = {net: UNITS[net] * UNIT_FF for net in NETS}
    pix = [0.25 * k for k in range(17)]
    blocks = BlockParameters(
        caps_ff=caps, top_ff=sum(caps.values()) + 600.0, reset_charge_fc=0.0,
        pix_v=pix, share_charge_fc=[CS_FF * (v - 0.9) for v in pix], hold_v=0.9, cs_ff=CS_FF,
        vreft_v=[1.284 + 1e-3 * k for k in range(32)], vrefm_v=[0.836 + 4e-3 * k for k in range(32)],
        vrefb_v=[0.516 - 1e-3 * k for k in range(32)], offset_mv=0.0, noise_uv=0.0, temp_c=27.0)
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


def test_transitions_refuse_noise_and_inputs_beyond_the_table():
    with pytest.raises(MeasurementError):
        Converter(ideal(), noise_seed=1).transitions()
    with pytest.raises(MeasurementError):
        Converter(ideal()).convert(np.array([4.5]))
