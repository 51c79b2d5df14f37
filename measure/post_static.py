# ==== post_static.py: INL and DNL of the static sweep ====

import numpy as np

from measure import linearity
from measure.bench import cpu_figures, load, read_codes
from measure.records import MeasureError, report


def main():
    table, output, edges, played, settings = load("static.txt", "static_ramp")
    values, _ = read_codes(table["time"], output, edges, settings["period_s"])
    first = 4  # four clocks of code 0 set the latches; the ramp's code 0 is the fifth code
    codes, readings = played[first:first + 128], values[first:first + 128]
    if not np.array_equal(codes, np.arange(128)):
        raise MeasureError("the static stimulus does not hold codes 0 to 127 from its fifth clock")
    inl, dnl, lsb = linearity.endpoint(codes, readings)
    report({"dnl_lsb":    float(np.max(np.abs(dnl))),
            "inl_lsb":    float(np.max(np.abs(inl))),
            "dnl_code":   float(np.argmax(np.abs(dnl)) + 1),
            "inl_code":   float(np.argmax(np.abs(inl))),
            "lsb_mv":     lsb * 1e3,
            "fs_diff_mv": (readings[-1] - readings[0]) * 1e3,
            **cpu_figures(table["time"], settings["period_s"])})


if __name__ == "__main__":
    main()
