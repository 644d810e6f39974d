#!/usr/bin/env python3
# =============================================================================
# model_frontend.py    the model's long-channel eye from the front end
# =============================================================================
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import lane  # noqa: E402
import lane_deck  # noqa: E402

# ------------------------------------------------------------------- codes
# Hold the blocks bench's codes at tt rather than run the ring table and the
# calibration again, which saves their CPU time.
CORNER = "tt"
RING_CODE = {"band": 4, "fine": 285}
TERM_CODE = 14


# ------------------------------------------------------------------- bench
# front-end steps to eye
def frontend(st):
    if st["corner"] != CORNER:
        raise lane.BenchError(f"the bench holds the codes of {CORNER}, not of {st['corner']}")
    r = lane.together(st, steps=lambda: lane.tap_steps(st, RING_CODE, (0,), None),
                      fe=lambda: lane.fe_step(st, RING_CODE, TERM_CODE))
    params = lane.write_params(st, "model_params", None, None, r["steps"], r["fe"], None, None)

    # tap search rule, long preset
    p = lane.PRESET["long"]
    s = lane.tool("link", "tapscan", "--params", params, "--channel", "long",
                  "--tap0", p["tap0"], "--tap2", p["tap2"], "--gsel", p["gsel"])
    figs = {"tap_fail": int(lane.need(s, "tap_fail", "link tapscan"))}
    if figs["tap_fail"]:
        # no error-free code
        figs["tap1_chosen"] = int(lane.need(s, "tap1_best", "link tapscan"))
        figs["eye_random_mv"] = lane.need(s, "eye_best_random_mv", "link tapscan")
        figs["eye_prbs7_mv"] = lane.need(s, "eye_best_mv", "link tapscan")
    else:
        figs["tap1_chosen"] = int(lane.need(s, "tap1_chosen", "link tapscan"))
        figs["tap1_range_low"] = int(lane.need(s, "error_free_low", "link tapscan"))
        figs["tap1_range_high"] = int(lane.need(s, "error_free_high", "link tapscan"))
        # eyes at the chosen code
        figs["eye_random_mv"] = lane.need(s, "eye_chosen_random_mv", "link tapscan")
        figs["eye_prbs7_mv"] = lane.need(s, "eye_chosen_mv", "link tapscan")
    figs["eye_best_random_mv"] = lane.need(s, "eye_best_random_mv", "link tapscan")
    figs["ring_band"], figs["ring_fine"] = RING_CODE["band"], RING_CODE["fine"]
    figs["term_code"] = TERM_CODE
    return figs


# ---------------------------------------------------------------------- main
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
