"""The power-up trim search on the clock and calibration path.

The run stops STATUS_SETTLE after CAL_DONE rises, through a copy of CAL_DONE
delayed by that much and ngspice's `stop when`. It never runs past
SEARCH_BOUND plus STATUS_SETTLE.
"""

from benches import common
from measure import edges, waves

SEARCH_BOUND = 140e-9         # CAL_DONE rose by 87.2 to 96.8 ns in CI, once at 109.3 ns at ss_cold
STATUS_SETTLE = 3e-9          # controller outputs settle within 1 ns of their clock edge
STATUS = [f"trim_out{bit}" for bit in range(7)] + ["cal_done", "cal_fail"]


def search_deck(corner, folder):
    stimulus = common.Stimulus(corner, tone=False, whole=False)
    stimulus.pins["RSTN"].set(2e-9, 1)
    saved = " ".join(STATUS + ["xdut.dec"])
    half = corner.vddd / 2
    stop = SEARCH_BOUND + STATUS_SETTLE
    text = common.deck_head(corner, "trim search") + stimulus.text() + f"""
* CAL_DONE DELAYED FOR THE STOP
.model banlag_done_in adc_bridge(in_low={half} in_high={half} rise_delay=1e-12 fall_delay=1e-12)
.model banlag_done_late d_buffer(rise_delay={STATUS_SETTLE} fall_delay={STATUS_SETTLE} input_load=1e-15)
.model banlag_done_out dac_bridge(out_low=0 out_high={corner.vddd} t_rise=20e-12 t_fall=20e-12 input_load=1e-15)
adone_in [CAL_DONE] [done_d] banlag_done_in
adone_late done_d done_late_d banlag_done_late
adone_out [done_late_d] [done_late] banlag_done_out

.control
set num_threads=1
save {saved} done_late
stop when v(done_late) > {half}
tran 20p {stop:.6e} 0 20p
wrdata status.txt {saved}
.endc
.end
"""
    return folder / "search.sp", text


def read_status(folder, vddd):
    """Trim, CAL_FAIL and the time CAL_DONE rose, read after the status has settled."""
    time, data = waves.read_wrdata(folder / "status.txt", STATUS + ["dec"])
    level = vddd / 2
    rises = edges.crossings(time, data["cal_done"], level, rising=True)
    if rises.size == 0 or rises[0] > SEARCH_BOUND:
        raise common.BenchError(f"the search did not finish: CAL_DONE did not rise within "
                                f"{SEARCH_BOUND * 1e9:.0f} ns (the record ends at {time[-1] * 1e9:.1f} ns)")
    done = rises[0]
    if time[-1] < done + STATUS_SETTLE - 0.1e-9:
        raise common.BenchError(f"the record ends {(time[-1] - done) * 1e9:.2f} ns after CAL_DONE rose, "
                                f"before the status settled")

    # Every status bit must hold one level from 1 ns after CAL_DONE to the end
    settled = time >= done + 1e-9
    levels = {}
    for name in STATUS:
        high = data[name][settled] > level
        if high.min() != high.max():
            raise common.BenchError(f"{name} changed after CAL_DONE rose at {done * 1e9:.2f} ns")
        levels[name] = bool(high[-1])
    if not levels["cal_done"]:
        raise common.BenchError(f"CAL_DONE fell again after rising at {done * 1e9:.2f} ns")
    trim = sum(1 << bit for bit in range(7) if levels[f"trim_out{bit}"])
    return trim, int(levels["cal_fail"]), done


def run_search(corner, folder):
    path, text = search_deck(corner, folder)
    common.run_decks([(path, text)], common.CLOCK_RUN_GB, halts=True)
    return read_status(folder, corner.vddd)
