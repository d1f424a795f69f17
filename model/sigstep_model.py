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

# stage 1, in units of one 4 x 4 um MIM capacitor
GROUPS = (32, 16, 8, 4, 2, 1)
INJECTION_UNITS = 1
FEEDBACK_UNITS = 16
UNIT_AREA_UM2 = 16.0
MIM_SIGMA_PCT_UM = 0.47  # the kit's MIM mismatch, sigma in % times sqrt(area in um2)
HALF_REFERENCE = 0.25  # VREFP - VCM and VCM - VREFN

# stage 2: steps after the first five comparisons, in q, then the half-q step
STAGE2_STEPS_Q = (8, 8, 4, 2, 1)
HALF_STEP = 5
STAGE2_WEIGHTS = (16, 16, 8, 4, 2, 1)
VOTES = 5
OFFSET_K = 16
CODES = 1024
STAGE2_TOP = 47  # highest D2
WINDOW = (67, 80)

# figures of merit
SINE_SAMPLES = 4096
SINE_CYCLES = 1021
SINE_LEVEL = 0.99  # of full scale
RAMP_PER_CODE = 128
SPREAD_RUNS = 200

CALTABLE_SVH = ROOT / "rtl/sigstep_caltable.svh"
CALTABLE_STEPS = ROOT / "rtl/cdac2_steps.txt"


class ModelError(Exception):
    pass


@dataclass
class Blocks:
    """What the block simulations give, at one corner and sample."""
    stage2_weights_v: np.ndarray  # steps of 8, 8, 4, 2, 1 and 0.5 q at code 0, at the stage-2 plates
    code_gain: np.ndarray  # stage-2 step at each calibration code over that at code 0
    injection_v: float  # C0 step of 1 LSB1 at the stage-2 plates, amplify window included
    stage2_offset_v: float  # amplifier residual and injection at the stage-2 plates
    topplate_f: float  # C1 + Cp1 on each stage-1 side
    unit_f: float  # one stage-1 unit
    comparator1_offset_v: float  # added to the input before each decision (the trip point negated)
    comparator2_offset_v: float
    comparator1_noise_v: float  # estimates from .noise
    comparator2_noise_v: float
    frozen_noise_v: float  # amplifier noise frozen on Cos, at the stage-2 plates (estimate)
    amplify_noise_v: float  # noise the stage-2 plates take when tracking ends (estimate)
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

        weights = np.array(one("stage2", "weight_mv", 6)) * 1e-3
        steps = np.array(one("stage2", "code_step_mv", 16)) * 1e-3
        if np.any(weights <= 0) or np.any(steps <= 0):
            raise ModelError("a stage-2 step is not positive")
        return cls(
            stage2_weights_v=weights,
            code_gain=steps / steps[0],
            injection_v=one("chain", "inject_mv") * 1e-3,
            stage2_offset_v=one("chain", "offset_mv") * 1e-3,
            topplate_f=one("noise", "topplate_ff") * 1e-15,
            unit_f=one("noise", "unit_ff") * 1e-15,
            comparator1_offset_v=-one("comparator", "offset1_mv") * 1e-3,
            comparator2_offset_v=-one("cmp_inplace", "offset_mv") * 1e-3,
            comparator1_noise_v=one("comparator", "noise1_est_mv") * 1e-3,
            comparator2_noise_v=one("comparator", "noise2_est_mv") * 1e-3,
            frozen_noise_v=one("noise", "frozen_est_mv") * 1e-3,
            amplify_noise_v=one("noise", "amplify_est_mv") * 1e-3,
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
               re.findall(r"7'd(\d+): caltable_code = 4'd(\d+);", text)}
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


