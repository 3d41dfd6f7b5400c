# ---------------------------------------------------------------------------
# search.py    trim law and successive-approximation search
# ---------------------------------------------------------------------------
BITS = 5
T_ZERO = 0.75
T_STEP = 0.0177
REPLICA_LEAD_STEPS = 0.5


def trim_factor(code):
    """Branch resistance against Ru at a trim code."""
    if not 0 <= code < 2**BITS:
        raise ValueError(f"trim code {code} out of range")
    return T_ZERO + T_STEP * code


def search(crossed):
    """Five-step search, MSB first. crossed(code) tells whether the replica ramp
    reached its threshold by the strobe at that trial code; the bit is kept then."""
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | (1 << bit)
        if crossed(trial):
            code = trial
    return code


def ideal_replica(spread):
    """Replica of an ideal RC whose product is spread times nominal at T = 1.

    The replica runs half a step fast, as a resistance short of 0.5 T_STEP Ru.
    """
    return lambda code: spread * (trim_factor(code) - REPLICA_LEAD_STEPS * T_STEP) <= 1.0


def error_steps(spread, code):
    """Distance of the chosen code from the exact trim 1 / spread, in steps."""
    return (trim_factor(code) - 1.0 / spread) / T_STEP
