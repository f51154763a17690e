# ----------------------------------------------------------------------
# isd.py   DiFF second-order incremental modulator model
# ----------------------------------------------------------------------
"""The model follows the DiFF modulator of the reference's section 4.5.2
in differential volts.  The first integrator takes the input less the DAC
level, the second integrates the first integrator's output inverted, and
the comparator weighs the first output against the second, so its input is
x1 + g2 sum(x1).  The decimator is a counter and an accumulator, so the
bit of cycle n weighs M - n.

Finite OTA gain makes each integrator leak: its pole is
1 / (1 + g / (1 + G)) (equation 4.18) and its coefficient
g / (1 + (1 + g) / G) (equation 5.14).  Both integrators take the same G,
the least that the extracted OTA gives, since the second integrator is
not drawn yet.
"""

import argparse
import dataclasses
import json
import math
import pathlib
import sys

import numpy

# ---- converter -----------------------------------------------------------------
CYCLES    = 100               # M, cycles of one conversion
G1        = 0.2               # first integrator, Cs / Cint as designed
G2        = 0.25              # second integrator, the reference's Table 4.4
REFERENCE = 0.60 - 0.10       # V, VREFP - VREFN: the DAC gives plus or minus this, differential
INPUT     = 0.4               # V differential either way, 80 % of the DAC range
SWING     = 0.3               # V differential either way, the first integrator's output range

# ---- comparator ----------------------------------------------------------------
# The reference's Table 4.6 allows 100 mV of offset and 2 mV of resolution
# for a 2 V full scale with g1 0.2.  The full scale here is 1 V at the same
# g1, so the integrator outputs are half as large and both limits are halved.
OFFSET     = 0.050            # V
HYSTERESIS = 0.001            # V, the width of the band in which the decision holds

# ---- DNL windows ---------------------------------------------------------------
# The dead zones of DiFF sit at 1/3 and 2/3 of the full scale (section 4.5.3).
PLACES         = {"third": 1 / 3, "two_thirds": 2 / 3}
CODES_EACH_WAY = 24           # codes swept on each side of a place
STEPS_PER_CODE = 64
SWING_INPUTS   = 801          # inputs over the whole input range for the peak swing
TABLE_GAINS_DB = (20, 26, 30, 34, 40, 46, 52, 60, 80)


class ModelError(ValueError):
    """An input the model cannot take: a missing report or figure, or an impossible value."""


# ----------------------------------------------------------------------
# Decimator
# ----------------------------------------------------------------------

def decimator_weights(cycles=CYCLES):
    """Weight of each cycle's bit in the cascade-of-integrators output, first cycle first."""
    if cycles < 1:
        raise ModelError(f"a conversion needs at least one cycle, not {cycles}")
    return numpy.arange(cycles, 0, -1, dtype=float)


def worsening_factor(cycles=CYCLES):
    """W of the reference's equation 3.15: sigma_in^2 = sigma_sample^2 W / M."""
    weights = decimator_weights(cycles)
    return cycles * float(numpy.sum(weights ** 2)) / float(numpy.sum(weights)) ** 2


def levels(cycles=CYCLES):
    """Output levels over the DAC range of an ideal ISD2, M (M - 1) / 2 (equation 4.10)."""
    return cycles * (cycles - 1) / 2


# ----------------------------------------------------------------------
# Leaky integrator
# ----------------------------------------------------------------------

def pole(coefficient, gain):
    """Equation 4.18; an infinite gain gives the ideal pole 1."""
    if math.isinf(gain):
        return 1.0
    return 1.0 / (1.0 + coefficient / (1.0 + gain))


def effective(coefficient, gain):
    """Equation 5.14 with beta = 1 / (1 + g)."""
    if math.isinf(gain):
        return coefficient
    return coefficient / (1.0 + (1.0 + coefficient) / gain)


def dead_zone_isd1(coefficient, gain, reference=REFERENCE):
    """Width of the ISD1 dead zone about mid-scale, equation 3.28, in differential volts.

    The reference's DAC spans 0 to 2 VCM, so VCM there is the differential
    DAC level here.
    """
    leak = 1.0 - pole(coefficient, gain)
    return 2.0 * reference * leak / (2.0 - leak)


