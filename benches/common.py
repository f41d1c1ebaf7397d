"""Deck assembly and ngspice runs for the command benches."""

import contextlib
import fcntl
import json
import os
import re
import resource
import subprocess
import sys
import tempfile
import time
import uuid
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
COSIM = ROOT / "build" / "cosim" / "banlag_ctrl.so"
TOP = ROOT / "spice" / "banlag_top.spice"

# Clock to output of sky130_fd_sc_hd__dfxtp_1 at 3.4 fF, rise and fall in ns,
# from the kit's Liberty at each corner (tt_025C_1v80, ss_100C_1v60,
# ss_n40C_1v60, ff_n40C_1v95). They stand in until the routed controller exists.
CLOCK_TO_Q = {
    "tt": (0.291, 0.281),
    "ss_hot": (0.615, 0.560),
    "ss_cold": (0.664, 0.567),
    "ff_cold": (0.183, 0.182),
}


class BenchError(RuntimeError):
    """A simulation failed or printed something unexpected."""


class Corner:
    """The corner that signoff asks for, from its environment."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                     "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
                   if not os.environ.get(name)]
        if missing:
            raise BenchError("run this bench through signoff: " + ", ".join(missing) + " unset")
        self.name = os.environ["SIGNOFF_CORNER"]
        if self.name not in CLOCK_TO_Q:
            raise BenchError(f"no controller delay is known for corner {self.name}")
        self.header = Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vddd = float(os.environ.get("SIGNOFF_VDDD", self.vdd))
        self.temp = float(os.environ["SIGNOFF_TEMP"])


def kit_cells():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is unset")
    path = Path(pdk) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not path.is_file():
        raise BenchError(f"missing kit cells {path}")
    return path


def controller_models(corner):
    """Bridges and the cosimulated controller, with the corner's clock to output."""
    if not COSIM.is_file():
        raise BenchError(f"missing {COSIM}: run make ctrl first")
    rise, fall = CLOCK_TO_Q[corner.name]
    half = corner.vddd / 2
    return "\n".join([
        f".model banlag_ctrl_in adc_bridge(in_low={half} in_high={half} rise_delay=1e-12 fall_delay=1e-12)",
        f'.model banlag_ctrl_sim d_cosim simulation="{COSIM}" delay=1e-12',
        f".model banlag_ctrl_q d_buffer(rise_delay={rise}e-9 fall_delay={fall}e-9 input_load=1e-15)",
        f".model banlag_ctrl_out dac_bridge(out_low=0 out_high={corner.vddd} t_rise=60e-12 t_fall=60e-12 input_load=1e-15)",
    ])


# KLU, not the Sparse 1.3 solver that these runs otherwise get, ran the whole
# circuit 2.4 times faster with the same delays to 0.01 ps (design notes).
SOLVER = ".options klu"


def sweep_head(corner, title):
    return "\n".join([
        f"* {title}",
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {kit_cells()}",
        f".include {TOP}",
        SOLVER,
        "",
    ])


def deck_head(corner, title):
    return sweep_head(corner, title) + controller_models(corner) + "\n"


# Resident memory of one ngspice run at its peak, in GiB, as MemTotal counts
# it. A run of the whole circuit held 2.17 in CI and the clock path 1.87,
# mostly the kit's models. Each budget leaves about 0.2 above that.
WHOLE_RUN_GB = 2.4
CLOCK_RUN_GB = 2.1
SMALL_RUN_GB = 0.8
SYSTEM_GB = 7.0               # kept for the decks that signoff runs itself (reset, noise) and the system
RUNS_FILE = Path(tempfile.gettempdir()) / "banlag-ngspice-queue.json"
WAIT_POLL = 5.0


def machine_budget():
    """Cores and GB that the project's ngspice runs may hold at once on this machine."""
    total = None
    with open("/proc/meminfo") as handle:
        for line in handle:
            if line.startswith("MemTotal:"):
                total = int(line.split()[1]) / 2**20
    if total is None:
        raise BenchError("/proc/meminfo has no MemTotal line")
    return os.cpu_count() or 1, total - SYSTEM_GB


