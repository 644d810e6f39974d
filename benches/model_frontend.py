#!/usr/bin/env python3
# =============================================================================
# model_frontend.py    the model's long-channel eye from the front end
# =============================================================================
"""The command bench `model_frontend` of signoff/hemmer_tap.toml, at tt.

    python3 benches/model_frontend.py

Runs the front end's step (fe_step.sp) and the whole filter's steps at the
long preset (ctf_step.sp, gain select 0) at the ring and termination codes
that the blocks bench finds at tt, writes the model's front-end folder from
them, and prints the model's eye at the tap-1 code that the logic's rule
chooses. Environment and output as for benches/lane.py.
"""
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lane  # noqa: E402
import lane_deck  # noqa: E402

# ------------------------------------------------------------------- codes
# The codes at tt of the blocks bench (run B1, design notes, link model 11
# and 12): the ring table's code nearest 500 MHz, which biases the filter's
# sections, and the termination search's end code. The bench holds them
# rather than running the ring table and the calibration (358 CPU s at tt
# in B1).
CORNER = "tt"
RING_CODE = {"band": 4, "fine": 285}
TERM_CODE = 14


def frontend(st):
    if st["corner"] != CORNER:
        raise lane.BenchError(f"the bench holds the codes of {CORNER}, not of {st['corner']}")
    r = lane.together(st, steps=lambda: lane.tap_steps(st, RING_CODE, (0,), None),
                      fe=lambda: lane.fe_step(st, RING_CODE, TERM_CODE))
    params = lane.write_params(st, "model_params", None, None, r["steps"], r["fe"], None, None)

    # the tap search's rule on the model at the long preset
    p = lane.PRESET["long"]
    s = lane.tool("link", "tapscan", "--params", params, "--channel", "long",
                  "--tap0", p["tap0"], "--tap2", p["tap2"], "--gsel", p["gsel"])
    figs = {"tap_fail": int(lane.need(s, "tap_fail", "link tapscan"))}
    if figs["tap_fail"]:
        # No code is error-free, and the logic keeps the code of fewest
        # errors: the eyes are the best code's, which that code cannot beat.
        figs["tap1_chosen"] = int(lane.need(s, "tap1_best", "link tapscan"))
        figs["eye_random_mv"] = lane.need(s, "eye_best_random_mv", "link tapscan")
        figs["eye_prbs7_mv"] = lane.need(s, "eye_best_mv", "link tapscan")
    else:
        figs["tap1_chosen"] = int(lane.need(s, "tap1_chosen", "link tapscan"))
        figs["tap1_range_low"] = int(lane.need(s, "error_free_low", "link tapscan"))
        figs["tap1_range_high"] = int(lane.need(s, "error_free_high", "link tapscan"))
        # inner eyes at the chosen code: random data's at 1e-12, PRBS7's
        figs["eye_random_mv"] = lane.need(s, "eye_chosen_random_mv", "link tapscan")
        figs["eye_prbs7_mv"] = lane.need(s, "eye_chosen_mv", "link tapscan")
    figs["eye_best_random_mv"] = lane.need(s, "eye_best_random_mv", "link tapscan")
    figs["ring_band"], figs["ring_fine"] = RING_CODE["band"], RING_CODE["fine"]
    figs["term_code"] = TERM_CODE
    return figs


def main():
    try:
        st = lane.setting()
        st["base"].mkdir(parents=True, exist_ok=True)
        figs = frontend(st)
    except (lane.BenchError, lane_deck.DeckError) as e:
        lane.log(f"model_frontend.py: {e}")
        return 1
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    figs["cpu_s"] = ru.ru_utime + ru.ru_stime
    figs["ngspice_runs"] = st["runs"]
    for k, v in figs.items():
        print(f"{k} = {v:.6g}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
