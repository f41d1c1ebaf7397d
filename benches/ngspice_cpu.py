"""CPU time of the ngspice run that calls this script with its shell command.

ngspice's own rusage reports elapsed time, which on a loaded machine is far
above the CPU time, so the deck benches read the kernel's count instead.
"""

import os
import sys
from pathlib import Path


def stat_fields(text):
    """Command name, parent and CPU ticks (user plus system) from /proc/PID/stat."""
    name = text[text.index("(") + 1:text.rindex(")")]
    rest = text[text.rindex(")") + 2:].split()
    return name, int(rest[1]), int(rest[11]) + int(rest[12])


def ngspice_ticks(pid, proc=Path("/proc")):
    """CPU ticks of the nearest ngspice process among `pid` and its ancestors."""
    while pid > 1:
        name, parent, ticks = stat_fields((proc / str(pid) / "stat").read_text())
        if name == "ngspice":
            return ticks
        pid = parent
    raise LookupError("no ngspice process above this one")


def main():
    seconds = ngspice_ticks(os.getppid()) / os.sysconf("SC_CLK_TCK")
    print(f"cpu_s = {seconds:.1f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, IndexError, LookupError) as error:
        print(f"cpu time not read: {error}", flush=True)
        sys.exit(1)