@contextlib.contextmanager
def run_slot(gigabytes):
    """Hold one core and `gigabytes` of the machine's budget for an ngspice run.

    Every bench process on the machine shares one table of runs and one
    queue under a file lock, so benches that signoff starts side by side
    cannot start more runs than the cores and the memory hold. Runs start in
    the order they were asked for, so a bench's later runs never wait behind
    runs asked for after them. Entries of processes that have ended are
    dropped.
    """
    cores, budget = machine_budget()
    token = f"{os.getpid()}-{uuid.uuid4().hex}"
    entry = (os.getpid(), gigabytes)
    with _locked_table() as table:
        table["queue"].append([token, *entry])
    try:
        while not _start_if_first(token, entry, cores, budget):
            time.sleep(WAIT_POLL)
    except BaseException:
        with _locked_table() as table:
            table["queue"] = [item for item in table["queue"] if item[0] != token]
        raise
    try:
        yield
    finally:
        with _locked_table() as table:
            table["runs"].pop(token, None)


def _start_if_first(token, entry, cores, budget):
    with _locked_table() as table:
        runs = table["runs"]
        held = sum(size for _, size in runs.values())
        fits = not runs or (len(runs) < cores and held + entry[1] <= budget)
        waiting = [item[0] for item in table["queue"]]
        if token not in waiting:
            table["queue"].append([token, *entry])
            return False
        if waiting[0] != token or not fits:
            return False
        table["queue"].pop(0)
        runs[token] = entry
        return True


