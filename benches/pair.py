"""Pulse pair figures"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from kaolin.figures import FigureError, read_output, run_post  # noqa: E402
from pulse import (  # noqa: E402
    END_TOLERANCE_S,
    PASSED_FRACTION,
    check_end,
    check_passed,
    last_before,
    nl_fall,
    read_wave,
    response,
)

PAIRS = ("close", "successive", "early", "late")
SINGLE_FILE = "pair_single.txt"
SPACING_GRID_S = 10e-9
TIMING_TOLERANCE_S = 1e-9
DECK_FIGURES = [
    "pulse_start_us",
    "window_us",
    "deck_t_dis_us",
    "deck_peak_us",
    "deck_recovery_us",
] + [f"deck_{name}_us" for name in PAIRS]


def pair_file(name):
    """Return the name of the wrdata file of one pair."""
    return f"pair_{name}.txt"


def lowest_point(wave, start):
    """Return the baseline and the index of the lowest SENSE after start, once SENSE has come back from it.

    The lowest point counts as passed once SENSE has risen from it by the
    fraction PASSED_FRACTION of its depth before the end of the wave, as
    benches/pulse.py asks of the large pulse.
    """
    first = last_before(wave, start)
    baseline = wave.sense[first]
    lowest = min(range(first + 1, len(wave.times)), key=lambda index: wave.sense[index])
    check_passed(wave, lowest, baseline - wave.sense[lowest])
    return baseline, lowest


def pair_undershoot(wave, start):
    """Return the undershoot of a wave in volts, the baseline minus the lowest SENSE after the first start.

    The lowest point is taken over the whole wave after the first pulse
    starts, so that a dip between the two pulses counts as well as the one
    after the second. SENSE must recover and settle as benches/pulse.py asks
    of the single pulse.
    """
    response(wave, start)
    baseline, lowest = lowest_point(wave, start)
    return baseline - wave.sense[lowest]


def discharge_end(wave, start):
    """Return the time from start to V_NL's lowest point, where the discharge of C2 ends.

    V_NL must fall by at least LEAST_FALL_V, and come back up from its lowest
    point by PASSED_FRACTION of its fall before the end of the wave.
    """
    _, lowest, fall = nl_fall(wave, start, "it never slews and the discharge has no end")
    rise = max(wave.v_nl[lowest:]) - wave.v_nl[lowest]
    if rise < PASSED_FRACTION * fall:
        raise FigureError(
            f"{wave.name}: V_NL rises only {rise * 1e3:.4g} mV from its lowest point before the end of the window, "
            f"so the discharge may not have ended"
        )
    return wave.times[lowest] - start


def lp_drop(wave, start):
    """Return V_LP's rest level before start minus its lowest level after it, in volts."""
    first = last_before(wave, start)
    return wave.v_lp[first] - min(wave.v_lp[first + 1:])


def e_gap(wave, start):
    """Return the least V_LP minus E after start, in volts, which nears zero where M0 limits M1."""
    first = last_before(wave, start)
    return min(lp - e for lp, e in zip(wave.v_lp[first + 1:], wave.e[first + 1:]))


def spacings(peak_time, t_dis, recovery_end):
    """Return the four spacings of the pairs in seconds, before rounding, from the single pulse's timing.

    They follow the four cases of Fig. 15 of "Stability of the Baseline
    Holder in Readout Circuits for Radiation Detectors". All times run from
    the start of the single pulse. The close pair starts
    the second pulse at half the peak time. The successive pair starts it at
    t_dis, where V_NL stops falling. The early and late pairs start it one
    third and two thirds of the way from t_dis to the end of the recovery.
    """
    if t_dis <= peak_time:
        raise FigureError(
            f"V_NL is lowest {t_dis * 1e6:.4g} us after the start, not after the peak at {peak_time * 1e6:.4g} us"
        )
    if recovery_end <= t_dis:
        raise FigureError(
            f"the single pulse recovers {recovery_end * 1e6:.4g} us after its start, not after t_dis at "
            f"{t_dis * 1e6:.4g} us, so no spacing lies in its recovery"
        )
    return {
        "close": peak_time / 2,
        "successive": t_dis,
        "early": t_dis + (recovery_end - t_dis) / 3,
        "late": t_dis + 2 * (recovery_end - t_dis) / 3,
    }


