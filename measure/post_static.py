"""Post of the static bench: codes 0 to 127 at 80 MS/s, each read at the end of its period; endpoint INL and DNL of
the differential output (measure/linearity.py). Prints dnl_lsb and inl_lsb, the largest magnitudes, and the LSB.
"""

import numpy as np

from measure import linearity
from measure.bench import load, read_codes
from measure.records import MeasureError, say


def main():
    table, output, edges, played, period = load("static.txt", "static_ramp")
    values, _ = read_codes(table["time"], output, edges, period)
    first = 4  # four clocks of code 0 set the latches; the ramp's code 0 is the fifth code
    codes, readings = played[first:first + 128], values[first:first + 128]
    if not np.array_equal(codes, np.arange(128)):
        raise MeasureError("the static stimulus does not hold codes 0 to 127 from its fifth clock")
    inl, dnl, lsb = linearity.endpoint(codes, readings)
    say("dnl_lsb", float(np.max(np.abs(dnl))))
    say("inl_lsb", float(np.max(np.abs(inl))))
    say("dnl_code", float(np.argmax(np.abs(dnl)) + 1))
    say("inl_code", float(np.argmax(np.abs(inl))))
    say("lsb_mv", lsb * 1e3)
    say("fs_diff_mv", (readings[-1] - readings[0]) * 1e3)


if __name__ == "__main__":
    main()
