"""Offset figures from the nulling servo of the offset bench."""
import numpy as np

from kauvet import measure

TCLK = 3.90625e-6
TRAMP = 10e-6
START = TRAMP + 84 * TCLK          # the bench holds the word from here, after calibration
SEGMENT_CLOCKS = 16                # servo time at each code
SEGMENT = SEGMENT_CLOCKS * TCLK
WINDOW = 4 * TCLK                  # the servo is averaged over the last clocks of a segment
# the held word unchopped, chopped, and unchopped again after chop fell at an odd clock count,
# then codes 32, 0 and 63
SEQUENCE = ("held", "chopped", "after", "mid", "low", "high")
END = START + len(SEQUENCE) * SEGMENT


def code_from_levels(levels, supply):
    """Trim code from the six trim levels, MSB first; every level must sit near a rail."""
    if len(levels) != 6:
        raise ValueError("six trim levels are needed")
    code = 0
    for level in levels:
        if not (-0.05 * supply <= level <= 0.1 * supply or 0.9 * supply <= level <= 1.05 * supply):
            raise ValueError(f"trim level {level} V is not a logic level")
        code = 2 * code + (level > supply / 2)
    return code


def segment_offsets_mv(time, servo):
    """Input-referred offset at each code of the sequence, in mV."""
    offsets = {}
    for index, name in enumerate(SEQUENCE):
        stop = START + (index + 1) * SEGMENT
        offsets[name] = measure.servo_offset_mv(time, servo, stop - WINDOW, stop)
    return offsets


def figures(offsets):
    return {
        "trimmed_mv": abs(offsets["held"]),
        "trimmed_signed_mv": offsets["held"],
        "trimmed_chopped_mv": abs(offsets["chopped"]),
        "trimmed_chopped_signed_mv": offsets["chopped"],
        "trimmed_after_chop_mv": abs(offsets["after"]),
        "untrimmed_mv": offsets["mid"],
        "trim_half_range_mv": abs(offsets["high"] - offsets["low"]) / 2,
    }


def search_word(time, trims, done, supply):
    """The word the calibration search ends on, read at the middle of every clock from the first
    clock to cal_done (trims: the six trim waveforms, MSB first) and checked as a search path."""
    instants = TRAMP + TCLK / 2 + TCLK * np.arange(int((done - TRAMP) / TCLK) + 1)
    instants = instants[instants < done]
    if len(trims) != 6 or instants.size == 0:
        raise ValueError("six trim waveforms and at least one clock before cal_done are needed")
    codes = [code_from_levels([float(np.interp(instant, time, trim)) for trim in trims], supply)
             for instant in instants]
    return measure.sar_path(codes)


def chopper_states(time, chb, supply):
    """Chopper state B pulses in the chopped segment, whether state B shows in the unchopped
    segments that measure (the held one, and the second half of the one after chop fell), and how
    many pulses before chop's fall last under three quarters of a clock, where each should last
    one clock."""
    chopped = START + SEGMENT
    after = START + 2 * SEGMENT
    starts, ends = measure.pulses(time, chb, supply / 2)
    inside = (starts >= chopped) & (ends <= after + TCLK)
    held = (starts < chopped) & (ends > START)
    settled = (ends > after + SEGMENT / 2) & (starts < after + SEGMENT)
    stuck = np.interp([START, after + SEGMENT], time, chb) > supply / 2
    short = inside & (ends < after) & (ends - starts < 0.75 * TCLK)
    return (int(np.count_nonzero(inside)), bool(np.any(held) or np.any(settled) or np.any(stuck)),
            int(np.count_nonzero(short)))
