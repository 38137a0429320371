"""Ring frequency against DAC code"""

import pathlib
import tomllib

import numpy as np
from scipy.interpolate import PchipInterpolator

CODE_BITS = 10


class RingCurve:
    """Frequency of a ring at every DAC code, interpolated from measured codes.

    Between measured codes the curve is a monotone cubic in log frequency, which
    follows the near-power-law rise of a starved ring's frequency with its bias
    current. Outside them it continues the end segments in a straight line.
    """

    def __init__(self, codes, frequencies, bits=CODE_BITS):
        codes = np.asarray(codes, dtype=float)
        frequencies = np.asarray(frequencies, dtype=float)
        if codes.ndim != 1 or codes.shape != frequencies.shape:
            raise ValueError("codes and frequencies must be two lists of the same length")
        if codes.size < 2:
            raise ValueError(f"a ring curve needs at least two codes, got {codes.size}")
        if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
            raise ValueError("codes must be whole numbers")
        if np.any(np.diff(codes) <= 0):
            raise ValueError("codes must rise strictly")
        if codes[0] < 0 or codes[-1] > (1 << bits) - 1:
            raise ValueError(f"codes must lie in 0 to {(1 << bits) - 1}")
        if not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
            raise ValueError("frequencies must be positive and finite")
        self.bits = bits
        self.codes = codes
        self.frequencies = frequencies
        self._log = PchipInterpolator(codes, np.log(frequencies), extrapolate=False)

    def frequency(self, code):
        """Frequency in Hz at one code or an array of codes."""
        code = np.asarray(code, dtype=float)
        result = np.exp(self._log(np.clip(code, self.codes[0], self.codes[-1])))

        # Continue the end segments in a straight line
        low_slope = (self.frequencies[1] - self.frequencies[0]) / (self.codes[1] - self.codes[0])
        high_slope = (self.frequencies[-1] - self.frequencies[-2]) / (self.codes[-1] - self.codes[-2])
        result = np.where(code < self.codes[0],
                          self.frequencies[0] + low_slope * (code - self.codes[0]), result)
        result = np.where(code > self.codes[-1],
                          self.frequencies[-1] + high_slope * (code - self.codes[-1]), result)
        return np.maximum(result, 0.0)

    def table(self):
        """Frequency at every code of the DAC, code 0 first."""
        return self.frequency(np.arange(1 << self.bits))

    def scaled(self, factor):
        """The same curve with every frequency multiplied by factor (a ring offset)."""
        if not np.isfinite(factor) or factor <= 0:
            raise ValueError(f"scale factor must be positive, got {factor}")
        return RingCurve(self.codes, self.frequencies * factor, self.bits)

    def nearest_code(self, target):
        """Code whose frequency is nearest the target."""
        return int(np.argmin(np.abs(self.table() - target)))

    @classmethod
    def from_file(cls, path):
        """Curve from a TOML file with lists codes and frequencies_ghz."""
        path = pathlib.Path(path)
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        try:
            return cls(data["codes"], 1e9 * np.asarray(data["frequencies_ghz"], dtype=float))
        except KeyError as missing:
            raise ValueError(f"{path}: no {missing} list") from None
