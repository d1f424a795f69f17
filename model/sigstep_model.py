#!/usr/bin/env python3
"""sigstep model of errors and noise: conversions, the self-calibration, SNDR, DNL and INL.

Run by signoff as the model bench, it simulates the blocks at the corner first and
prints the model's figures. Voltages are differential and relative to the common mode.
"""
import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "rtl"))

import blocks  # noqa: E402
import caltable  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BOLTZMANN = 1.380649e-23

# stage 1: the 32, 16, 8, 4, 2 and 1 unit groups, then C0
GROUPS = 6
HALF_REFERENCE = 0.25  # VREFP - VCM and VCM - VREFN

# stage 2: steps after the first five comparisons, in q, then the half- and quarter-q steps
STAGE2_STEPS_Q = (8, 8, 4, 2, 1)
HALF_STEP = 5
QUARTER_STEP = 6
STAGE2_WEIGHTS = (16, 16, 8, 4, 2, 1)
VOTES = 5
OFFSET_K = 16
CODES = 1024
STAGE2_TOP = 47  # highest D2
QUARTER_TOP = 4 * STAGE2_TOP + 3  # highest code of a measurement cycle
QUARTERS = 2  # quarter counts in a half-LSB count
WINDOW = (134, 160)  # 67 to 80 half counts
AVERAGED_PAIRS = 8

# A majority of five decisions moves from 0 to 1 over a slope 1.875 times that of one near
# the threshold (5 C(4,2) / 16), so it acts as one decision with that much less noise.
MAJORITY_SLOPE = 1.875

# figures of merit
SINE_SAMPLES = 4096
SINE_CYCLES = 1021
SINE_LEVEL = 0.99  # of full scale
RAMP_PER_CODE = 128
SPREAD_RUNS = 1000
LIMIT_PCT = 2.5
SWEEP_RATIOS = np.round(np.arange(1.05, 1.2501, 0.002), 3)
SWEEP_OFFSETS = 8  # stage-2 offsets across one quarter q, for every rounding of D+ and D-

CALTABLE_SVH = ROOT / "rtl/sigstep_caltable.svh"
CALTABLE_STEPS = ROOT / "rtl/cdac2_steps.txt"


class ModelError(Exception):
    pass