@contextlib.contextmanager
def _locked_table():
    with open(RUNS_FILE.with_suffix(".lock"), "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        try:
            stored = json.loads(RUNS_FILE.read_text()) if RUNS_FILE.is_file() else {}
        except ValueError:
            stored = {}
        if not isinstance(stored, dict) or set(stored) != {"runs", "queue"}:
            stored = {"runs": {}, "queue": []}
        table = {
            "runs": {token: tuple(entry) for token, entry in stored["runs"].items() if _alive(entry[0])},
            "queue": [item for item in stored["queue"] if _alive(item[1])],
        }
        yield table
        RUNS_FILE.write_text(json.dumps(table))


def _alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


LOG_ERRORS = (r"^Error", r"simulation interrupted", r"Timestep too small",
              r"could not find a valid modelname")

# A `stop when` condition ends the analysis with the same words as an interrupt.
HALT = re.compile(r"condition met: stop\s+when[^\n]*\n\s*doAnalyses: [^\n]*\n\s*"
                  r"tran simulation interrupted")


def log_error(log, halts=False):
    """The first error pattern found in an ngspice log, or None.

    With `halts`, one analysis ended by a `stop when` condition is not an
    error.
    """
    if halts:
        log = HALT.sub("", log, count=1)
    for pattern in LOG_ERRORS:
        if re.search(pattern, log, re.M | re.I):
            return pattern
    return None


def run_decks(decks, gigabytes, progress=False, halts=False):
    """Run each (path, text) deck with ngspice in its own folder.

    Each run takes a slot of `gigabytes` from the machine's budget, so all of
    them may start at once when the machine is free. Returns the logs in
    order. A run that exits non-zero, or whose log shows an error, raises.
    `halts` allows one analysis ended by a `stop when` condition.
    """
    for path, text in decks:
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        (path.parent / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n")

    def one(path):
        with run_slot(gigabytes):
            result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent,
                                    capture_output=True, text=True)
        log = result.stdout + result.stderr
        (path.parent / (path.stem + ".log")).write_text(log)
        if result.returncode != 0:
            raise BenchError(f"ngspice failed on {path}: exit {result.returncode}\n{log[-2000:]}")
        if log_error(log, halts):
            raise BenchError(f"ngspice reported an error on {path}:\n{log[-2000:]}")
        if progress:
            print(f"finished {path.parent.name}", flush=True)
        return log

    with ThreadPoolExecutor(max_workers=max(1, len(decks))) as pool:
        return list(pool.map(one, [path for path, _ in decks]))


def cpu_seconds():
    """CPU time of this bench and of every ngspice run it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def fail(message):
    """Print the CPU time spent so far, then the error, and exit non-zero."""
    print(f"cpu_s = {cpu_seconds():.0f}", flush=True)
    print(f"bench error: {message}", file=sys.stderr)
    sys.exit(1)


# TOP-LEVEL STIMULUS

CLOCK_PERIOD = 0.5e-9
LOGIC_EDGE = 100e-12
TONE_FREQUENCY = 1e9
TONE_PEAK = 0.0632            # -20 dBm available from 50 ohm
MARKER_PERIOD = 8e-9
MARKER_START = 2e-9

# The clock and calibration path alone, with the array's gates as estimated
# loads (a sample switch gate with its wire, a release enable with its wire).
SAMPLE_GATE_LOAD = "45f"
RELEASE_GATE_LOAD = "20f"

PIN_ORDER = (
    ["RFIN", "CLKP", "CLKN", "OUTP", "OUTN", "IREF"]
    + [f"CODE{bit}" for bit in range(10)]
    + ["LOAD", "GAIN0", "GAIN1", "RSTN"]
    + [f"TRIM_IN{bit}" for bit in range(7)]
    + ["TRIM_USE"]
    + [f"TRIM_OUT{bit}" for bit in range(7)]
    + ["CAL_DONE", "CAL_FAIL", "ERR", "VDDA", "VDDD", "VSS"]
)


def supplies_and_clock(corner):
    """Supplies, the reference current and the 2 GHz clock from 50 ohm sources."""
    return [
        "* SUPPLIES",
        f"vdda VDDA 0 {corner.vdd}",
        f"vddd VDDD 0 {corner.vddd}",
        "vss VSS 0 0",
        "iref VDDA IREF 20u",
        "",
        "* CLOCK, 2 GHz differential from 50 ohm, 40 ps edges",
        "vclkp clkp_src 0 pulse(0.7 1.1 0 40p 40p 210p 500p)",
        "vclkn clkn_src 0 pulse(1.1 0.7 0 40p 40p 210p 500p)",
        "rclkp clkp_src CLKP 50",
        "rclkn clkn_src CLKN 50",
        "",
    ]


class LogicPin:
    """A logic input driven through 50 ohm with 100 ps edges."""

    def __init__(self, name, initial):
        self.name = name
        self.events = [(0.0, initial)]

    def set(self, time, level):
        if time <= self.events[-1][0]:
            raise BenchError(f"{self.name}: events out of order at {time}")
        if level != self.events[-1][1]:
            self.events.append((time, level))

    def source(self, vddd):
        points = []
        for time, level in self.events:
            value = vddd if level else 0.0
            if not points:
                points.append((0.0, value))
                continue
            points.append((time, points[-1][1]))
            points.append((time + LOGIC_EDGE, value))
        text = " ".join(f"{t:.6e} {v:.4g}" for t, v in points)
        return (f"vpin_{self.name.lower()} pin_{self.name.lower()} 0 pwl({text})\n"
                f"rpin_{self.name.lower()} pin_{self.name.lower()} {self.name} 50")


class Stimulus:
    """Pins of the IP and their drive, written as bench sources."""

    def __init__(self, corner, tone=True, whole=True):
        self.corner = corner
        self.tone = tone
        self.whole = whole
        self.pins = {name: LogicPin(name, 0) for name in
                     [f"CODE{bit}" for bit in range(10)] + ["LOAD", "GAIN0", "GAIN1", "RSTN"]
                     + [f"TRIM_IN{bit}" for bit in range(7)] + ["TRIM_USE"]}
        for name in ("GAIN0", "GAIN1"):
            self.pins[name].events = [(0.0, 1)]

    def set_bus(self, prefix, width, value, time):
        for bit in range(width):
            self.pins[f"{prefix}{bit}"].set(time, (value >> bit) & 1)

    def load(self, code, time, width=8e-9):
        """A load strobe with CODE held from before LOAD until 16 ns after it falls."""
        self.set_bus("CODE", 10, code, time - 1e-9)
        self.pins["LOAD"].set(time, 1)
        self.pins["LOAD"].set(time + width, 0)

    def text(self):
        corner = self.corner
        lines = supplies_and_clock(corner)
        if self.whole and self.tone:
            lines += [
                "* TONE, -20 dBm at 1.0 GHz from 50 ohm, one-period dip every 8 ns",
                f"vmarker marker 0 pulse(0 1 {MARKER_START} 1p 1p {1 / TONE_FREQUENCY - 2e-12} {MARKER_PERIOD})",
                f"brf rf_src 0 v = 1.1 + {TONE_PEAK}*(1 - 0.5*v(marker))*sin(2*pi*{TONE_FREQUENCY}*time)",
            ]
        elif self.whole:
            lines += ["* QUIET INPUT", "vrf rf_src 0 1.1"]
        if self.whole:
            lines += [
                "rrf rf_src RFIN 50",
                "",
                "* OUTPUT LOADS",
                "rloadp OUTP VDDA 200",
                "cloadp OUTP VDDA 0.3p",
                "rloadn OUTN VDDA 200",
                "cloadn OUTN VDDA 0.3p",
                "",
            ]
        lines += ["* LOGIC PINS"]
        lines += [pin.source(corner.vddd) for pin in self.pins.values()]
        lines += [f"rout_{name.lower()} {name} 0 1meg" for name in
                  [f"TRIM_OUT{bit}" for bit in range(7)] + ["CAL_DONE", "CAL_FAIL", "ERR"]]
        if self.whole:
            lines += ["", "* DEVICE UNDER TEST", "xdut " + " ".join(PIN_ORDER) + " banlag_top", ""]
        else:
            lines += ["", "* CLOCK AND CALIBRATION PATH", CLOCK_DUT,
                      "xdut " + " ".join(CLOCK_PIN_ORDER) + " banlag_clock_dut", ""]
        return "\n".join(lines)


CLOCK_PIN_ORDER = [pin for pin in PIN_ORDER if pin not in ("RFIN", "OUTP", "OUTN")]
_CONTROL_NETS = ("ARM SEL SELB RRST START2 PRE0 PRE1 PRE2 HOLD CAL_EN F0 F1 F2 F3 F4 "
                 "T0 T1 T2 T3 T4 T5 T6")
_GATES = " ".join(f"S{branch}" for branch in range(32)) + " " + " ".join(f"R{branch}" for branch in range(32))
_CODE = " ".join(f"CODE{bit}" for bit in range(10))
_TRIM_IN = " ".join(f"TRIM_IN{bit}" for bit in range(7))
_TRIM_OUT = " ".join(f"TRIM_OUT{bit}" for bit in range(7))
CLOCK_DUT = "\n".join(
    [".subckt banlag_clock_dut " + " ".join(CLOCK_PIN_ORDER),
     "xbias VDDA VSS IREF IB_BUF IB_SL0 IB_SL1 IB_SL2 IB_SL3 IB_OTA IB_CLK IB_DAC bias_mirrors",
     "xrstinv RSTN VSS VSS VDDD VDDD RST_S sky130_fd_sc_hd__inv_2",
     f"xclock VDDD VSS CLKP CLKN IB_CLK IB_DAC RST_S CCLK DEC {_CONTROL_NETS} {_GATES} banlag_clock",
     f"xcontrol VDDD VSS CCLK DEC RSTN {_CODE} LOAD GAIN0 GAIN1 {_TRIM_IN} TRIM_USE {_TRIM_OUT} "
     f"CAL_DONE CAL_FAIL ERR GQ0 GQ1 {_CONTROL_NETS} banlag_control"]
    + [f"cs{branch} S{branch} VSS {SAMPLE_GATE_LOAD}" for branch in range(32)]
    + [f"cr{branch} R{branch} VSS {RELEASE_GATE_LOAD}" for branch in range(32)]
    + [".ends banlag_clock_dut"])


# RELEASE TIMING SWEEP
# The fine code changes only on a restart, and a restart through the
# controller's synchronisers costs about 40 ns of simulation. The sweep drives
# the controller's output nets through the same kit buffers from bench sources
# instead, so a restart takes 16 ns.

SWEEP_NETS = ["RST_S", "ARM", "SEL", "SELB", "RRST", "START2", "PRE0", "PRE1", "PRE2", "HOLD",
              "CAL_EN", "F0", "F1", "F2", "F3", "F4", "T0", "T1", "T2", "T3", "T4", "T5", "T6"]
SWEEP_DUT = "\n".join(
    [".subckt banlag_sweep_dut CLKP CLKN IREF VDDA VDDD VSS " + " ".join(f"{net}_IN" for net in SWEEP_NETS),
     "xbias VDDA VSS IREF IB_BUF IB_SL0 IB_SL1 IB_SL2 IB_SL3 IB_OTA IB_CLK IB_DAC bias_mirrors",
     f"xclock VDDD VSS CLKP CLKN IB_CLK IB_DAC RST_S CCLK DEC {_CONTROL_NETS} {_GATES} banlag_clock"]
    + [f"xbuf_{net.lower()} {net}_IN VSS VSS VDDD VDDD {net} sky130_fd_sc_hd__buf_2" for net in SWEEP_NETS]
    + ["xccload CCLK VSS VSS VDDD VDDD cclk_open sky130_fd_sc_hd__buf_2",
       "xdecload DEC VSS VSS VDDD VDDD dec_open sky130_fd_sc_hd__buf_2"]
    + [f"cs{branch} S{branch} VSS {SAMPLE_GATE_LOAD}" for branch in range(32)]
    + [f"cr{branch} R{branch} VSS {RELEASE_GATE_LOAD}" for branch in range(32)]
    + [".ends banlag_sweep_dut"])


class SweepStimulus:
    """Bench drive of the control nets for a release timing sweep."""

    def __init__(self, corner, trim):
        self.corner = corner
        self.pins = {net: LogicPin(net, 0) for net in SWEEP_NETS}
        self.pins["RST_S"].events = [(0.0, 1)]
        self.pins["RRST"].events = [(0.0, 1)]
        for bit in range(7):
            self.pins[f"T{bit}"].events = [(0.0, (trim >> bit) & 1)]
        self.pins["RST_S"].set(2e-9, 0)

    def set_trim(self, trim, time):
        for bit in range(7):
            self.pins[f"T{bit}"].set(time, (trim >> bit) & 1)

    def restart(self, code, time):
        """ARM low, reset and set up the release side, then ARM high at time + 6 ns."""
        coarse, fine = code >> 5, code & 31
        zero = coarse & 1
        first = (zero - coarse) % 32
        self.pins["ARM"].set(time, 0)
        self.pins["RRST"].set(time + 4e-9, 1)
        for bit in range(5):
            self.pins[f"F{bit}"].set(time + 4.2e-9, (fine >> bit) & 1)
        self.pins["SEL"].set(time + 4.2e-9, zero)
        self.pins["SELB"].set(time + 4.2e-9, 1 - zero)
        for bit in range(3):
            self.pins[f"PRE{bit}"].set(time + 4.2e-9, (first >> (bit + 2)) & 1)
        self.pins["START2"].set(time + 4.2e-9, (first >> 1) & 1)
        self.pins["RRST"].set(time + 5e-9, 0)
        self.pins["ARM"].set(time + 6e-9, 1)

    def text(self):
        corner = self.corner
        lines = supplies_and_clock(corner) + ["* CONTROL NETS"]
        for pin in self.pins.values():
            pin_text = pin.source(corner.vddd).replace(f" {pin.name} 50", f" {pin.name}_IN 50")
            lines.append(pin_text)
        lines += ["", "* CLOCK PATH", SWEEP_DUT,
                  "xdut CLKP CLKN IREF VDDA VDDD VSS " + " ".join(f"{net}_IN" for net in SWEEP_NETS)
                  + " banlag_sweep_dut", ""]
        return "\n".join(lines)