# ----------------------------------------------------------------------
# Modulator
# ----------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Modulator:
    g1: float = G1
    g2: float = G2
    gain: float = math.inf    # OTA DC gain, V/V
    offset: float = 0.0       # V, added to the comparator input
    hysteresis: float = 0.0   # V
    reference: float = REFERENCE
    cycles: int = CYCLES
    order: int = 2

    def __post_init__(self):
        for name in ("g1", "g2", "gain", "reference"):
            value = getattr(self, name)
            if not value > 0 or math.isnan(value):
                raise ModelError(f"{name} must be positive, not {value}")
        if not (math.isfinite(self.offset) and math.isfinite(self.hysteresis)) or self.hysteresis < 0:
            raise ModelError(f"offset {self.offset} and hysteresis {self.hysteresis} must be finite, hysteresis not negative")
        if self.order not in (1, 2):
            raise ModelError(f"the model has orders 1 and 2, not {self.order}")
        if self.cycles < 2:
            raise ModelError(f"a conversion needs at least two cycles, not {self.cycles}")

    def convert(self, inputs):
        """(codes, peak first-integrator swing) for each differential input, in V."""
        inputs = numpy.asarray(inputs, dtype=float)
        pole1, pole2 = pole(self.g1, self.gain), pole(self.g2, self.gain)
        g1, g2 = effective(self.g1, self.gain), effective(self.g2, self.gain)
        first = numpy.zeros_like(inputs)
        second = numpy.zeros_like(inputs)
        count = numpy.zeros(inputs.shape, dtype=numpy.int64)
        code = numpy.zeros(inputs.shape, dtype=numpy.int64)
        previous = numpy.zeros(inputs.shape, dtype=bool)
        peak = numpy.zeros_like(inputs)
        half = self.hysteresis / 2
        for _ in range(self.cycles):

            # comparator in phase 1
            seen = first + self.offset if self.order == 1 else first - second + self.offset
            decision = numpy.where(previous, seen > -half, seen > half)
            dac = numpy.where(decision, self.reference, -self.reference)

            # both integrators in phase 2
            second = pole2 * second - g2 * first
            first = pole1 * first + g1 * (inputs - dac)
            peak = numpy.maximum(peak, numpy.abs(first))

            # decimator
            count += decision
            code += count if self.order == 2 else decision
            previous = decision
        return code, peak

    def full_scale(self):
        return 2 * self.reference

    def lsb(self):
        steps = levels(self.cycles) if self.order == 2 else self.cycles - 1
        return self.full_scale() / steps


# ----------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------

def density_dnl(codes):
    """(largest |DNL| in LSB, the code where) of a fine input sweep, by code density.

    The first and last codes of the sweep are cut and left out.  A code
    missing between them counts as a DNL of -1.
    """
    codes = numpy.asarray(codes)
    if codes.size < 3:
        raise ModelError("a DNL sweep needs more than two inputs")
    low, high = int(codes[0]), int(codes[-1])
    if high - low < 3:
        raise ModelError(f"the sweep spans codes {low} to {high}, too few to judge a DNL")
    inner = codes[(codes > low) & (codes < high)]
    counts = numpy.bincount(inner - (low + 1), minlength=high - low - 1).astype(float)
    dnl = counts / counts.mean() - 1
    where = int(numpy.argmax(numpy.abs(dnl)))
    return float(abs(dnl[where])), low + 1 + where


def dnl_near(modulator, place, codes_each_way=CODES_EACH_WAY, steps_per_code=STEPS_PER_CODE):
    """Largest |DNL| in LSB over a window of codes about a share of the full scale."""
    centre = -modulator.reference + place * modulator.full_scale()
    offsets = numpy.arange(-codes_each_way * steps_per_code, codes_each_way * steps_per_code + 1)
    codes, _ = modulator.convert(centre + offsets * modulator.lsb() / steps_per_code)
    return density_dnl(codes)[0]


def measured_levels(modulator):
    """Codes between the two DAC levels: the output's span over the full scale."""
    codes, _ = modulator.convert(numpy.array([-modulator.reference, modulator.reference]))
    return int(codes[1] - codes[0])


def peak_swing(modulator, span=INPUT, inputs=SWING_INPUTS):
    """Largest |x1| over every cycle of every input across the input range, in V."""
    _, peak = modulator.convert(numpy.linspace(-span, span, inputs))
    return float(peak.max())


