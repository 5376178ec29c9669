from dataclasses import dataclass

import numpy as np

BITS = 10
STAGES = BITS - 2
FULL_SCALE = 1.0
LSB = 2 * FULL_SCALE / 2**BITS
REFERENCE = FULL_SCALE / 2
THRESHOLD = REFERENCE / 2

# comparator offsets that the redundancy absorbs: the S/H's decision, and stages 2 to 9; none on the flash
SH_OFFSET_LIMIT = 0.25
STAGE_OFFSET_LIMIT = 0.125

SEED = 5
RANDOM_INPUTS = 1000
OVER_RANGE = 1.1
OVER_RANGE_INPUTS = 16
NEAR_LEVEL = LSB / 64


@dataclass
class Offsets:
    sh: float
    high: np.ndarray
    low: np.ndarray


@dataclass
class Digits:
    d1: np.ndarray
    hi: np.ndarray
    lo: np.ndarray


def ideal_code(vin):
    # mid-tread quantizer, ties rounded down, as the code equation gives for a residue on a threshold
    vin = np.asarray(vin, dtype=float)
    return np.clip(2 ** (BITS - 1) + np.ceil(vin / LSB - 0.5), 0, 2**BITS - 1).astype(int)


def no_offsets():
    return Offsets(0.0, np.zeros(STAGES), np.zeros(STAGES))


def draw_offsets(rng):
    # every comparator between half its limit and its limit, in either direction
    def draw(limit, count):
        return limit * rng.choice([-1.0, 1.0], count) * rng.uniform(0.5, 1.0, count)

    return Offsets(float(draw(SH_OFFSET_LIMIT, 1)[0]), draw(STAGE_OFFSET_LIMIT, STAGES),
                   draw(STAGE_OFFSET_LIMIT, STAGES))


def convert(vin, offsets):
    vin = np.asarray(vin, dtype=float)
    d1 = vin > offsets.sh
    residue = np.where(d1, vin - REFERENCE, vin + REFERENCE)
    hi = np.zeros((len(vin), STAGES + 1), dtype=bool)
    lo = np.zeros((len(vin), STAGES + 1), dtype=bool)

    # stages 2 to 9
    for index in range(STAGES):
        hi[:, index] = residue > THRESHOLD + offsets.high[index]
        lo[:, index] = residue > -THRESHOLD + offsets.low[index]
        digit = np.where(hi[:, index], 1, np.where(lo[:, index], 0, -1))
        residue = 2 * residue - digit * 2 * REFERENCE

    # flash
    hi[:, STAGES] = residue > THRESHOLD
    lo[:, STAGES] = residue > -THRESHOLD
    return Digits(d1.astype(int), hi.astype(int), lo.astype(int))


def weights():
    return 2 ** np.arange(STAGES, -1, -1)


def reconstruct(digits, stage_weights=None):
    stage_weights = weights() if stage_weights is None else np.asarray(stage_weights)
    digit = np.where(digits.hi == 1, 1, np.where(digits.lo == 1, 0, -1))
    code = 2 ** (BITS - 1) + 2 ** (BITS - 2) * (2 * digits.d1 - 1) + digit @ stage_weights
    return np.clip(code, 0, 2**BITS - 1)


def inputs(rng):
    # Both ends, every decision level of the ideal code with a point just either side, a few points
    # up to 10% over the range, which only the clamp brings back, and random points. The over-range
    # points keep r1 within the 0.75 V that the second stage takes, whatever the S/H's offset.
    levels = (np.arange(2**BITS) - 2 ** (BITS - 1) + 0.5) * LSB
    near = np.stack([levels - NEAR_LEVEL, levels, levels + NEAR_LEVEL], axis=1).ravel()
    over = FULL_SCALE * rng.uniform(1.0, OVER_RANGE, OVER_RANGE_INPUTS) * rng.choice([-1.0, 1.0], OVER_RANGE_INPUTS)
    spread = rng.uniform(-FULL_SCALE, FULL_SCALE, RANDOM_INPUTS)
    return np.concatenate([[-FULL_SCALE, FULL_SCALE], near[np.abs(near) <= FULL_SCALE], over, spread])


def illegal(digits, rows):
    # hi=1 with lo=0 in place of every +1 digit of these rows: the same digits, since hi wins
    lo = digits.lo.copy()
    lo[rows] = np.where(digits.hi[rows] == 1, 0, lo[rows])
    return Digits(digits.d1, digits.hi, lo)


def vectors(seed=SEED):
    rng = np.random.default_rng(seed)
    offsets = draw_offsets(rng)
    vin = inputs(rng)
    digits = illegal(convert(vin, offsets), np.arange(len(vin) - RANDOM_INPUTS, len(vin), 2))
    return vin, digits, ideal_code(vin), offsets


def bits(row):
    # the flash stage first, as a packed vector [STAGES:0] reads
    return "".join(str(int(bit)) for bit in row[::-1])


def write_vectors(path, vin, digits, codes):
    lines = [f"{len(vin)}"]
    for index, value in enumerate(vin):
        lines.append(f"{value:.17e} {digits.d1[index]} {bits(digits.hi[index])} {bits(digits.lo[index])} "
                     f"{codes[index]}")
    path.write_text("\n".join(lines) + "\n")

