"""Power points of the model bench

The transistor runs are the slow part of the model bench. CI runs 12 dBm at
every corner and 16 dBm at ff_hot, where compression is largest; a run
outside CI asks for more points at every corner through
OTTIS_TRANSISTOR_POWERS (dBm, whole numbers, comma separated).
"""

from model import ModelError

VARIABLE = "OTTIS_TRANSISTOR_POWERS"
AGREEMENT_DBM = 12
LARGEST_CORNER = "ff_hot"
LARGEST_DBM = 16


def transistor_powers(corner, setting=None):
    """Sorted whole-dBm powers for the transistor runs at a corner."""
    powers = {AGREEMENT_DBM}
    if corner == LARGEST_CORNER:
        powers.add(LARGEST_DBM)
    if setting is not None and setting.strip():
        for word in setting.split(","):
            try:
                value = float(word)
            except ValueError as error:
                raise ModelError(f"{VARIABLE}: {word.strip()!r} is not a power in dBm") from error
            if value != int(value) or not -20 <= value <= 30:
                raise ModelError(f"{VARIABLE}: {word.strip()} is not a whole power from -20 to 30 dBm")
            powers.add(int(value))
    return sorted(powers)