def check_deck_figure(name, deck_value, value, tolerance=TIMING_TOLERANCE_S):
    """Raise FigureError unless the deck's figure, in seconds, lies within tolerance of the wave's."""
    if abs(deck_value - value) > tolerance:
        raise FigureError(
            f"the deck's {name} of {deck_value * 1e6:.6g} us differs from the {value * 1e6:.6g} us of its wave"
        )


def check_window(wave, end):
    """Raise FigureError unless a wave ends at the end of its own window, neither before nor after."""
    check_end(wave, end)
    if wave.times[-1] > end + END_TOLERANCE_S:
        raise FigureError(
            f"{wave.name} ends at {wave.times[-1] * 1e6:.6g} us, after the window's end at {end * 1e6:.6g} us, "
            f"so it is not the wave of this spacing"
        )


def pair_figures(folder):
    """Return the pair figures of one run folder."""
    folder = Path(folder)
    deck = read_output(folder / "run.log", required=DECK_FIGURES)

    # Divide rather than multiply by 1e-6, which lands one ulp below the sample at the start
    start = deck["pulse_start_us"] / 1e6
    window = deck["window_us"] / 1e6

    # Measure the single pulse
    single = read_wave(folder / SINGLE_FILE)
    check_window(single, start + window)
    timing = response(single, start)
    peak_time = timing["peak_time"] - start
    recovery = timing["recovery"]
    t_dis = discharge_end(single, start)
    vfp_single = pair_undershoot(single, start)

    # Check the deck's timing against the wave
    check_deck_figure("t_dis", deck["deck_t_dis_us"] / 1e6, t_dis)
    check_deck_figure("peak time", deck["deck_peak_us"] / 1e6, peak_time)
    check_deck_figure("recovery", deck["deck_recovery_us"] / 1e6, recovery)
    rule = spacings(peak_time, t_dis, peak_time + recovery)
    spacing = {}
    for name in PAIRS:
        spacing[name] = deck[f"deck_{name}_us"] / 1e6
        check_deck_figure(f"{name} spacing", spacing[name], rule[name], SPACING_GRID_S / 2 + TIMING_TOLERANCE_S)

    # Measure the pairs
    waves = {}
    for name in PAIRS:
        waves[name] = read_wave(folder / pair_file(name))
        check_window(waves[name], start + spacing[name] + window)
    undershoots = {name: pair_undershoot(wave, start) for name, wave in waves.items()}
    worst = max(undershoots.values())
    fall = discharge_end(waves["successive"], start)
    single_drop = lp_drop(single, start)
    if vfp_single <= 0 or single_drop <= 0:
        raise FigureError(
            f"the single pulse undershoots by {vfp_single * 1e3:.4g} mV and drops V_LP by {single_drop * 1e6:.4g} uV, "
            f"so the pairs have nothing to be compared with"
        )
    drop_ratio = lp_drop(waves["successive"], start) / single_drop
    gap = max(e_gap(wave, start) for wave in [single, *waves.values()])

    figures = {"vfp_mv": worst * 1e3}
    figures.update({f"vfp_{name}_mv": undershoots[name] * 1e3 for name in PAIRS})
    figures.update({f"spacing_{name}_us": spacing[name] * 1e6 for name in PAIRS})
    figures.update({
        "t_dis_us": t_dis * 1e6,
        "peak_time_us": peak_time * 1e6,
        "recovery_single_us": recovery * 1e6,
        "vfp_single_mv": vfp_single * 1e3,
        "worst_ratio": worst / vfp_single,
        "successive_ratio": undershoots["successive"] / vfp_single,
        "fall_successive_us": fall * 1e6,
        "fall_ratio": fall / t_dis,
        "lp_drop_ratio": drop_ratio,
        "e_gap_mv": gap * 1e3,
    })
    return figures


def main():
    return run_post("pair.py", pair_figures)


if __name__ == "__main__":
    sys.exit(main())
