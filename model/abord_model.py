"""Static-error model of ABORD: cell currents, the start-up search of the four MSBs, and the
transfer curve after calibration.

Currents are in units of one unit source at the reference point of the block decks (about one LSB).
Each cell's current moves with its drain voltage as I(V) = I0 (1 + slope (V - V0)), where I0 and V0
are the level and drain voltage at which the block deck measured it.
"""

from dataclasses import dataclass, field

import numpy as np

MSBS = (4, 5, 6, 7)
LOWER = (0, 1, 2, 3)
LOWER_UNITS = (1, 2, 4, 8)
MSB_UNITS = (13, 29, 61, 125)
CODES = 32
LAST_CODE = CODES - 1
LOAD_OHM = 500.0
MAJOR = (15, 31, 63, 127)
LIMIT_LSB = 0.5


@dataclass
class Cell:
    units: float
    volts: float
    slope_per_v: float

    def at(self, volts):
        return 1 + self.slope_per_v * (volts - self.volts)


@dataclass
class Blocks:
    """Block figures at one corner and range, as the block decks print them."""

    vdd: float
    unit_amps: float
    unit_sigma: float
    ref: Cell
    lower: list
    msb: list
    step_units: list
    half_units: list
    in_node_v: list
    gain_error: list
    gain_sigma: list
    offset_mean_mv: list
    offset_sigma_mv: list
    swing_mv_per_unit: list
    threshold_units: list
    decision_noise_units: list = field(default_factory=lambda: [0.0] * 4)
    notes: dict = field(default_factory=dict)

    def check(self):
        counts = {"lower": 4, "msb": 4, "step_units": 4, "half_units": 4, "in_node_v": 4, "gain_error": 4,
                  "gain_sigma": 4, "offset_mean_mv": 4, "offset_sigma_mv": 4, "swing_mv_per_unit": 4,
                  "threshold_units": 4, "decision_noise_units": 4}
        for name, count in counts.items():
            values = getattr(self, name)
            if len(values) != count:
                raise ValueError(f"{name} has {len(values)} entries, not {count}")
        numbers = [self.vdd, self.unit_amps, self.unit_sigma, self.ref.units]
        for name in counts:
            for value in getattr(self, name):
                numbers += [value.units, value.volts, value.slope_per_v] if isinstance(value, Cell) else [value]
        if not all(np.isfinite(numbers)):
            raise ValueError("a block figure is missing or not a number")
        if self.unit_amps <= 0 or self.unit_sigma < 0 or min(self.step_units) <= 0 or min(self.swing_mv_per_unit) <= 0:
            raise ValueError("a unit current, trim step or swing is not positive")
        if min(self.decision_noise_units) < 0:
            raise ValueError("a decision noise is negative")
        return self


@dataclass
class Die:
    """One die's random draws, in standard normal units, so that the same die can meet other blocks."""

    ref: np.ndarray
    lower: np.ndarray
    msb: np.ndarray
    mirror: np.ndarray
    comparator: np.ndarray
    decisions: np.ndarray

    @classmethod
    def draw(cls, count, seed):
        rng = np.random.default_rng(seed)
        return cls(ref=rng.standard_normal(count), lower=rng.standard_normal((4, count)),
                   msb=rng.standard_normal((4, count)), mirror=rng.standard_normal(count),
                   comparator=rng.standard_normal(count), decisions=rng.standard_normal((4, CODES, count)))

    @classmethod
    def nominal(cls):
        return cls(ref=np.zeros(1), lower=np.zeros((4, 1)), msb=np.zeros((4, 1)), mirror=np.zeros(1),
                   comparator=np.zeros(1), decisions=np.zeros((4, CODES, 1)))

    @property
    def count(self):
        return len(self.ref)


def cell_currents(blocks, die):
    """Each cell's current at its measured drain voltage: the nominal level and the unit mismatch,
    whose relative sigma falls with the square root of the cell's unit count."""
    sigma = blocks.unit_sigma
    ref = blocks.ref.units * (1 + sigma * die.ref)
    lower = [blocks.lower[i].units * (1 + sigma / np.sqrt(LOWER_UNITS[i]) * die.lower[i]) for i in range(4)]
    msb = [blocks.msb[i].units * (1 + sigma / np.sqrt(MSB_UNITS[i]) * die.msb[i]) for i in range(4)]
    return ref, lower, msb


