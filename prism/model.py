"""Behavioural model of prism-vth: charge balance at TOP, frame by frame, with the references' droop."""

import dataclasses

import numpy as np

from .cdac_weights import GROUPS, NETS, UNITS
from .transfer import MeasurementError

BOLTZMANN = 1.380649e-23
UNIT_SIGMA = 0.005          # per-unit mismatch of the DAC, larger than the kit's for this unit
EXTEND_V = 0.2              # inputs beyond the channel's table
PRESET = (8, 4, 1)          # split bits held at VREFT in acquisition; bit 1 (b0) is held there too
T_CLK = 1e-6 / 24           # 24 MHz
FRAME_CYCLES = 12
SETTLE_PASSES = 3           # frames run to find a held input's periodic state

# Rails, as rows of the voltage table: VREFT, the VREFM pad, VREFB, and VSS for the terminating unit
T, M, B, S = range(4)
INDEX = {net: i for i, net in enumerate(NETS)}
PRESET_NETS = {f"b{k}{half}" for k in GROUPS for half in "ab" if half == "a" or k in PRESET} | {"b0"}
PRESET_RAIL = np.array([T if net in PRESET_NETS else S if net == "bd" else B for net in NETS])[:, None]
RELEASED = [INDEX[f"b{k}b"] for k in PRESET]
RAIL_ROWS = np.array([T, M, B])[:, None, None]


@dataclasses.dataclass
class State:
    """Where a frame leaves the converters: TOP, each plate's rail, what each rail carries, and the rails' droop."""
    top_v: np.ndarray
    rail: np.ndarray        # plate x converter
    on_rail: np.ndarray     # capacitance on VREFT, VREFM pad, VREFB, per converter
    rail_v: np.ndarray      # the level that those plates were last brought to
    droop_v: np.ndarray     # VREFT, VREFM, VREFB below their unloaded levels
    time: float             # of droop_v, in clock cycles from the frame's edge 0


