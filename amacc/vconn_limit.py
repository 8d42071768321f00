import sys

from amacc import waveform
from amacc.bench import main as bench_main
from amacc.spice import SimulationError, run, setting
from amacc.vconn import deck, supplies, vconn_case

# the switch turns on straight into the short, so the soft start meets the limit without first charging the
# cable's 1 uF. over the 30 samples at tt the flag asserts 56 to 82 us after on_lv rises and the current is
# within 0.1 % of its level at 400 us a few us before that, so the window opens 16 us after the latest flag.
# the run's length is the soft start's, so a shorter window saves little
ON_AT = 12e-6
SETTLED = (110e-6, 120e-6)
# a level that moves by more than this share over the window has not settled
DRIFT = 1e-3


def regulated_level(time, current, flag, vlogic, window=SETTLED):
    """Average switch current over the window, once the limit regulates there and the current holds still."""
    start, stop = window

    # a current read before the loop has taken over is the soft start's, not the limit's
    highest_flag = waveform.peak(time, flag, start, stop)
    if highest_flag > 0.1 * vlogic:
        raise SimulationError(f"limit_n_lv reaches {highest_flag:.3g} V from {start * 1e6:g} to {stop * 1e6:g} us, "
                              "so the limit does not regulate there")
    level = waveform.average(time, current, start, stop)
    span = waveform.peak(time, current, start, stop) - waveform.trough(time, current, start, stop)
    if span > DRIFT * abs(level):
        raise SimulationError(f"the switch current moves {span * 1e3:.3g} mA from {start * 1e6:g} to "
                              f"{stop * 1e6:g} us, so the limit has not settled")
    return level


def bench_vconn_limit():
    body = [
        *supplies(),
        "",
        "* switch on into the cable's load with the pad shorted to vss through 0.5 ohm",
        *vconn_case("limit", "{vdd}", ON_AT),
        "rshort_limit pad_limit 0 0.5",
        "",
        f".tran 0.1u {SETTLED[1]} 0 0.5u",
    ]
    wave = run("vconn_limit", deck("\n".join(body)), ["i(vpad_limit)", "v(limit_n_limit)"])
    level = regulated_level(wave["time"], wave["i(vpad_limit)"], wave["v(limit_n_limit)"], float(setting("VLOGIC")))
    print(f"limit_a = {level:.6g}")


BENCHES = {"vconn_limit": bench_vconn_limit}


if __name__ == "__main__":
    sys.exit(bench_main(sys.argv[1:], BENCHES, "amacc.vconn_limit"))