def plateau(modulator, centre=0.0, reach=None, steps=4001):
    """Width in V of the input span about centre that gives the centre's code."""
    reach = reach or 50 * modulator.lsb()
    inputs = numpy.linspace(centre - reach, centre + reach, steps)
    codes, _ = modulator.convert(inputs)
    middle = steps // 2
    same = codes == codes[middle]
    low, high = middle, middle
    while low > 0 and same[low - 1]:
        low -= 1
    while high < steps - 1 and same[high + 1]:
        high += 1
    if low == 0 or high == steps - 1:
        raise ModelError(f"the plateau reaches the sweep's end, {reach:.4g} V from the centre")
    return inputs[high] - inputs[low]


# ----------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------

def figures(gain_db, g1, offset=OFFSET, hysteresis=HYSTERESIS):
    """The model's figures for an OTA gain in dB and a first coefficient g1."""
    if not (math.isfinite(gain_db) and math.isfinite(g1)):
        raise ModelError(f"gain {gain_db} dB and g1 {g1} must be finite")
    modulator = Modulator(g1=g1, gain=10 ** (gain_db / 20), offset=offset, hysteresis=hysteresis)
    found = {f"dnl_{name}_lsb": dnl_near(modulator, place) for name, place in PLACES.items()}
    found["swing_v"] = peak_swing(modulator)
    found["gain_db"] = gain_db
    found["g1"] = g1
    found["pole1"] = pole(modulator.g1, modulator.gain)
    return found


def dnl_over_range(modulator, span=INPUT, steps_per_code=16):
    """Largest |DNL| in LSB over the whole input range."""
    inputs = numpy.arange(-span, span, modulator.lsb() / steps_per_code)
    return density_dnl(modulator.convert(inputs)[0])[0]


def table(gains_db=TABLE_GAINS_DB, g1=G1, out=print):
    """DNL and swing against the OTA gain, one line a gain, for the datasheet."""
    out("gain_db, dnl_third_lsb, dnl_two_thirds_lsb, dnl_range_lsb, swing_v")
    for gain_db in gains_db:
        modulator = Modulator(g1=g1, gain=10 ** (gain_db / 20), offset=OFFSET, hysteresis=HYSTERESIS)
        found = [dnl_near(modulator, place) for place in PLACES.values()]
        found += [dnl_over_range(modulator), peak_swing(modulator)]
        out(", ".join([f"{gain_db:g}", *(f"{value:.3f}" for value in found)]))


def print_figures(found, out=print):
    out(f"* OTA gain {found['gain_db']:.4f} dB, g1 {found['g1']:.6f}, first pole {found['pole1']:.6f}")
    out(f"* comparator offset {OFFSET * 1e3:g} mV, hysteresis {HYSTERESIS * 1e3:g} mV, M {CYCLES}, g2 {G2}")
    for name in ("dnl_third_lsb", "dnl_two_thirds_lsb", "swing_v"):
        out(f"{name} = {found[name]:.6f}")
    if found["swing_v"] > SWING:
        out(f"* the first integrator swings {found['swing_v']:.4f} V, past its {SWING} V range")


# ----------------------------------------------------------------------
# Signoff report
# ----------------------------------------------------------------------

def from_report(path):
    """(least OTA gain in dB, g1) from an integrator sign-off report.json.

    The report's dc_gain figure is the least over the corners.  Its g1
    figure is the value nearest a limit, which for this block is the least.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"report {path} is missing: run signoff run signoff/integrator.toml first")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"report {path} is not JSON: {error}") from None
    found = []
    for key in ("spec.dc_gain", "spec.g1"):
        value = report.get("figures", {}).get(key) if isinstance(report, dict) else None
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ModelError(f"report {path} has no finite figure {key}")
        found.append(float(value))
    return tuple(found)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m brasc.model.isd")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--report", help="an integrator sign-off report.json")
    source.add_argument("--gain-db", type=float, help="OTA gain in dB, with --g1")
    source.add_argument("--table", action="store_true", help="DNL and swing against the OTA gain")
    parser.add_argument("--g1", type=float, help="first integrator coefficient, with --gain-db")
    args = parser.parse_args(argv)
    try:
        if args.table:
            table()
            return 0
        if args.report:
            gain_db, g1 = from_report(args.report)
        elif args.g1 is None:
            raise ModelError("--gain-db needs --g1")
        else:
            gain_db, g1 = args.gain_db, args.g1
        print_figures(figures(gain_db, g1))
    except ModelError as error:
        print(f"isd: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
