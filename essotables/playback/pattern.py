"""PRBS7 stimulus"""

from dataclasses import dataclass

# bit time and input edge of every playback pattern
BIT = 1.25e-9
RAMP = 100e-12
LENGTH = 127

# idle time before the first bit, so that every setup settles from its operating point
LEAD = 2e-9

# seeds of the first and second driver's patterns
SEEDS = (0x7F, 0x35)


class PatternError(ValueError):
    pass


@dataclass(frozen=True)
class Edge:
    """One input transition: the input's 50 % crossing and the sense of the edge"""
    time: float
    kind: str


def prbs7(seed: int, count: int = LENGTH) -> list[int]:
    """Bits of x^7 + x^6 + 1 from a non-zero seed"""
    state = seed & 0x7F
    if state == 0 or seed != state:
        raise PatternError(f"a PRBS7 seed must be 1 to 127, got {seed}")
    if count < 2:
        raise PatternError(f"a pattern needs at least 2 bits, got {count}")
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


@dataclass(frozen=True)
class Pattern:
    bits: tuple[int, ...]
    start: float = LEAD
    bit: float = BIT
    ramp: float = RAMP
    first: int = 0

    def __post_init__(self):
        if not (self.start > self.ramp > 0 and self.bit > self.ramp):
            raise PatternError(f"a pattern needs 0 < ramp < start and ramp < bit, got ramp {self.ramp} s, "
                               f"start {self.start} s and bit {self.bit} s")
        if self.first not in (0, 1) or any(value not in (0, 1) for value in self.bits):
            raise PatternError("bits must be 0 or 1")

    @classmethod
    def of_seed(cls, seed: int, count: int = LENGTH) -> "Pattern":
        return cls(tuple(prbs7(seed, count)))

    @property
    def stop(self) -> float:
        """End of the last bit"""
        return self.start + len(self.bits) * self.bit

    def edges(self) -> list[Edge]:
        """Every transition, timed at the input's 50 % crossing"""
        found, level = [], self.first
        for index, value in enumerate(self.bits):
            if value != level:
                found.append(Edge(self.start + index * self.bit + self.ramp / 2,
                                  "rising" if value else "falling"))
                level = value
        if not found:
            raise PatternError("the pattern has no transition")
        return found

    def pwl(self) -> list[tuple[float, float]]:
        """Input level from 0 to 1, with a linear ramp at every transition"""
        points, level = [(0.0, float(self.first))], self.first
        for index, value in enumerate(self.bits):
            if value != level:
                time = self.start + index * self.bit
                points += [(time, float(level)), (time + self.ramp, float(value))]
                level = value
        return points