class Converter:
    """One converter, or a bank of converters side by side, on one corner's block parameters.

    Charges are in fC, capacitances in fF and voltages in V. Each frame is a sequence of events, and at every event
    TOP's charge is conserved while it floats:

        C_float dV_top = sum_i C_i dV_i + q_injected

    Each rail supplies C_i (dV_i - dV_top) to every plate on it, and the reset switch supplies TOP's own charge from
    the VREFM pad. Each pad recovers from its charge as a capacitor C = tau / R behind R, both from a block run, so a
    rail's droop falls by exp(-dt / tau) between events and rises by q / C at each. The comparator decides high when
    TOP is above the VREFM pad by more than its offset plus noise."""

    def __init__(self, blocks, vrefm=16, rcal=16, mismatch_seed=None, noise_seed=None, buffer_offsets_v=(0, 0, 0)):
        self.blocks = blocks
        self.caps = dict(blocks.caps_ff)
        if mismatch_seed is not None:
            draw = np.random.default_rng(mismatch_seed)
            for net in self.caps:
                self.caps[net] *= float(np.mean(1 + UNIT_SIGMA * draw.standard_normal(UNITS[net])))
        self.plates = np.array([self.caps[net] for net in NETS])[:, None]
        self.unloaded = np.array([blocks.vreft_v[rcal] + buffer_offsets_v[0], blocks.vrefm_v[vrefm] + buffer_offsets_v[1],
                                  blocks.vrefb_v[rcal] + buffer_offsets_v[2]])[:, None]
        self.noise = None if noise_seed is None else np.random.default_rng(noise_seed)
        self.kelvin = blocks.temp_c + 273.15
        resistance = np.array(blocks.rail_r_ohm, dtype=float)
        with np.errstate(divide="ignore"):
            self.pad_ff = np.where(resistance > 0, np.array(blocks.rail_tau_ns) * 1e-9 / resistance * 1e15, np.inf)[:, None]
        self.tau_cycles = np.array(blocks.rail_tau_ns)[:, None] * 1e-9 / T_CLK

    @classmethod
    def bank(cls, converters, noise_seed=None):
        """Converters of one corner side by side, each with its own trims and mismatch, for one input sequence."""
        first = converters[0]
        if any(c.blocks is not first.blocks for c in converters):
            raise MeasurementError("a bank takes converters of one corner's block parameters")
        bank = cls.__new__(cls)
        bank.__dict__.update(first.__dict__)
        bank.caps = None
        bank.plates = np.hstack([c.plates for c in converters])
        bank.unloaded = np.hstack([c.unloaded for c in converters])
        bank.noise = None if noise_seed is None else np.random.default_rng(noise_seed)
        return bank

    # CHARGE AT THE SAMPLING INSTANT

    def share(self, vpix):
        """The channel's table, extended along its end slopes to reach codes 0 and 1023 (MIM is linear there)."""
        pix, charge = self.blocks.pix_v, self.blocks.share_charge_fc
        if np.min(vpix) < pix[0] - EXTEND_V or np.max(vpix) > pix[-1] + EXTEND_V:
            raise MeasurementError(f"an input lies beyond the channel's table, {pix[0]} .. {pix[-1]} V, by over {EXTEND_V} V")
        low = charge[0] + (vpix - pix[0]) * (charge[1] - charge[0]) / (pix[1] - pix[0])
        high = charge[-1] + (vpix - pix[-1]) * (charge[-1] - charge[-2]) / (pix[-1] - pix[-2])
        return np.where(vpix < pix[0], low, np.where(vpix > pix[-1], high, np.interp(vpix, pix, charge)))

    def _kt_charge(self, capacitance_ff, shape):
        return self.noise.standard_normal(shape) * np.sqrt(BOLTZMANN * self.kelvin * 1e15 * capacitance_ff)

    # EVENTS

    def rest(self, count):
        """count converters at rest: preset in, TOP reset, references unloaded, at the reset of edge 11.5."""
        rail = np.repeat(PRESET_RAIL, count, axis=1)
        state = State(None, rail, self._on_rails(rail), None, np.zeros((3, count)), -0.5)
        levels = self._levels(state)
        state.rail_v = levels[:3].copy()
        state.top_v = levels[M].copy()
        return state

    def _on_rails(self, rail):
        return np.vstack([(self.plates * (rail == index)).sum(0) for index in (T, M, B)])

    def _advance(self, state, time):
        state.droop_v = state.droop_v * np.exp(-(time - state.time) / self.tau_cycles)
        state.time = time

    def _levels(self, state):
        rails = self.unloaded - state.droop_v
        return np.vstack([rails, np.zeros((1, rails.shape[1]))])

    def _settle(self, state, c_float, jumps=None, held=False):
        """Plates to their rails' present levels, with jumps at this instant: arrays (capacitance, rail left, rail
        taken), a row a plate. TOP floats on c_float, or is held at the VREFM pad by its reset. Every rail's droop
        takes its charge."""
        rails = self.unloaded - state.droop_v
        drift = rails - state.rail_v
        staying, charge = state.on_rail, None
        if jumps is not None:
            capacitance, source, target = jumps
            columns = np.arange(rails.shape[1])
            ground = np.zeros((1, rails.shape[1]))
            step = capacitance * (np.vstack([rails, ground])[target, columns]
                                  - np.vstack([state.rail_v, ground])[source, columns])
            into = target[None] == RAIL_ROWS
            staying = staying - (capacitance * (source[None] == RAIL_ROWS)).sum(1)
            state.on_rail = staying + (capacitance * into).sum(1)
            charge = (step * into).sum(1)
        moved = staying * drift if charge is None else staying * drift + charge
        total = moved.sum(0)
        top_step = rails[M] - state.top_v if held else total / c_float
        charge = moved - state.on_rail * top_step
        if held:
            charge[M] += c_float * top_step - total
        state.droop_v = state.droop_v + charge / self.pad_ff
        state.rail_v = rails
        state.top_v = state.top_v + top_step

    def _inject(self, state, charge, c_float):
        """Charge put onto TOP from outside the array; the plates' rails follow TOP's step."""
        top_step = charge / c_float
        state.droop_v = state.droop_v - state.on_rail * top_step / self.pad_ff
        state.top_v = state.top_v + top_step

    def _decide(self, state, time):
        self._advance(state, time)
        threshold = self.blocks.offset_mv * 1e-3
        if self.noise is not None:
            threshold = threshold + self.noise.standard_normal(state.top_v.shape) * self.blocks.noise_uv * 1e-6
        return state.top_v - (self.unloaded[M] - state.droop_v[M]) > threshold

    def frame(self, state, vpix):
        """One conversion of each converter, from its reset at 11.5 of the frame before to the reset after; returns
        the codes."""
        b = self.blocks
        c_top, c_shared = b.top_ff, b.top_ff + b.cs_ff

        # Reset opens at 0.5 with its injection
        self._advance(state, 0.5)
        self._settle(state, c_top, held=True)
        reset = b.reset_charge_fc + (0 if self.noise is None else self._kt_charge(b.top_ff, state.top_v.shape))
        self._inject(state, reset, c_top)

        # Preset released at edge 1, then the share
        self._advance(state, 1.0)
        count = state.top_v.size
        moving = RELEASED + [INDEX["b0"]]
        target = np.array([B] * len(RELEASED) + [M])[:, None] + np.zeros((1, count), dtype=int)
        released = (self.plates[moving] + np.zeros((1, count)), np.full(target.shape, T), target)
        state.rail[moving] = target
        self._settle(state, c_top, released)
        share = self.share(vpix) + (0 if self.noise is None else self._kt_charge(b.cs_ff, vpix.shape))
        self._inject(state, share + b.cs_ff * (b.hold_v - state.top_v), c_shared)

        # Decisions at edges 2 .. 11; a high one moves half A to VREFB, a low one half B to VREFT
        code = np.zeros(vpix.shape, dtype=int)
        for step, k in enumerate(GROUPS):
            high = self._decide(state, 2.0 + step)
            self._advance(state, 2.5 + step)
            half_a, half_b = INDEX[f"b{k}a"], INDEX[f"b{k}b"]
            capacitance = np.where(high, self.plates[half_a], self.plates[half_b])
            source, target = np.where(high, T, B), np.where(high, B, T)
            state.rail[half_a] = np.where(high, B, state.rail[half_a])
            state.rail[half_b] = np.where(high, state.rail[half_b], T)
            self._settle(state, c_shared, (capacitance[None], source[None], target[None]))
            code = 2 * code + high

        # Bit 1 leaves VREFM for VREFB or VREFT, then the last decision
        high = self._decide(state, 10.0)
        self._advance(state, 10.5)
        target = np.where(high, B, T)
        state.rail[INDEX["b0"]] = target
        capacitance = self.plates[INDEX["b0"]] + np.zeros(count)
        self._settle(state, c_shared, (capacitance[None], np.full((1, count), M), target[None]))
        code = 2 * code + high
        code = 2 * code + self._decide(state, 11.0)

        # Edge 11.5: preset back in and TOP reset, CH open; the next frame's clock starts
        self._advance(state, 11.5)
        source = state.rail.copy()
        target = PRESET_RAIL + np.zeros(source.shape, dtype=int)
        state.rail[:] = PRESET_RAIL
        self._settle(state, c_top, (np.where(source != target, self.plates, 0), source, target), held=True)
        state.time -= FRAME_CYCLES
        return code

    # CONVERSIONS

    def convert(self, vpix):
        """A sequence of conversions, one a frame in the order given, from rest. A bank gives frames x converters."""
        vpix = np.asarray(vpix, dtype=float)
        count = self.plates.shape[1]
        state = self.rest(count)
        codes = [self.frame(state, np.full(count, level)) for level in vpix]
        return np.array(codes)[:, 0] if count == 1 else np.array(codes)

    def held(self, vpix, start=None, passes=SETTLE_PASSES):
        """Each input held frame after frame until the references repeat from one frame to the next; returns the
        code of that periodic state and the rails' droop at its reset. The inputs are independent converters, and
        start is a first guess of that droop."""
        vpix = np.asarray(vpix, dtype=float)
        decay = np.exp(-FRAME_CYCLES / self.tau_cycles)
        start = np.zeros((3, vpix.size)) if start is None else start
        for _ in range(passes if np.isfinite(self.pad_ff).any() else 1):
            state = self.rest(vpix.size)
            state.droop_v = start
            code = self.frame(state, vpix)
            # droop after one frame is start * decay + this frame's own part, so the periodic start is
            start = (state.droop_v - start * decay) / (1 - decay)
        return code, start

    # STATIC TRANSFER

    def transitions(self, low=-0.2, high=4.2, steps=26):
        """Input voltage at which each code 1 .. 1023 begins, by bisection on held inputs (noise off; the SAR is
        monotonic). Each step starts from the droop that the step before found, one frame a step."""
        if self.noise is not None:
            raise MeasurementError("transitions are taken with the noise off")
        codes = np.arange(1, 1024)
        below = np.full(codes.shape, low)
        above = np.full(codes.shape, high)
        if (self.held(below)[0] >= 1).any() or (self.held(above)[0] < 1023).any():
            raise MeasurementError(f"the codes do not span 1 .. 1023 between {low} and {high} V")
        droop = None
        for step in range(steps):
            middle = (below + above) / 2
            code, droop = self.held(middle, droop, SETTLE_PASSES if step == 0 else 1)
            reached = code >= codes
            above = np.where(reached, middle, above)
            below = np.where(reached, below, middle)
        return above.tolist()
