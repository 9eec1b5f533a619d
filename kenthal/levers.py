"""Lever polarities and dead zones of the Kenthal buffer"""

from fractions import Fraction

from .measure import LSB
from .search import Levers

# sine amplitude at full DAC span, in digitizer LSB
AMPLITUDE = Fraction(3, 10) / Fraction(LSB)


def cubic_for(hd3):
    """Cubic coefficient per LSB squared that gives this third harmonic at full span."""
    return 4 * Fraction(hd3) / AMPLITUDE ** 2


def square_for(hd2):
    """Square coefficient per LSB that gives this second harmonic at full span."""
    return 2 * Fraction(hd2) / AMPLITUDE


# Polarities from the trim and lever_map benches. Each dead zone is wider than half of what one
# floor step moves its estimate at the most sensitive corner, and lies far inside its row.
# The odd lever at constant gain is negative at ff_hot and positive at tt and ss_cold. With -1
# the search trims ff_hot to 71.7 dB and tt to 59.6 dB, where +1 ran p3 and p4 to a rail at
# every corner, so the odd polarity follows ff_hot until the cross pair keeps one sign.
LEVERS = Levers(
    gain_polarity=1,
    offset_polarity=1,
    odd_polarity=-1,
    even_polarity=-1,
    gain_zone=Fraction(3, 10000),
    offset_zone=Fraction(3),
    odd_zone=cubic_for(Fraction(12, 10**6)),
    even_zone=square_for(Fraction(20, 10**6)),
)