@dataclass
class Blocks:
    """What the block simulations give, at one corner and sample."""
    stage2_weights_v: np.ndarray  # steps of 8, 8, 4, 2, 1, 0.5 and 0.25 q at code 0, at the stage-2 plates
    code_gain: np.ndarray  # stage-2 step at each calibration code over that at code 0
    injection_v: float  # C0 step of 1 LSB1 at the stage-2 plates, as the votes see it
    stage2_offset_v: float  # amplifier residual, injection and kick at the stage-2 plates
    stage1_steps_v: np.ndarray  # each group's step at the stage-1 top plates, both sides
    c0_swing_v: np.ndarray  # C0 crossing from one reference to the other, at each stage-1 top plate
    topplate_f: float  # C1 + Cp1 on each stage-1 side
    comparator1_offset_v: float  # added to the input before each decision (the trip point negated)
    comparator2_offset_v: float
    comparator1_noise_v: float  # estimates from .noise
    comparator2_noise_v: float
    frozen_noise_v: float  # amplifier noise frozen on Cos, at the stage-2 plates (estimate)
    amplify_noise_v: float  # noise the stage-2 plates take when tracking ends (estimate)
    stage1_ktc_v: float  # stage-1 reset noise at the stage-2 plates
    temperature_k: float

    @classmethod
    def from_figures(cls, figures, temperature_c, noiseless=False):
        """The parameters from the blocks' figures. Noiseless, the comparator deck may be left out."""
        if noiseless and "comparator" not in figures:
            figures = {**figures, "comparator": {"offset1_mv": [0.0], "noise1_est_mv": [0.0],
                                                 "noise2_est_mv": [0.0]}}

        def one(block, name, count=1):
            if block not in figures:
                raise ModelError(f"no figures from the {block} deck")
            values = figures[block].get(name, [])
            if len(values) != count:
                raise ModelError(f"{block} printed {len(values)} values of {name}, not {count}")
            if not all(math.isfinite(value) for value in values):
                raise ModelError(f"{block}: {name} is not finite")
            return values if count > 1 else values[0]

        weights = np.array(one("stage2", "weight_mv", 7)) * 1e-3
        steps = np.array(one("stage2", "code_step_mv", 16)) * 1e-3
        stage1 = np.array([one("chain", "step_p_mv", GROUPS), one("chain", "step_n_mv", GROUPS)]) * 1e-3
        c0 = np.array([one("chain", "c0_swing_p_mv"), one("chain", "c0_swing_n_mv")]) * 1e-3
        if np.any(weights <= 0) or np.any(steps <= 0):
            raise ModelError("a stage-2 step is not positive")
        if np.any(stage1 <= 0) or np.any(c0 <= 0):
            raise ModelError("a stage-1 step is not positive")
        return cls(
            stage2_weights_v=weights,
            code_gain=steps / steps[0],
            injection_v=one("chain", "inject_voted_mv") * 1e-3,
            stage2_offset_v=one("chain", "offset_voted_mv") * 1e-3,
            stage1_steps_v=stage1,
            c0_swing_v=c0,
            topplate_f=one("noise", "topplate_ff") * 1e-15,
            comparator1_offset_v=-one("comparator", "offset1_mv") * 1e-3,
            comparator2_offset_v=-one("cmp_inplace", "offset_mv") * 1e-3,
            comparator1_noise_v=one("comparator", "noise1_est_mv") * 1e-3,
            comparator2_noise_v=one("comparator", "noise2_est_mv") * 1e-3,
            frozen_noise_v=one("noise", "frozen_est_mv") * 1e-3,
            amplify_noise_v=one("noise", "amplify_est_mv") * 1e-3,
            stage1_ktc_v=one("noise", "stage1_ktc_mv") * 1e-3,
            temperature_k=temperature_c + 273.15,
        )


