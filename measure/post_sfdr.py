"""Post of the sfdr bench: 16 settling periods, then 128 periods of the 7-in-128 tone, the differential output
resampled at 32 points a period from the CLK edge that takes the tone's first code; coherent FFT, SFDR over DC to
fs/2 (measure/spectrum.py). Prints sfdr_db and the bin of the largest spur.
"""

from measure import spectrum
from measure.bench import load
from measure.records import say

SETTLING = 16
PERIODS = 128
POINTS = 32
TONE_BIN = 7


def main():
    table, output, edges, played, period = load("sfdr.txt", "sfdr_tone7")
    record = spectrum.resample(table["time"], output, edges[SETTLING], period, PERIODS, POINTS)
    found, spur = spectrum.sfdr(record, TONE_BIN, PERIODS // 2)
    say("sfdr_db", found)
    say("spur_bin", float(spur))


if __name__ == "__main__":
    main()