def calibrate(blocks, die):
    """The linear search as the sequencer runs it: from code 0 one step a clock while the
    comparator reports the cell short, latched at the first flip, 31 if none. Each decision
    carries its own noise, the error node's and the comparator's, drawn afresh every clock."""
    ref, lower, msb = cell_currents(blocks, die)
    codes = np.zeros((4, die.count), dtype=int)
    for i, bit in enumerate(MSBS):
        volts = blocks.in_node_v[i]

        # the input node: REF, bits 0 to 3 and the trimmed MSBs below, at the input node's voltage
        reference = ref * blocks.ref.at(volts)
        reference = reference + sum(lower[j] * blocks.lower[j].at(volts) for j in range(4))
        for j in range(i):
            reference = reference + (msb[j] + codes[j] * blocks.step_units[j]) * blocks.msb[j].at(volts)

        # the output half's copy less the cell, its trim and its half-step on the error node
        mirrored = (1 + blocks.gain_error[i] + blocks.gain_sigma[i] * die.mirror) * reference
        offset = blocks.offset_mean_mv[i] + blocks.offset_sigma_mv[i] * die.comparator
        threshold = blocks.threshold_units[i] + offset / blocks.swing_mv_per_unit[i]
        searching = np.ones(die.count, dtype=bool)
        code = np.zeros(die.count, dtype=int)
        for step in range(CODES):
            drawn = (msb[i] + step * blocks.step_units[i] + blocks.half_units[i]) * blocks.msb[i].at(volts)
            noise = blocks.decision_noise_units[i] * die.decisions[i, step]
            short = mirrored - drawn + noise > threshold
            stop = searching & (~short | (step == LAST_CODE))
            code[stop] = step
            searching &= ~stop
        codes[i] = code
    calfail = np.any((codes == 0) | (codes == LAST_CODE), axis=0)
    return codes, calfail


def transfer(blocks, die, codes, iterations=4):
    """Output current at every code in units, each cell at the load rail's voltage, which the
    output current itself sets through the 500 ohm load."""
    ref, lower, msb = cell_currents(blocks, die)
    trimmed = [msb[i] + codes[i] * blocks.step_units[i] for i in range(4)]
    cells = [(lower[j], blocks.lower[j]) for j in range(4)] + [(trimmed[i], blocks.msb[i]) for i in range(4)]
    codes_all = np.arange(256)
    selected = np.array([(codes_all >> bit) & 1 for bit in range(8)], dtype=float)
    drop_per_unit = LOAD_OHM * blocks.unit_amps
    output = np.zeros((256, die.count))
    for _ in range(iterations):
        volts = blocks.vdd - drop_per_unit * output
        output = sum(selected[bit][:, None] * level[None, :] * cell.at(volts) for bit, (level, cell) in enumerate(cells))
    return output


def linearity(output):
    """INL and DNL of every code, endpoint-fitted, in LSB."""
    lsb = (output[-1] - output[0]) / (len(output) - 1)
    codes = np.arange(len(output))[:, None]
    inl = (output - output[0]) / lsb - codes
    dnl = np.diff(output, axis=0) / lsb - 1
    return inl, dnl


def shortfalls(blocks, die):
    """MSB errors before calibration: 2^(k-4) times REF and bits 0 to 3, less bit k at code 0."""
    ref, lower, msb = cell_currents(blocks, die)
    base = ref + sum(lower)
    return np.array([2 ** (bit - 4) * base - msb[i] for i, bit in enumerate(MSBS)])


@dataclass
class Study:
    codes: np.ndarray
    calfail: np.ndarray
    inl: np.ndarray
    dnl: np.ndarray
    shortfall: np.ndarray

    @property
    def worst_dnl(self):
        return np.max(np.abs(self.dnl), axis=0)

    @property
    def worst_inl(self):
        return np.max(np.abs(self.inl), axis=0)

    @property
    def good(self):
        return (self.worst_dnl <= LIMIT_LSB) & (self.worst_inl <= LIMIT_LSB) & ~self.calfail

    @property
    def yield_pct(self):
        return 100.0 * np.mean(self.good)

    def step(self, code):
        """The DNL of the step from code to code + 1."""
        return self.dnl[code]


def study(blocks, die, convert_blocks=None):
    """Calibrate every die with one set of blocks and convert with another (the same by default),
    as when a die calibrated at one temperature runs at another."""
    blocks.check()
    codes, calfail = calibrate(blocks, die)
    converting = convert_blocks or blocks
    inl, dnl = linearity(transfer(converting, die, codes))
    return Study(codes=codes, calfail=calfail, inl=inl, dnl=dnl, shortfall=shortfalls(blocks, die))