def read_caltable(path=CALTABLE_SVH, steps=CALTABLE_STEPS):
    """The controller's table, checked against rtl/caltable.py on the steps and r0 it names."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}") from None
    header = re.search(r"r0 = ([0-9.]+)", text.splitlines()[0] if text else "")
    entries = {int(delta): int(code) for delta, code in
               re.findall(r"\d+'d(\d+): caltable_code = 4'd(\d+);", text)}
    if not header or not entries:
        raise ModelError(f"{path} is not a calibration table written by rtl/caltable.py")
    measured, units = caltable.read_steps(steps)
    expected = caltable.codes(caltable.removed_units(measured, units), units, float(header.group(1)))
    if expected != entries:
        raise ModelError(f"{path} does not match rtl/caltable.py on {steps}")
    return entries


def table_code(table, delta):
    if delta in table:
        return table[delta]
    return 0 if delta < min(table) else 15


def rounded_mean(deltas, axis=-1):
    """The controller's mean of a run's quarter deltas, rounded half up."""
    deltas = np.asarray(deltas)
    count = deltas.shape[axis]
    return (np.sum(deltas, axis=axis) + count // 2) // count


class Converter:
    """One part: the blocks of one corner and sample, with the controller's table."""

    def __init__(self, parts, table):
        self.blocks = parts
        self.table = table
        self.steps = parts.stage1_steps_v

        # amplifier transfer from the stage-1 top plates to the stage-2 plates
        self.transfer = parts.injection_v / np.sum(parts.c0_swing_v)
        self.code = 0

    @property
    def full_scale_v(self):
        """Half the differential input span, from the stage-1 steps (512 q)."""
        steps = np.sum(self.steps, axis=0)
        return float(np.sum(steps) + steps[-1])

    def stage2_weights(self, code):
        return self.blocks.stage2_weights_v * self.blocks.code_gain[code]

    def ratio(self, code=None):
        """r: stage-2 counts of q for one stage-1 LSB, over 16."""
        code = self.code if code is None else code
        weights = self.stage2_weights(code)
        q = np.sum(weights[:HALF_STEP]) / sum(STAGE2_STEPS_Q)
        return self.blocks.injection_v / (16 * q)

    def amplify(self, top, noise):
        """Stage-2 plates after amplify and tracking, from the stage-1 top plates (two sides)."""
        held = self.transfer * (top[0] - top[1]) + self.blocks.stage2_offset_v
        if noise is not None:
            held = held + self.blocks.frozen_noise_v * noise.standard_normal(held.shape)
            held = held + self.blocks.amplify_noise_v * noise.standard_normal(held.shape)
        return held

    def sample_noise(self, shape, noise):
        if noise is None:
            return np.zeros(shape), np.zeros(shape)
        sigma = math.sqrt(BOLTZMANN * self.blocks.temperature_k / self.blocks.topplate_f)
        return sigma * noise.standard_normal(shape), sigma * noise.standard_normal(shape)

    def decide(self, level, offset, sigma, noise):
        if noise is not None:
            level = level + sigma * noise.standard_normal(level.shape)
        return (level + offset > 0).astype(int)

    def stage2(self, held, code, noise, measuring=False):
        """D2, or Q = 4 D2 + 2 h + majority in a measurement cycle."""
        weights = self.stage2_weights(code)
        offset, sigma = self.blocks.comparator2_offset_v, self.blocks.comparator2_noise_v
        level = held.copy()
        result = np.zeros(held.shape, dtype=int)
        for index, weight in enumerate(STAGE2_WEIGHTS):
            bit = self.decide(level, offset, sigma, noise)
            result += weight * bit
            if index < HALF_STEP or measuring:
                level = level - (2 * bit - 1) * weights[index]
        if not measuring:
            return result
        half = self.decide(level, offset, sigma, noise)
        level = level - (2 * half - 1) * weights[QUARTER_STEP]
        votes = sum(self.decide(level, offset, sigma, noise) for _vote in range(VOTES))
        return 4 * result + 2 * half + (votes > VOTES // 2)

    def convert(self, inputs, noise=None):
        """Codes for differential inputs in volts."""
        inputs = np.asarray(inputs, dtype=float)
        positive, negative = self.sample_noise(inputs.shape, noise)
        top = np.array([inputs / 2 + positive, -inputs / 2 + negative])
        stage1 = np.zeros(inputs.shape, dtype=int)
        for index in range(GROUPS):
            bit = self.decide(top[0] - top[1], self.blocks.comparator1_offset_v,
                              self.blocks.comparator1_noise_v, noise)
            stage1 += bit << (GROUPS - 1 - index)
            sign = 2 * bit - 1
            top[0] = top[0] - sign * self.steps[0, index]
            top[1] = top[1] + sign * self.steps[1, index]
        d2 = self.stage2(self.amplify(top, noise), self.code, noise)
        return np.clip(16 * stage1 + d2 - OFFSET_K, 0, CODES - 1)

    def measure(self, noise=None, runs=1):
        """Q+ and Q- at code 0: C0 crosses between the references on plates reset to vcm."""
        codes = []
        for sign in (1, -1):
            positive, negative = self.sample_noise((runs,), noise)
            top = np.array([positive + sign * self.blocks.c0_swing_v[0],
                            negative - sign * self.blocks.c0_swing_v[1]])
            codes.append(self.stage2(self.amplify(top, noise), 0, noise, measuring=True))
        return codes[0], codes[1]

    def calibrations(self, noise=None, runs=1, pairs=1):
        """The delta, code and range flag of each of several calibrations of so many pairs."""
        plus, minus = self.measure(noise, runs * pairs)
        plus, minus = plus.reshape(runs, pairs), minus.reshape(runs, pairs)
        deltas = plus - minus
        clipped = (np.minimum(plus, minus) == 0) | (np.maximum(plus, minus) == QUARTER_TOP)
        out = (deltas < WINDOW[0]) | (deltas > WINDOW[1]) | clipped
        delta = rounded_mean(np.maximum(deltas, 0))
        codes = np.array([table_code(self.table, int(value)) for value in delta])
        return delta, codes, np.any(out, axis=1)

    def calibrate(self, noise=None, pairs=1):
        delta, codes, out_of_range = self.calibrations(noise, 1, pairs)
        self.code = int(codes[0])
        return int(delta[0]), self.code, bool(out_of_range[0])

    def spread(self, noise, runs, pairs=1):
        """Residual gain error of each of so many noisy calibrations, this part's capacitors fixed."""
        _delta, codes, _out = self.calibrations(noise, runs, pairs)
        return np.array([(self.ratio(code) - 1) * 100 for code in codes])


def resized(parts, ratio):
    """The blocks with the stage-2 plate resized to give ratio r at code 0.

    N follows r, so code k takes its units off a plate of N r / r0 units, as across
    corners and draws.
    """
    gain = parts.code_gain
    units = 15 * gain[15] / (gain[15] - 1)
    removed = units * (1 - 1 / gain)
    scale = ratio / Converter(parts, {}).ratio(0)
    plate = units * scale
    moved = Blocks(**{**parts.__dict__})
    moved.code_gain = plate / (plate - removed)
    moved.stage2_weights_v = parts.stage2_weights_v / scale
    return moved


def sweep_worst(parts, table, ratios=SWEEP_RATIOS, offsets=SWEEP_OFFSETS):
    """Noiseless residual gain error over r, at every rounding that the stage-2 offset allows.

    The offset is stepped across one quarter q, which takes D+ and D- through every pair of
    roundings. Returns the worst error and its r.
    """
    worst, where = 0.0, None
    for ratio in ratios:
        moved = resized(parts, ratio)
        quarter = moved.stage2_weights_v[QUARTER_STEP]
        for step in range(offsets):
            shifted = Blocks(**{**moved.__dict__})
            shifted.stage2_offset_v = moved.stage2_offset_v + quarter * step / offsets
            converter = Converter(shifted, table)
            converter.calibrate()
            error = (converter.ratio() - 1) * 100
            if abs(error) > abs(worst):
                worst, where = error, ratio
    return worst, where


# figures of merit

def sndr_db(codes, cycles):
    """SNDR of a coherent sine: the signal bin against every other bin but DC."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or len(codes) < 64 or not np.all(np.isfinite(codes)):
        raise ModelError("sndr needs a record of finite codes")
    if not 0 < cycles < len(codes) // 2 or math.gcd(int(cycles), len(codes)) != 1:
        raise ModelError(f"{cycles} cycles in {len(codes)} samples is not coherent")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[cycles]
    rest = np.sum(power[1:len(codes) // 2]) - signal
    if rest <= 0:
        raise ModelError("no noise or distortion in the record")
    return 10 * math.log10(signal / rest)


def linearity(codes, first=1, last=CODES - 2):
    """DNL and INL in LSB from the code density of a ramp, ends excluded.

    INL is the running sum of DNL with its best straight line removed.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0 or not np.issubdtype(codes.dtype, np.integer):
        raise ModelError("linearity needs a record of integer codes")
    if codes.min() > first or codes.max() < last:
        raise ModelError(f"the ramp does not reach codes {first} to {last}")
    counts = np.bincount(codes, minlength=CODES)[first:last + 1].astype(float)
    dnl = counts / counts.mean() - 1
    inl = np.cumsum(dnl)
    index = np.arange(len(inl))
    inl = inl - np.polyval(np.polyfit(index, inl, 1), index)
    return dnl, inl


def sine(converter, noise):
    n = np.arange(SINE_SAMPLES)
    amplitude = SINE_LEVEL * converter.full_scale_v
    inputs = amplitude * np.sin(2 * np.pi * SINE_CYCLES * n / SINE_SAMPLES)
    return converter.convert(inputs, noise)


def ramp(converter, noise):
    span = 1.01 * converter.full_scale_v
    inputs = np.linspace(-span, span, int(2.02 * CODES * RAMP_PER_CODE))
    return converter.convert(inputs, noise)


# the bench

def seeds():
    text = os.environ.get("SIGNOFF_SEED", "0") or "0"
    try:
        seed = int(text)
    except ValueError:
        raise ModelError(f"SIGNOFF_SEED={text} is not a whole number") from None
    return seed


def temperature():
    text = os.environ.get("SIGNOFF_TEMP", "")
    try:
        return float(text)
    except ValueError:
        raise ModelError(f"SIGNOFF_TEMP={text!r} is not a temperature: run this through signoff") from None


def streams(seed):
    """Independent generators for each noisy record."""
    return {name: np.random.default_rng([seed, index]) for index, name in
            enumerate(("calibration", "sine", "ramp", "spread", "averaged"))}


def spread_figures(name, errors):
    return [
        (f"{name}_worst_pct", errors[np.argmax(np.abs(errors))], 3),
        (f"{name}_sigma_pct", errors.std(), 3),
        (f"{name}_beyond_pct", 100 * np.mean(np.abs(errors) > LIMIT_PCT), 2),
    ]


def bench(folder):
    parts = Blocks.from_figures(blocks.run(("stage2", "chain", "noise", "comparator", "cmp_inplace"), folder),
                                temperature())
    table = read_caltable()
    generator = streams(seeds())
    converter = Converter(parts, table)

    ratio0 = converter.ratio(0)
    sweep_error, sweep_ratio = sweep_worst(parts, table)
    two_cycle = converter.spread(generator["spread"], SPREAD_RUNS)
    averaged = converter.spread(generator["averaged"], SPREAD_RUNS, AVERAGED_PAIRS)
    delta, code, out_of_range = converter.calibrate(generator["calibration"])
    gain_error = (converter.ratio() - 1) * 100

    codes = sine(converter, generator["sine"])
    dnl, inl = linearity(ramp(converter, generator["ramp"]))
    np.savetxt(Path(folder) / "sine_codes.txt", codes, fmt="%d")
    np.savetxt(Path(folder) / "linearity.txt", np.column_stack([np.arange(1, CODES - 1), dnl, inl]),
               fmt=["%d", "%.4f", "%.4f"], header="code dnl_lsb inl_lsb")

    noise_mv = 1e3 * math.hypot(parts.frozen_noise_v, parts.amplify_noise_v)
    voted_mv = 1e3 * parts.comparator2_noise_v / MAJORITY_SLOPE
    measurement_mv = math.hypot(noise_mv, 1e3 * parts.stage1_ktc_v, voted_mv)
    print("Noise terms are estimates from .noise, because the devices are silent in transient.")
    figures = [
        ("ratio_code0", ratio0, 4),
        ("delta", delta / QUARTERS, 1),
        ("delta_quarter", delta, 0),
        ("code", code, 0),
        ("cal_range", int(out_of_range), 0),
        ("gain_error_pct", gain_error, 3),
        *spread_figures("spread", two_cycle),
        *spread_figures("averaged", averaged),
        ("sweep_worst_pct", sweep_error, 3),
        ("sweep_worst_ratio", sweep_ratio, 3),
        ("sndr_db", sndr_db(codes, SINE_CYCLES), 2),
        ("dnl_lsb", dnl.min(), 3),
        ("dnl_lsb", dnl.max(), 3),
        ("inl_lsb", inl.min(), 3),
        ("inl_lsb", inl.max(), 3),
        ("full_scale_mv", 2e3 * converter.full_scale_v, 1),
        ("stage2_noise_est_mv", noise_mv, 3),
        ("comparator2_noise_est_mv", 1e3 * parts.comparator2_noise_v, 3),
        ("measurement_noise_est_mv", measurement_mv, 3),
    ]
    for name, value, places in figures:
        print(f"{name} = {value:.{places}f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    try:
        bench(blocks.environment("SIGNOFF_DIR"))
    except (ModelError, blocks.BlockError, ValueError) as error:
        print(f"sigstep_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
