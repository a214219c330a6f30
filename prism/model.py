"""Behavioural model of one prism-vth conversion: charge balance at TOP and a noisy comparator."""

import numpy as np

from .cdac_weights import GROUPS, UNITS
from .transfer import MeasurementError

BOLTZMANN = 1.380649e-23
UNIT_SIGMA = 0.005          # per-unit mismatch of the DAC, larger than the kit's for this unit
EXTEND_V = 0.2             # inputs beyond the channel's table
PRESET = (8, 4, 1)          # split bits held at VREFT in acquisition; bit 1 (b0) is held there too


class Converter:
    """One converter: its corner's block parameters, one draw of unit mismatch, and trims.

    Charges are in fC, capacitances in fF and voltages in V. TOP's deviation from VREFM at each decision is

        dQ / (C_top + C_cs),  dQ = q_share(Vpix) - C_cs (VREFM - V_hold) + q_reset + sum_i C_i (V_i - V_i,preset)

    where V_i is bottom plate i's rail at that decision and V_i,preset its rail while the reset was closed. The
    comparator decides high when that deviation exceeds its offset plus noise."""

    def __init__(self, blocks, vrefm=16, rcal=16, mismatch_seed=None, noise_seed=None, buffer_offsets_v=(0, 0, 0)):
        self.blocks = blocks
        self.vreft = blocks.vreft_v[rcal] + buffer_offsets_v[0]
        self.vrefm = blocks.vrefm_v[vrefm] + buffer_offsets_v[1]
        self.vrefb = blocks.vrefb_v[rcal] + buffer_offsets_v[2]
        self.caps = dict(blocks.caps_ff)
        if mismatch_seed is not None:
            draw = np.random.default_rng(mismatch_seed)
            for net in self.caps:
                units = UNITS[net]
                self.caps[net] *= float(np.mean(1 + UNIT_SIGMA * draw.standard_normal(units)))
        self.noise = None if noise_seed is None else np.random.default_rng(noise_seed)
        self.c_total = blocks.top_ff + blocks.cs_ff
        self.kelvin = blocks.temp_c + 273.15

    # CHARGE AT THE SAMPLING INSTANT

    def share(self, vpix):
        """The channel's table, extended along its end slopes to reach codes 0 and 1023 (MIM is linear there)."""
        pix, charge = self.blocks.pix_v, self.blocks.share_charge_fc
        if np.min(vpix) < pix[0] - EXTEND_V or np.max(vpix) > pix[-1] + EXTEND_V:
            raise MeasurementError(f"an input lies beyond the channel's table, {pix[0]} .. {pix[-1]} V, by over {EXTEND_V} V")
        low = charge[0] + (vpix - pix[0]) * (charge[1] - charge[0]) / (pix[1] - pix[0])
        high = charge[-1] + (vpix - pix[-1]) * (charge[-1] - charge[-2]) / (pix[-1] - pix[-2])
        return np.where(vpix < pix[0], low, np.where(vpix > pix[-1], high, np.interp(vpix, pix, charge)))

    def sampled_charge(self, vpix):
        """TOP's charge against VREFM once the preset is released and the share has settled, all bits at M."""
        b = self.blocks
        share = self.share(vpix)
        release = sum(self.caps[f"b{k}b"] for k in PRESET) * (self.vrefb - self.vreft)
        release += self.caps["b0"] * (self.vrefm - self.vreft)
        charge = share - b.cs_ff * (self.vrefm - b.hold_v) + b.reset_charge_fc + release
        if self.noise is not None:
            # kT/C of the sample on the CS node and of TOP's reset
            kt = BOLTZMANN * self.kelvin * 1e15   # kT/C in fC^2 per fF
            charge = charge + self.noise.standard_normal(charge.shape) * np.sqrt(kt * b.cs_ff)
            charge = charge + self.noise.standard_normal(charge.shape) * np.sqrt(kt * b.top_ff)
        return charge

    # DECISIONS

    def decide(self, charge):
        threshold = self.blocks.offset_mv * 1e-3
        if self.noise is not None:
            threshold = threshold + self.noise.standard_normal(charge.shape) * self.blocks.noise_uv * 1e-6
        return charge / self.c_total > threshold

    def convert(self, vpix):
        """Codes for an array of pixel voltages."""
        vpix = np.asarray(vpix, dtype=float)
        charge = self.sampled_charge(vpix)
        span = self.vreft - self.vrefb
        code = np.zeros(vpix.shape, dtype=int)

        # Split bits: high moves half A from VREFT to VREFB, low moves half B from VREFB to VREFT
        for k in GROUPS:
            high = self.decide(charge)
            charge = charge + np.where(high, -self.caps[f"b{k}a"], self.caps[f"b{k}b"]) * span
            code = 2 * code + high

        # Bit 1 leaves VREFM for VREFB or VREFT, then the last decision
        high = self.decide(charge)
        charge = charge + np.where(high, (self.vrefb - self.vrefm), (self.vreft - self.vrefm)) * self.caps["b0"]
        code = 2 * code + high
        return 2 * code + self.decide(charge)

    # STATIC TRANSFER

    def transitions(self, low=-0.2, high=4.2, steps=48):
        """Input voltage at which each code 1 .. 1023 begins, by bisection (noise off; the SAR is monotonic)."""
        if self.noise is not None:
            raise MeasurementError("transitions are taken with the noise off")
        codes = np.arange(1, 1024)
        below = np.full(codes.shape, low)
        above = np.full(codes.shape, high)
        if (self.convert(below) >= 1).any() or (self.convert(above) < 1023).any():
            raise MeasurementError(f"the codes do not span 1 .. 1023 between {low} and {high} V")
        for _ in range(steps):
            middle = (below + above) / 2
            reached = self.convert(middle) >= codes
            above = np.where(reached, middle, above)
            below = np.where(reached, below, middle)
        return above.tolist()
