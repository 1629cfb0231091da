"""Comparator offset calibration, as the logic runs it after power enable or reset."""

REPEATS = 17
TRIM_LIMIT = 63
VOTE_FRAMES = 4
CODE_OFFSET = 511.5
TRIM_STEP_LSB = 0.5
DITHER_LSB = 0.25


def coarse_estimate(raw):
    """Residual offset of a TEST-path frame in trim units: 2 (RAW - 511.5)."""
    return 2 * raw - 1023


def vote_estimate(raw, k):
    """The coarse estimate moved by half a unit toward the side that the repeats voted for.

    The dither puts the repeats a quarter LSB above mid-scale when the MSB is 1 and below it
    when it is 0, so a majority of ones adds a unit only above, and a minority takes one
    away only below.
    """
    above = k > REPEATS // 2
    msb = raw >= 512
    return coarse_estimate(raw) + int(above) - int(msb)


def clamp(units):
    return max(-TRIM_LIMIT, min(TRIM_LIMIT, units))


def mean_of_votes(total):
    """total / 4, rounded half toward zero."""
    magnitude = (abs(total) + 1) >> 2
    return magnitude if total >= 0 else -magnitude


def calibrate(convert):
    """Run the calibration frames and return the trim in units (positive lifts TOPP).

    convert(trim, dither) converts one TEST-path frame and returns (raw, k). dither is False
    for the coarse frame and True for the vote frames.
    """
    raw, _ = convert(0, False)
    trim = clamp(coarse_estimate(raw))
    total = 0
    for _ in range(VOTE_FRAMES):
        raw, k = convert(trim, True)
        total += vote_estimate(raw, k)
    return clamp(trim + mean_of_votes(total))


def noiseless_frame(offset_lsb, trim, dither):
    """(raw, k) of a TEST-path frame with a silent comparator of the given input offset.

    The comparator keeps a trial for code T when 511.5 + offset - 0.5 trim > T - 0.5. A point
    that lies exactly on a threshold is decided as a 0.
    """
    level = CODE_OFFSET + offset_lsb - TRIM_STEP_LSB * trim
    raw = 0
    for bit in reversed(range(10)):
        trial = raw | (1 << bit)
        if level > trial - 0.5:
            raw = trial
    if dither:
        level += DITHER_LSB if raw >= 512 else -DITHER_LSB
    k = REPEATS if level > raw else 0
    return raw, k


def noiseless_trim(offset_lsb):
    """Trim that the logic loads for a silent comparator of the given input offset (LSB)."""
    return calibrate(lambda trim, dither: noiseless_frame(offset_lsb, trim, dither))


def residual(offset_lsb, trim):
    """Offset left after the trim, in LSB."""
    return offset_lsb - TRIM_STEP_LSB * trim