class Converter:
    """One part: a mismatch draw of stage 1 on the blocks of one corner and sample."""

    def __init__(self, parts, table, draw=None):
        self.blocks = parts
        self.table = table
        sigma = MIM_SIGMA_PCT_UM / 100 / math.sqrt(UNIT_AREA_UM2)

        # every unit its own draw
        def units(count):
            if draw is None:
                return float(count)
            return float(np.sum(1 + sigma * draw.standard_normal(count)))

        self.groups = np.array([[units(size) for size in GROUPS] for _side in range(2)])
        self.injection = np.array([units(INJECTION_UNITS) for _side in range(2)])
        self.feedback = np.array([units(FEEDBACK_UNITS) for _side in range(2)])
        self.topplate_units = parts.topplate_f / parts.unit_f

        # stage-1 steps at the top plates, and the charge gain of the amplify phase
        self.steps = HALF_REFERENCE * np.sum(self.groups / self.topplate_units, axis=0)
        self.transfer = self.topplate_units / self.feedback

        # The chain deck gives the amplify phase for C0's 1 LSB1 with nominal units, so its
        # loss (finite gain and settling in 150 ns) is that over the ideal charge transfer.
        ideal = 2 * HALF_REFERENCE * 2 * INJECTION_UNITS / FEEDBACK_UNITS
        self.settled = parts.injection_v / ideal
        self.code = 0

    @property
    def full_scale_v(self):
        """Half the input span, from the drawn stage-1 steps (512 q)."""
        return float(np.sum(self.steps) + self.steps[-1])

    def stage2_weights(self, code):
        return self.blocks.stage2_weights_v * self.blocks.code_gain[code]

    def ratio(self, code=None):
        """r: stage-2 counts of q for one stage-1 LSB, over 16."""
        code = self.code if code is None else code
        lsb1 = self.settled * 2 * HALF_REFERENCE * np.sum(self.injection / self.feedback)
        weights = self.stage2_weights(code)
        q = np.sum(weights[:HALF_STEP]) / sum(STAGE2_STEPS_Q)
        return lsb1 / (16 * q)

    def amplify(self, top, noise):
        """Stage-2 plates after amplify and tracking, from the stage-1 top plates (two sides)."""
        held = self.settled * (self.transfer[0] * top[0] - self.transfer[1] * top[1])
        held = held + self.blocks.stage2_offset_v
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
        """D2, or Dh = 2 D2 + majority in a measurement cycle."""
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
        votes = sum(self.decide(level, offset, sigma, noise) for _vote in range(VOTES))
        return 2 * result + (votes >= (VOTES + 1) // 2)

    def convert(self, inputs, noise=None):
        """Codes for differential inputs in volts."""
        inputs = np.asarray(inputs, dtype=float)
        positive, negative = self.sample_noise(inputs.shape, noise)
        top = np.array([inputs / 2 + positive, -inputs / 2 + negative])
        stage1 = np.zeros(inputs.shape, dtype=int)
        for index in range(len(GROUPS)):
            bit = self.decide(top[0] - top[1], self.blocks.comparator1_offset_v,
                              self.blocks.comparator1_noise_v, noise)
            stage1 += bit << (len(GROUPS) - 1 - index)
            sign = 2 * bit - 1
            top[0] = top[0] - sign * HALF_REFERENCE * self.groups[0, index] / self.topplate_units
            top[1] = top[1] + sign * HALF_REFERENCE * self.groups[1, index] / self.topplate_units
        d2 = self.stage2(self.amplify(top, noise), self.code, noise)
        return np.clip(16 * stage1 + d2 - OFFSET_K, 0, CODES - 1)

    def measure(self, noise=None, runs=1):
        """D+ and D- at code 0: C0 crosses between the references on plates reset to vcm."""
        codes = []
        for sign in (1, -1):
            positive, negative = self.sample_noise((runs,), noise)
            top = np.array([positive + sign * 2 * HALF_REFERENCE * self.injection[0] / self.topplate_units,
                            negative - sign * 2 * HALF_REFERENCE * self.injection[1] / self.topplate_units])
            codes.append(self.stage2(self.amplify(top, noise), 0, noise, measuring=True))
        return codes[0], codes[1]

    def calibrate(self, noise=None):
        plus, minus = self.measure(noise)
        delta = int(plus[0] - minus[0])
        self.code = table_code(self.table, delta)
        clipped = min(plus[0], minus[0]) == 0 or max(plus[0], minus[0]) == 2 * STAGE2_TOP + 1
        out_of_range = not WINDOW[0] <= delta <= WINDOW[1] or clipped
        return delta, self.code, out_of_range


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
    """Independent generators for the capacitor draw and each noisy record."""
    return {name: np.random.default_rng([seed, index]) for index, name in
            enumerate(("capacitors", "calibration", "sine", "ramp", "spread"))}


def bench(folder):
    parts = Blocks.from_figures(blocks.run(("stage2", "chain", "noise", "comparator", "cmp_inplace"), folder),
                                temperature())
    table = read_caltable()
    seed = seeds()
    generator = streams(seed)
    converter = Converter(parts, table, draw=generator["capacitors"] if seed else None)

    ratio0 = converter.ratio(0)
    delta, code, out_of_range = converter.calibrate(generator["calibration"])
    gain_error = (converter.ratio() - 1) * 100

    # the spread of the calibration over noise alone, this draw's capacitors fixed
    spread = []
    for _run in range(SPREAD_RUNS):
        plus, minus = converter.measure(generator["spread"])
        spread.append((converter.ratio(table_code(table, int(plus[0] - minus[0]))) - 1) * 100)
    spread = np.array(spread)

    codes = sine(converter, generator["sine"])
    dnl, inl = linearity(ramp(converter, generator["ramp"]))
    np.savetxt(Path(folder) / "sine_codes.txt", codes, fmt="%d")
    np.savetxt(Path(folder) / "linearity.txt", np.column_stack([np.arange(1, CODES - 1), dnl, inl]),
               fmt=["%d", "%.4f", "%.4f"], header="code dnl_lsb inl_lsb")

    noise_mv = 1e3 * math.hypot(parts.frozen_noise_v, parts.amplify_noise_v)
    print("Noise terms are estimates from .noise, because the devices are silent in transient.")
    figures = [
        ("ratio_code0", ratio0, 4),
        ("delta", delta, 0),
        ("code", code, 0),
        ("cal_range", int(out_of_range), 0),
        ("gain_error_pct", gain_error, 3),
        ("spread_worst_pct", spread[np.argmax(np.abs(spread))], 3),
        ("spread_sigma_pct", spread.std(), 3),
        ("sndr_db", sndr_db(codes, SINE_CYCLES), 2),
        ("dnl_lsb", dnl.min(), 3),
        ("dnl_lsb", dnl.max(), 3),
        ("inl_lsb", inl.min(), 3),
        ("inl_lsb", inl.max(), 3),
        ("full_scale_mv", 2e3 * converter.full_scale_v, 1),
        ("stage2_noise_est_mv", noise_mv, 3),
        ("comparator2_noise_est_mv", 1e3 * parts.comparator2_noise_v, 3),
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
