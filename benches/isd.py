# ----------------------------------------------------------------------
# isd.py   Modulator DNL from the extracted OTA gain and g1
# ----------------------------------------------------------------------
"""The model bench measures its own inputs at each corner, on the netlists
that signoff extracted for this run: the least OTA gain over the output
range from benches/isd_gain.sp on the ota, and g1 from integrator1 by the
caps bench's charge balance.  signoff empties the integrator's report
folder when a run starts, so no bench of a run can read that run's
report, and an earlier report would hold another layout's figures.

The gain is the slope of the differential output over the differential
input between neighbouring points of a 64-step input sweep.  Chords whose
middle output lies within -0.3 V to +0.3 V are taken, and at each end the
slope there, interpolated between the chords on either side, as the gain
deck reads the local slope at the ends.
"""

import math
import os
import pathlib
import sys

import numpy

# Run by path, this file would find no benches package and would import
# whatever brasc is installed; the tree it sits in goes first instead.
ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import caps, ngspice  # noqa: E402
from benches.caparrays import BenchError  # noqa: E402
from brasc.model import isd  # noqa: E402

GAIN_DECK = ROOT / "benches" / "isd_gain.sp"
SWEEP     = "isd_gain.txt"
SPAN      = 0.3               # V differential either way, the dc_gain row's outputs
OCM_LIMIT = 0.01              # V, largest output common-mode error, as the gain deck

# ----------------------------------------------------------------------
# Gain sweep
# ----------------------------------------------------------------------

def read_sweep(path):
    """(din, vod, ocm_error) columns of the deck's wrdata file."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"the gain sweep {path.name} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            fields = [float(word) for word in line.split()]
        except ValueError:
            raise BenchError(f"{path.name} line {number} is not numbers: {line.strip()[:60]}") from None
        if len(fields) != 6:
            raise BenchError(f"{path.name} line {number} has {len(fields)} fields, not 6")
        rows.append(fields)
    if not rows:
        raise BenchError(f"the gain sweep {path.name} is empty")
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise BenchError(f"the gain sweep {path.name} holds a value that is not finite")
    return table[:, 0], table[:, 1], table[:, 5]


def least_gain(din, vod, ocm_error):
    """(least gain in V/V, the output where) over the span, ends included."""
    din, vod, ocm_error = (numpy.asarray(column, dtype=float) for column in (din, vod, ocm_error))
    if not len(din) == len(vod) == len(ocm_error) or len(din) < 3:
        raise BenchError("the gain sweep needs at least three points with every column")
    if numpy.any(numpy.diff(din) <= 0):
        raise BenchError("the sweep's inputs do not rise")
    if numpy.any(numpy.diff(vod) <= 0):
        raise BenchError("the differential output falls as the input rises")

    # chord slopes at their middle outputs
    middles = (vod[1:] + vod[:-1]) / 2
    slopes = numpy.diff(vod) / numpy.diff(din)
    if middles[0] >= -SPAN or middles[-1] <= SPAN:
        raise BenchError(f"the sweep's outputs run from {vod[0]:+.4f} V to {vod[-1]:+.4f} V, "
                         f"short of a chord beyond plus or minus {SPAN} V")

    # common mode at every point that a chosen chord touches
    inside = numpy.abs(middles) <= SPAN
    first = int(numpy.argmax(inside)) - 1
    last = len(inside) - int(numpy.argmax(inside[::-1]))
    used = slice(first, last + 2)
    stray = numpy.abs(ocm_error[used])
    if stray.max() > OCM_LIMIT:
        where = vod[used][int(numpy.argmax(stray))]
        raise BenchError(f"the output common mode strays {stray.max() * 1e3:.3f} mV from VCMO at "
                         f"{where:+.4f} V, more than {OCM_LIMIT * 1e3:g} mV")

    # least of the inner chords and the two ends
    chosen = list(zip(slopes[inside], middles[inside]))
    chosen += [(float(numpy.interp(end, middles, slopes)), end) for end in (-SPAN, SPAN)]
    slope, where = min(chosen, key=lambda pair: pair[0])
    return float(slope), float(where)


def run_gain_deck(netlist, header, folder):
    """Run the gain deck after the corner's header and the cells; return its sweep."""
    folder = pathlib.Path(folder)
    if not GAIN_DECK.is_file():
        raise BenchError(f"deck {GAIN_DECK} is missing")
    body = GAIN_DECK.read_text().split("\n", 1)[1]
    (folder / SWEEP).unlink(missing_ok=True)
    ngspice.run(f"* isd gain run\n.include {pathlib.Path(header).resolve()}\n"
                f".include {pathlib.Path(netlist).resolve()}\n{body}", folder, "isd_gain", "the gain deck")
    return read_sweep(folder / SWEEP)


# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------

def run(netlist, header, folder, out=print):
    """Measure the gain and g1, run the model and print its figures."""
    coefficients = caps.run(netlist, header, out=lambda line: None)
    g1 = coefficients["g1_diff"]
    slope, where = least_gain(*run_gain_deck(netlist, header, folder))
    gain_db = 20 * math.log10(slope)
    found = isd.figures(gain_db, g1)
    out(f"* least OTA gain {slope:.2f} at {where:+.3f} V differential output")
    out(f"gain_least_db = {gain_db:.6f}")
    out(f"g1_diff = {g1:.6f}")
    isd.print_figures(found, out)
    return found


def main():
    try:
        netlist, header = os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"]
        folder = os.environ.get("SIGNOFF_DIR", ".")
    except KeyError as missing:
        print(f"isd: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    try:
        run(netlist, header, folder)
    except (BenchError, isd.ModelError, OSError, UnicodeError) as error:
        print(f"isd: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
