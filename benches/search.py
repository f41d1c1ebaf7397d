"""The power-up trim search on the clock and calibration path."""

from benches import common
from measure import waves

SEARCH_STOP = 120e-9          # CAL_DONE rises near 87.5 ns at tt and 109.3 ns at ss_cold
STATUS = [f"trim_out{bit}" for bit in range(7)] + ["cal_done", "cal_fail"]


def search_deck(corner, folder):
    stimulus = common.Stimulus(corner, tone=False, whole=False)
    stimulus.pins["RSTN"].set(2e-9, 1)
    saved = " ".join(STATUS + ["xdut.dec"])
    text = common.deck_head(corner, "trim search") + stimulus.text() + f"""
.control
set num_threads=1
save {saved}
tran 20p {SEARCH_STOP:.6e} 0 20p
wrdata status.txt {saved}
.endc
.end
"""
    return folder / "search.sp", text


def read_status(folder, vddd):
    time, data = waves.read_wrdata(folder / "status.txt", STATUS + ["dec"])
    last = {name: values[-1] > vddd / 2 for name, values in data.items()}
    if not last["cal_done"]:
        raise common.BenchError("the search did not finish: CAL_DONE is low at the end")
    trim = sum(1 << bit for bit in range(7) if last[f"trim_out{bit}"])
    return trim, int(last["cal_fail"])


def run_search(corner, folder):
    path, text = search_deck(corner, folder)
    common.run_decks([(path, text)], common.CLOCK_RUN_GB)
    return read_status(folder, corner.vddd)
